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

## 4. Fewer fingers outside the ring
Magic extracts every finger as its own device, so the drawn core simulated as 333 MOS devices
against 51 in the schematic, and most of them were starve and control devices that carry no ring
node. These were redrawn with longer fingers (commit c4c9958), with ng in design/vk_stage.sp and
design/vk_fcn.sp set to match.

| device | before | fingers |
|---|---|---|
| XMPS (each stage), XMSP | 32 of 8 um | 16 of 16 um |
| XMNS (each stage) | 20 of 9 um | 10 of 18 um |
| XMPD, XMPM | 16 of 8 um | 8 of 16 um |
| XMSW | 12 of 8 um | 6 of 16 um |
| XMND | 8 of 8 um | 4 of 16 um |
| XMC (L = 0.26 um) | 8 of 4.8 um | 3 of 12.8 um |

Their gates are bias lines or switch lines that move once a pulse. With 7 ohm per square of gate
poly (the kit's silicided poly figure), a 16 um finger contacted at one end has about 290 ohm of
effective gate resistance against roughly 35 fF of gate, about 10 ps, which is small against the
0.6 ns in which VBI must settle. The extraction is capacitance only, so neither this nor the
diffusion resistance below appears in any bench.

Notes on the drawing:
- The starve devices' contacts cover half the finger, so that no diffusion is more than 4 um from a
  contact, as with the 8 and 9 um fingers before. Their series drop in the ring's supply path
  therefore does not grow. This is what raised SP and SN.
- The control devices keep short contacts, since long ones put 11 and 12 fF more on VBI and VB
  (PS and TUNE strips beside their drains). The diode and mirror PMOS are drawn alike, so their
  ratio does not depend on it.
- Every control NMOS now has its gate bar on one line above the buses, and the short devices reach
  the rail with long metal1 sources, so the risers to the buses stay as short as before.
- The taller rows put the latches more than 20 um from the rails, so an n tap and a p tap were
  added beside each latch (LU.a, LU.b).
- The core grew from 7,189 to 9,379 um² (vk_core.area_um2), all of it in height.

Figures from `signoff run signoff/vk_core.toml --only drc,lvs,pex` and the ring bench
(`signoff sim signoff/vk_core.toml ring`, extracted core). Device counts are `grep -c sg13_lv` over
the vk_core subcircuit of the run's cells.spice. CPU time is `/usr/bin/time -f %U ngspice -b run.sp`
in a copy of the slow_cold run folder, one thread, on this machine while other jobs ran.

| figure | before (d10f7c3) | fingers (c4c9958) |
|---|---|---|
| extracted MOS devices in vk_core | 333 | 234 |
| ring nodes | 16.10 to 16.73 fF | 16.08 to 16.71 fF |
| VBI | 44.8 fF | 40.2 fF |
| VB | 26.1 fF | 24.6 fF |
| SP, SN (each stage) | 11.2, 11.2 fF | 27.3, 24.2 fF |
| ring.f_ghz slow_cold | 4.647 GHz | 4.653 GHz |
| ring.f_ghz slow_hot | not rerun | 4.623 GHz |
| CPU time of one ring run (slow_cold) | 17.5 s | 13.6 s |

A full `signoff run signoff/vk_core.toml` on commit c4c9958 passed DRC, LVS, extraction, the ring
row at all five corners (4.62 GHz at slow_hot the lowest, 7.40 GHz at typ) and the planted tail-gate
fault.

The target of about 170 devices was not reached. The ring inverters, latches, tails and small
switches alone are 137 devices, so 170 would leave 33 fingers for the 1.6 mm of starve and control
width, or fingers of about 50 um. At one-end contacts such a finger has a gate time constant of
over 100 ps, and even with contacts at both ends about 30 ps. Fingers of 32 um with gate contacts at
both ends (about the time constant of a 16 um finger now) would give about 185 devices, but need a
second gate bar and metal2 sources on every such device.
