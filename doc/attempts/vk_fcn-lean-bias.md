# Control network: a supply-independent top current

Runs: scratch copies of the tune deck (six VC points, VCF = 0.6 V, one 8 ns pulse each) with vk_fcn
swapped, schematic core without added wiring, at slow_cold (ss, 1.08 V, -20 C) and at the crossing
ss, 1.32 V, -20 C (passives wcs). "f" is the carrier over t0 + 1.0 ns to t1 - 0.1 ns as the tune bench
reads it, "late" the carrier over t0 + 5 ns to t1 - 0.1 ns, and node voltages are read 0.3 ns before
t1. Nothing here is in design/vk_fcn.sp yet; the landed network is unchanged.

## What sets the latch-up
With the landed network the ring at the crossing runs at 7.02 GHz with VC = 0.9 V and stops at
VC = 1.1 V within 0.4 ns of the edge (I pair 1.05 V, Q pair 0.15 V). The bias current grows from
7.8 mA at slow_cold to 13.1 mA at the crossing, both at VC = 1.1 V, because the tune device works in
triode with only VBI less the switch drop across it (0.15 V at 1.08 V, 0.28 V at 1.32 V). VBI sits
at 0.17 V at slow_cold and at 0.30 V at the crossing, so the starve PMOS gets 0.91 V of drive at
slow_cold and 1.02 V at the crossing, and VB rises from 0.73 to 0.81 V.

To see where the latch starts we drove VBI and VB from ideal sources that step up with CLKS
(diagnosis only). The table gives the largest VB that still gives a carrier at the crossing.

| VBI | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 |
|---|---|---|---|---|---|---|
| largest VB with a carrier | 0.70 | 0.70 | 0.74 | 0.82 | 0.90 | 0.94 or more |

At slow_cold the same sources give the top of the range:

| VBI \ VB | 0.73 | 0.78 | 0.83 | 0.88 |
|---|---|---|---|---|
| 0.17 | 4.60 | 4.68 | none | none |
| 0.22 | 4.51 | 4.66 | 3.80 | 3.79 |
| 0.27 | 4.38 | 4.52 | 4.60 | 4.63 |
| 0.32 | 4.16 | 4.29 | 4.37 | 4.41 |

A bias that holds the starve devices' gate drive (VDD - VBI and VB) constant over the supply keeps
the crossing 0.24 V higher on VBI than slow_cold, which is far inside the working region: the
point (0.22, 0.78) at slow_cold becomes (0.46, 0.78) at the crossing. The landed network moves VBI by
only 0.13 V and VB by 0.08 V, and that carries it across the boundary. The six recorded attempts in
the crossings note all lowered the bias at every supply, which is why each one cost the slow top.

An ideal current of 6 mA into the landed diode gives 7.22 GHz at the crossing and 4.78 GHz at
slow_cold, and 7 mA latches at the crossing, so a top current that changes by less than about 15%
from 1.08 to 1.32 V would hold both.

## Why the tune device cannot limit it where it sits
At slow_cold and VC = 1.1 V, VBI must sit near 0.2 V for the top of the range, and the tune device
hangs below it. Whatever sinks the VBI diode's current therefore has 0.2 V or less across it, so it is
in triode and its current follows the supply. A resistor under the coarse device (this note and the
crossings note) only lowers the current at both supplies: with rppd of about 110 to 170 ohm under a
two to four times wider coarse device the current still rose by 57% from 1.08 to 1.32 V and the
slow top fell to 3.5 to 3.9 GHz. A degenerated VB mirror held VB to +25 mV but at 0.62 V, and its
top at slow_cold was 3.16 to 3.40 GHz.

## Attempt: tune device in saturation behind a mirror
The tune device pulls on its own low-density PMOS diode (VBX, about 6 uA/um, so its drain stays near
0.45 V at 1.08 V), and the current is mirrored onward. Figures at VC = 1.1 V, slow_cold against the
crossing.

| arrangement | tune current | VB | VDD - VBI | slow_cold f, late | crossing |
|---|---|---|---|---|---|
| VB from VBX, VBI sunk by an NMOS on VB (VBX 48u/192u, VB diode 6u) | +15% | 0.856 to 0.901 | 0.86 to 0.92 | 4.78 | 7.52, sustained |
| VBX mirrored into a low-density NMOS diode VN, VBI sunk by a 128u NMOS on VN, VB mirrored from VBI | +16% | 0.756 to 0.822 | 0.82 to 0.88 | 4.51 | 7.10, sustained |
| the same with VN precharged to VDD and its diode footed by CLKS | | 0.781 to 0.851 | 0.87 to 0.92 | 4.69 | none at 0.9 and 1.1 V |

Both arrangements cut the supply dependence of the gate drive to about a half of the landed
network's, but neither is ready:
- VB fed from the low-density VBX mirror reaches its level only 1.5 to 2 ns after the edge. The ring
  meanwhile runs with the PMOS side strong and rings up to three times its settled envelope, so the
  tune bench finds no crossing at half the peak envelope at slow_cold.
- The VN arrangement settles in about 0.7 ns once VN starts high, and it gives 4.69 GHz at slow_cold
  (4.60 with the landed network). At the crossing the fast start then drives the ring into the latch:
  VBI sits near 0.1 V and VB overshoots to 0.80 V during the first 0.4 ns, which the ideal-source map
  puts well inside the latch region. The steady point it would reach (0.40, 0.85) is itself at the
  boundary, because in the branch-current runs the sink still gained 14% over its gate diode and the
VB mirror 55% from 1.08 to 1.32 V.

## Next step
The start must approach the settled point from the weak side at high supply. A boost replica of the
VBI diode and its sink (gate VN) and of the VB mirror and diode, at the same current densities and on
only for the first few hundred picoseconds, would give both the fast start and the energy target
without an overshoot, because its gate references already sit at the right densities. It needs a
delayed CLKS (two inverters) and a supply and a foot switch, about ten devices. The VB mirror wants
L = 0.26 um to cut its growth with the supply.
