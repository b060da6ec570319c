# Core: no carrier at the slow corners

Runs: scratch copies of the tune bench with one block file swapped at a time, schematic with the
estimated wire loads, one 8 ns pulse. Unless a line says otherwise the corner is slow_cold
(ss, 1.08 V, -20 C) at VC = 1.1 V, and f is the ring frequency over 6 to 8.9 ns. Inverter widths
are given as NMOS/PMOS.

## The first landing
The 4u/8u inverters behind 16u/32u starve devices, with 2u latches, rang down at about 1.4 GHz
within 3 ns. At ss and -20 C the NMOS threshold is about 0.49 V, so inverters self-biased at
VDD/2 behind starve devices sit in weak inversion. Their gain at 4 GHz was below what a two-stage
ring needs.

## Attempt 1: a stronger latch on the landed stage
A 4u latch on 4u/8u inverters sustained a carrier, but only at about 2.2 GHz. The latch adds
negative conductance and capacitance in equal measure, so it cannot make up for the stage.

## Attempt 2: scaling the stage with a fixed bias network
| stage | latch | starve | f | supply current |
|---|---|---|---|---|
| 16u/32u | 8u | 64u/128u | 4.17 GHz | 4.7 mA |
| 24u/48u | 12u | 96u/192u | 4.45 GHz | 6.0 mA |
| 24u/48u | 12u | 96u/256u | 4.61 GHz | 6.0 mA |

The frequency rose slowly with size because self-loading dominates. With the bias network still
sized for the landed stage, VB took 1.4 to 2.2 ns to settle, and VB swung to -0.15 V at the edge.

## Attempt 3: more drive from the bias network
Scaling the bias network by two or three drove the starve devices towards triode, and the ring
latched up in common mode within a few ns (all four nodes near 0.9 V, or I near 0.15 V and Q near
0.9 V). Longer starve devices (0.2 and 0.26 um) latched up the same way and settled more slowly.
Separate starve devices per inverter, and the PMOS bulk tied to its source, changed nothing.

The two-stage loop is non-inverting for the common mode. The shared starve devices limit its gain
only while they are in saturation, and the unstarved latch is the only other damping. The latch
must therefore be at least about half the stage NMOS width, and a stronger latch slows the ring.
The window is narrow: a 14u latch on 32u/48u inverters ran at 4.63 GHz, then latched up when only
the starve devices' fingering changed.

## Attempt 4: latch sources on the starved nodes
With the latch PMOS on SP and its tails on SN, the latch current follows the bias current, but a
starved cross-coupled pair no longer damps the common mode. Every variant latched up, at 2 to
3.4 GHz before it did.

## Attempt 5: stage ratio and starve width
A PMOS/NMOS ratio of 1.5 instead of 2, and NMOS-heavier starving, moved the top from 4.54 to
4.87 GHz with the bias network of attempt 2. The final stage is 32u/48u behind 170u/256u starve
devices, with a 16u latch and 24u tails. A 300u PMOS starve device gave 4.57 GHz, 4.61 GHz with
34u/180u NMOS, at the cost of more gate on VBI.

## Attempt 6: bias settling
VBI carries about 1 pF of starve gates. Precharged to VDD, it had to be pulled down by the tune
current alone, which took 2 to 6 ns at low VC. VBI now rests at VSS, and the diode and the mirror
hang from a supply switch, so that no static current flows while CLK is low. The diode charges
VBI with its full current at the edge.

With a 16u diode the carrier still chirped at typical with VC = 0.53 V: 4.09 GHz at t0 + 0.9 ns
against 3.68 GHz at t0 + 1.4 ns. Each pulse's frequency, read from the three or four crossings in
the window, then depended on where they fell, so the symbols' phases at t0 + 1.5 ns differed by
up to 120 degrees (typ bench at typical, 8 of 17 symbols). A 64u diode with a 1:1 VB branch and a
tune path four times wider settles VBI within 0.67 ns at typical, and the typ bench then gave 17 of
17 symbols and 3.2 degrees of phase error.

## Attempt 7: tail drivers
The 24u tails load each tail line six times more than the landed 4u ones. With one driver inverter
the first half period at VC = 1.1 V came out slow and reached the outputs at 0.93 V against a
carrier of 0.40 V, so the tune bench found no crossing at half the peak envelope. Three tapered
inverters hold the tails back by about 50 ps, the bias nodes are then further up when the latches
fire, and the first half period is no longer wider than the rest.

## Attempt 8: chirp at fast_hot
With the 64u diode every corner decoded 17 of 17, but fast_hot gave 9.7 degrees of phase error.
The periods after the edge there ran 173, 210, 234, 245, 248 and 249.5 ps, so the carrier was still
settling in the frequency window, and the per-pulse frequencies differed by 25 MHz. At 4 GHz
fast_hot needs little current, the diode runs near threshold, and VBI crept up with a time
constant of about 0.25 ns. A longer tail-driver delay or a larger skew changed nothing, and a
stronger latch moved the error around. Leaving VBI to hold its last value between pulses gave
1.3 degrees of phase error but 19.9 degrees of preceding-symbol dependence, because the value held
depends on the last symbol. The bias network now runs at twice the current (a 128u diode against
512u of starve PMOS), and fast_hot gives 1.4 degrees. Energy at typical went from 30.9 to 34.5 pJ.

## Where it stands
With the schematic core (wire loads removed once the core was drawn) the top of the tuning range at
the slow corners is 4.58 to 4.59 GHz, 2% over the 4.5 GHz limit and under the 4.9 GHz budget that
allows for the drawn wiring. With the drawn core extracted it is 4.11 GHz at both slow corners
(doc/attempts/vk_core-layout-wiring.md), so tuning_high stays open. Every other row holds at every
corner with the drawn core, and 4.0 GHz is still inside the range at the slow corners, at
VC = 0.91 V.
