# Crossing ss, 1.32 V, -20 C with the redrawn core

Runs: the tune deck at VC = 0.7, 0.9 and 1.1 V (VCF = 0.6 V, one 8 ns pulse each) on the redrawn
vk_core as extracted by `signoff run signoff/crossings.toml` (commit 92d4317), in scratch copies
whose extracted netlist was edited for one change at a time. "hi" is the crossing ss, 1.32 V, -20 C
and "sh" and "sc" are slow_hot and slow_cold, all with passives wcs. A figure is the carrier read as
the tune bench reads it, in GHz; "none" means no sustained carrier.

## How it latches
Saved node voltages at the crossing with VC = 1.1 V show the ring starting to oscillate 0.1 ns after
the edge, while both ring pairs fall together from VDD to about 0.9 V. Within the next 0.1 ns their
common modes part (I at 0.81 V, Q at 0.34 V), the carrier is gone by t0 + 0.7 ns and the ring rests
with the I pair at 1.04 V and the Q pair at 0.14 V, VBI at 0.28 V and VB at 0.80 V. The
stage-antisymmetric common mode grows in about 0.1 ns, during the start, and the static state that
it reaches holds while the bias stays where it is.

## Changes tried

| change | hi 0.9 | hi 1.1 | sc 1.1 | sh 1.1 |
|---|---|---|---|---|
| none | 7.26 | none | 4.65 | 4.62 |
| feedback resistors halved | 7.32 | none | | |
| feedback resistors quartered | none | 7.75 | 4.62 (quadrature 11.5 deg) | |
| VB mirror at 3/4 (two of its eight fingers open) | 6.96 | none | 4.52 (none at 0.9 V) | |
| VBI held within 0.90 or 0.95 V of VDD by a clamp (ideal, diagnosis only) | none | none | | |
| latch NMOS 17u | 7.15 | none | 4.59 | |
| latch NMOS 18u | 7.05 | 7.41 | 4.53 | 4.50 |
| latch NMOS 20u | 6.85 | 7.20 | 4.42 | |
| 40 ohm under the coarse device | 6.33 | 6.93 | | 4.34 |
| 80 ohm under the coarse device | 5.60 | 6.34 | | 4.11 |

## Result
Every change that holds the crossing lowers the top of the range at the slow corners to 4.50 GHz or
below, with nothing left for the layout's resistance or for mismatch, and the specification's
tuning_high row then rests on a few MHz. A weaker bias alone (the VB mirror, the clamp) makes the
start worse rather than better, because the latch is decided in the first 0.1 ns, while the bias
is still settling from rest. The crossing is therefore kept open. The control network's own
investigation (doc/attempts/vk_fcn-lean-bias.md) finds that the bias current grows by 68% from
1.08 to 1.32 V because the tune device sits in triode, and that a start which approaches the settled
bias from the weak side, for example a replica boost branch at the same current densities, is the
way to hold both ends; it is not built yet.
