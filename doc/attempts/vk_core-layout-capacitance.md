# vk_core layout: capacitance on the ring nodes

The landed layout put 34 fF of wiring and cell metal on each ring node, and the tune bench read
4.11 GHz at slow_cold against the specification's 4.5 GHz. The core was redrawn from a new script
with explicit coordinates, and each step below was extracted and run on the tune bench
(`signoff sim signoff/vk_core.toml tune --corner CORNER`, extracted core between schematic
neighbours, VC = 1.1 V, VCF = 0.6 V). Capacitance is the extracted total on a ring node, the four
nodes given as a range.

| attempt | commit | ring node | f_hi slow_cold | f_hi slow_hot | quad_err slow_cold |
|---|---|---|---|---|---|
| landed layout | 9f55492 | 34.1 to 35.3 fF | 4.12 GHz | 4.11 GHz | 6.5 deg |
| 1. redraw | e3ce5f1 | 17.8 to 18.3 fF | 4.57 GHz | 4.54 GHz | 9.1 deg |
| 2. latch gates tapped apart | 683f0fc | 16.1 to 16.7 fF | 4.65 GHz | 4.62 GHz | 7.5 deg |
| 3. ring tracks on metal4 | not kept | 16.2 to 17.0 fF | 4.65 GHz | 4.62 GHz | 7.3 deg |

The landed row is from the CI run of the previous landing.

## 1. Redraw
The I half is drawn left of the axis and Q as its mirror image. Each half has the two inverters side
by side near the axis and the latch (ABBA, 2 + 4 + 2 fingers) further out, PMOS above a channel and
NMOS below it, with the gate bars facing the channel. Drains join in a metal2 strap over their
contacts and one metal2 riser crosses the channel from PMOS to NMOS strap. Sources leave the other
way in metal1 to the SP, SN, VDDL, TP and TN bars, so no ring metal runs beside a supply or strap.
The four feedback resistors straddle the axis in the channel, and each ring net has one metal3
track over them. Inverters went from 24 and 17 fingers to 10 and 8, the latch from 8 to 4, the tails
from 12 to 4 (6 um, interleaved finger for finger under the latch).

The largest remaining item was IP_R to IN_R, 4.8 fF: in the latch the gate riser of one node ran
0.31 um from the drain riser of the other over the whole channel. The quadrature error at slow_cold,
at the VC = 0.1 V end, went over the project's 8 degree limit.

## 2. Latch gates tapped apart
The latch gate bars are extended in metal1 to risers beside their cells, so that every gate riser
is at least 1.1 um from the opposite node's drain riser. The antiphase coupling fell to 2.7 fF and
the quadrature error to 7.5 degrees. This is the layout kept.

## 3. Ring tracks on metal4
Moving the four tracks from metal3 to metal4 halves their area capacitance to the substrate, but
the extra via3 on every riser gave it back, and the nodes gained up to 0.3 fF. Not kept.

## Open
- At ss, 1.32 V, -20 C (`--at vdd=1.32` at slow_cold) the ring still has no carrier at VC = 1.1 V,
  as with the landed layout (design review R16). Less capacitance makes that latch-up easier, so the
  bias at high supply needs a limit in the control network.
- The quadrature error at slow_cold is 7.5 degrees against the 8 degree limit.
- The remaining 16 fF are about 6 fF in the device cells, 4 fF of it gate poly over field, and about
  10 fF of risers, straps and tracks. The next steps would be gate contacts at both ends of the
  inverter fingers (shorter poly heads) and the latch placed between the two inverters.
