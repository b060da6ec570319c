# Ring-node capacitance of vk_core

Each ring node (IP_R, IN_R, QP_R, QN_R) carries the gates of the next stage's inverter and of the
latch's opposite half, the drains of its own inverter, latch half and reset device, one end of two
feedback resistors and the buffer input outside the core. At ss, 1.08 V, -20 C with VC = 1.1 V the
ring runs at the speed of this capacitance, so the top of the tuning range follows it.

## Budget for one ring node

IP_R is shown. The other three nodes are within 0.6 fF of it after the redraw. "Before" is the
landed layout of commit 9f55492 and "after" the redrawn one of commit 683f0fc, both extracted by
`signoff run signoff/vk_core.toml --only pex` (capacitance only) and read from the extracted netlist.

| item on IP_R | before | after | source |
|---|---|---|---|
| gate oxide of the gates on the node (14.8 um² of W·L) | 228 fF | 228 fF | model, Cox W L, an upper bound |
| drain junctions (area / perimeter) | 25.6 um² / 166 um, about 28 fF | 22.3 um² / 129 um, about 24 fF | extracted ad and pd, model zero-bias junction values |
| feedback resistor bodies (two 0.5 by 16 um rppd) | in the rppd model | in the rppd model | unchanged |
| buffer input (vk_bufin gates, outside the core) | about 10 fF | about 10 fF | schematic |
| device cells' own metal1 and gate poly | about 20 fF | about 6 fF | extraction of the device cells alone |
| wiring | about 14 fF | about 10 fF | extraction, total less the line above |
| wiring and cell metal together | 34.1 fF | 16.1 fF | extraction |

The extracted total splits by neighbour as follows (fF).

| neighbour of IP_R | before | after |
|---|---|---|
| VSS (substrate) | 7.40 | 3.88 |
| IN_R (antiphase, counts twice) | 4.17 | 2.68 |
| VDD (well) | 4.92 | 2.03 |
| SP of the own stage | 5.17 | 1.23 |
| SN of the own stage | 3.63 | 0.88 |
| QN_R and QP_R | 5.30 | 2.62 |
| VDDL | on VDD | 0.76 |
| tail and other | 3.52 | 2.62 |
| total | 34.11 | 16.10 |

The cell figures come from single generator cells extracted alone: a 48 um PMOS drawn as 24
fingers of 2 um with 30% contacts carries 2.3 fF on its drains and 3.1 fF on its gate, and as 10
fingers of 4.8 um with 0.45 um contacts 0.8 fF and 1.5 fF. Junction figures are zero-bias values
(about 0.9 fF/um² and 0.03 fF/um), so they overstate the swing-averaged load.

The scratch estimate for 4.5 GHz at slow_cold was about 6 fF of drawn capacitance, and the
architecture's target 8 fF. The redraw leaves 16 fF, yet the tune bench gives 4.65 GHz at slow_cold.
The gain is larger than the estimate's 15 MHz a fF predicts, because fewer fingers also removed
drain junction perimeter and drain-to-gate coupling inside the cells.

## Bias nodes

"Fingers" is the redraw of commit c4c9958, where the starve devices and the control network's
large devices have 13 to 18 um fingers. It leaves the four ring nodes within 0.03 fF of the figures
above (16.08 to 16.71 fF).

| net | before | after | fingers | largest neighbours with fingers |
|---|---|---|---|---|
| VBI | 50.2 fF | 44.8 fF | 40.2 fF | VDD 13.2 (starve gate bars over the well), VSS 7.0, VDDB 4.1, PS 3.4 |
| VB | 36.7 fF | 26.1 fF | 24.6 fF | VSS 14.9, PS 3.1 |
| SP (each stage) | | 11.2 fF | 27.3 fF | VDD 21.8 |
| SN (each stage) | | 11.2 fF | 24.2 fF | VSS 18.3 |

VBI and VB are small against the starve gates they drive (about 1 pF on VBI). SP and SN grew
because the starve devices' contacts now run half the finger (see
doc/attempts/vk_core-layout-capacitance.md). They are the stages' own supply nodes, where the
extra capacitance to the rail does no harm.

## Tail lines

The P line feeds two tail cells and runs 0.8 um further, beside the tap row, so on its own the N line
carries about 1 fF less (2.74 against 3.80 fF). A metal3 plate of each N line over a metal2 plate
of VSS, beside the tails, makes that up: CKIP and CKQP carry 3.84 fF, CKIN 3.81 fF and CKQN 3.82 fF,
from the extraction of `signoff extract signoff/vk_core.toml vk_core` on the drawn core. Without it
the steps at slow_cold sat 0.6 to 0.7 deg further from their ideal values with nominal devices
(doc/attempts/vk_startup-phase-mismatch.md, attempt 6).
