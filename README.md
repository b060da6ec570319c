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

The figures below come from the CI run of commit 5095ff2 (`bash .ci/run` on a clean clone), whose
verdicts and per-bench figures are kept in runs/signoff.log. vk_core is simulated from its layout,
extracted by Magic with capacitance only, and the start-up network, register and buffers as
schematic. VC is searched for 4.0 GHz at each corner. Limits are the specification's, apart from
the project's own two quadrature rows.

| row | limit | typ | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| function | >= 17 symbols | 17 | 17 | 17 | 17 | 17 |
| tuning_low | <= 3.5 GHz | 1.51 | 1.16 | 0.84 | 2.54 | 1.93 |
| tuning_high | >= 4.5 GHz | 6.63 | 4.11 | 4.12 | 9.43 | 10.04 |
| settling | <= 1.0 ns | 0.40 | 0.57 | 0.87 | 0.32 | 0.24 |
| phase | <= 8 deg | 1.9 | 1.1 | 3.4 | 1.7 | 2.3 |
| preceding_symbol | <= 5 deg | 2.6 | 2.2 | 4.4 | 3.3 | 4.2 |
| turn_off | <= 0.5 ns | 0.27 | 0.36 | 0.36 | 0.22 | 0.21 |
| amplitude | >= 200 mV | 1061 | 472 | 443 | 1244 | 1276 |
| buffer_stability | >= 45 deg | 69 | 77 | 104 | 75 | 72 |
| startup | <= 1.0 ns | 0.40 | 0.57 | 0.75 | 0.32 | 0.24 |
| quadrature | <= 8 deg (own row) | 0.22 | 0.28 | 1.21 | 0.24 | 0.24 |
| quadrature_tune | <= 8 deg (own row) | 0.25 | 0.47 | 6.51 | 0.29 | 0.26 |
| energy (pJ per period) | <= 40 pJ at typ | 36.5 | 31.4 | 31.8 | 50.5 | 50.0 |
| off_current (uA, stretch) | <= 10 uA at fast_hot | 0.22 | 0.24 | 0.12 | 4.20 | 0.26 |
| idle phase deviation (deg) | none, target 4 deg | -2.0 | -5.7 | -4.5 | -1.7 | -1.5 |
| carrier frequency (GHz) |  | 3.987 | 3.999 | 4.001 | 3.971 | 3.945 |

phase_mismatch (mc, 20 samples at typ, limit 8 deg): 1.4 to 6.4 deg, 0 over the limit.

The top of the tuning range misses 4.5 GHz at both slow corners with the drawn core. The schematic
core reaches 4.58 and 4.59 GHz there, and the 34 fF of wiring on each ring node costs the
difference. The first pulse after 30 ns of idle also sits 4.5 to 5.7 degrees from a continuous run
at the slow corners, against a 4 degree target, because VC is near the top of its range there.

For reference, the same benches with the schematic core and no wire loads, at commit b579e3d
before the core was drawn (`make corners`, runs/corners-schematic.log):

| row | figure | limit | typ | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| function | typ.symbols_ok | >= 17 | 17 | 17 | 17 | 17 | 17 |
| tuning_low | tune.f_lo_ghz | <= 3.5 GHz | 1.71 | 1.34 | 1.00 | 2.74 | 2.13 |
| tuning_high | tune.f_hi_ghz | >= 4.5 GHz | 7.16 | 4.58 | 4.59 | 9.88 | 10.53 |
| settling | typ.settle_ns | <= 1.0 ns | 0.30 | 0.57 | 0.61 | 0.40 | 0.36 |
| phase | typ.phase_err_deg | <= 8 deg | 1.3 | 0.2 | 0.2 | 1.5 | 1.6 |
| preceding_symbol | typ.prev_dep_deg | <= 5 deg | 3.5 | 1.0 | 1.2 | 3.0 | 3.2 |
| turn_off | typ.off_ns | <= 0.5 ns | 0.28 | 0.38 | 0.38 | 0.23 | 0.22 |
| amplitude | typ.amp_min_mv | >= 200 mV | 1063 | 478 | 453 | 1243 | 1276 |
| energy | typ.energy_pj | <= 40 pJ at typ | 34.9 | 26.4 | 26.2 | 50.2 | 49.7 |
| quadrature (own row) | typ.quad_err_deg | <= 8 deg | 0.01 | 0.00 | 0.01 | 0.03 | 0.04 |
| buffer_stability | stab.pm_deg | >= 45 deg | 69 | 77 | 104 | 75 | 72 |
| startup | powerup.first_settle_ns | <= 1.0 ns | 0.30 | 0.57 | 0.61 | 0.40 | 0.36 |
| off_current (stretch) | powerup.idle_ua | <= 10 uA at fast_hot | 0.21 | 0.23 | 0.13 | 3.92 | 0.26 |
| idle phase deviation (no limit) | powerup.idle_phase_dev_deg | target 4 deg | -1.4 | -2.4 | -1.8 | -1.9 | -2.0 |
| VC found for 4.0 GHz | typ.vc_v |  | 0.547 | 0.739 | 0.766 | 0.371 | 0.457 |

At the four corner crossings (`make crossings`, runs/crossings.log, schematic core) the ring latches
up at ss, 1.32 V, -20 C with VC = 1.1 V; doc/crossings.md has the figures. Mismatch is broken down
by block in doc/mismatch.md.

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
| benches/ | ngspice decks: typ, tune, mc, powerup, stab, with the shared fixture and VC search |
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
build/layout/ and `make extract` extracts it (capacitance only). `make plot` draws
doc/vk_core_layout.png from the built layout with layout/plot.py; that PNG is generated and
committed only as a picture. `make model datasheet` are not built
yet and say so.
