# Velkick

Velkick is a pulsed quadrature carrier source, a hard macro for the transmitter of a short-range UWB
impulse-radar imaging chip on IHP SG13G2 at 1.2 V. Each rising edge of a 250 MHz clock starts a 4 GHz
carrier pulse that stops when the clock falls 2 ns later. The pulse's BPSK or QPSK phase is set by
harmonic injection start-up: a two-stage quadrature ring is held in one reset state between pulses,
and at the clock edge each of its two injection latches turns on its two switched tails in an order
chosen by a data bit (b0 for I, b1 for Q). The side that turns on first injects a current impulse
whose sign sets that stage's start state, which gives four carrier phases 90 degrees apart, as in
"A 3-10-GHz 13-pJ/Pulse Dual BPSK/QPSK Pulse Modulator Based on Harmonic Injection Locking"
(El-Gabaly and Saavedra), section II.

```
 CLK ──► vk_startup ─── CLKS, CLKSB ───────────────► vk_fcn ─── VBI, VB ──┐
         sharpening inverters                        (VC, VCF)            │
         skew pair (VDT) ──► CLK+, CLK-                                   ▼
         TG muxes ──► CKIP CKIN (by b0), CKQP CKQN (by b1) ──────► ┌── vk_core ──┐
         CLKOFF = NOR(CLK+, CLK-)        ▲                          │ vk_stage I  │
            │                            │ b0 b1                    │ vk_stage Q  │
            ▼                            │                          │ vk_ilc I, Q │
 B0 B1 RST_N ──► vk_symreg ──────────────┘                          └─ I±  Q± ────┘
                                                                          │
                                         4 x vk_buf, enabled by CLKS ◄────┘
                                                │
                                                ▼
                                          IP IN QP QN
```

## Results

RESULTS_TABLE

## Ports

| port | direction | range | note |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, decoupled inside the macro |
| CLK | input | CMOS, 250 MHz, 50% duty | high turns the pulse on |
| B0, B1 | input | CMOS | symbol bits, captured when CLK falls, sent on the next pulse |
| RST_N | input | CMOS | low clears the symbol register to 00 |
| VC | input | 0.1 to 1.1 V | coarse tune, decoupled inside the macro |
| VCF | input | 0.1 to 1.1 V | fine tune, mid-scale 0.6 V, decoupled inside the macro |
| VDT | input | 0 to 1.2 V | tail skew, 1.03 V at every corner (24 to 35 ps between CLK+ and CLK-) |
| IP, IN, QP, QN | output | | buffer outputs; vQ = QP - QN lags vI = IP - IN by 90 degrees |

The symbol map is b0 b1 = 00, 10, 11, 01 for phase steps of 0, 90, 180 and 270 degrees.

## Layout of the project

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit a block, and the top netlist velkick.sp |
| layout/ | vk_core.tcl, the Magic script that draws the core, and its two small helpers |
| benches/ | ngspice decks: typ, tune, mc, powerup, stab, the core's ring bench, the shared fixture and VC search |
| python/velkick/ | measure.py, which turns a bench's saved waveforms into the figures |
| tests/ | tests of the measurement code, on synthetic waveforms in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the macro, the drawn core, the corner crossings), the locked limits and the list of open items |
| doc/ | the design review table, the measurement and mismatch notes, the corner crossings, notes of failed design attempts |
| runs/ | logs of the corner, crossing and mismatch runs that the results below come from |

## Use

The project needs ngspice, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, a Python with the klayout module (`$PYTHON_EXE`), and `signoff`, the sign-off command
installed on the chip machine. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items in `signoff/pending`.

On a fresh machine, `bash .ci/run` installs what the project uses and runs the tests and the whole
sign-off. The two commands are:

```
make typ      # the whole macro at typical, 17-symbol de Bruijn QPSK sequence
make check    # measurement tests, the core's layout from source, then signoff run on each configuration
```

`make typ` prints the VC found for 4.0 GHz, the carrier frequency, settling time, the four phases and
their steps from 00, and the energy per clock period. `make corners` runs the corner benches,
`make crossings` the tuning and power-up benches at the corner crossings, and `make mc` twenty
mismatch samples, each recording its output in runs/, misses too. `make layout` draws the core into
build/layout/ and `make extract` extracts it (capacitance only). `make model datasheet` are not built
yet and say so.
