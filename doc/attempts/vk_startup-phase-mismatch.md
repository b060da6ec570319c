# vk_startup: phase steps under mismatch at the fast corners

## What failed

The mc bench at every corner (20 fixed-seed samples, vk_core extracted, the rest schematic, `signoff
sim` of the mc bench one corner at a time) misses 8 degrees in 12 of 20 samples at fast_hot (2.93 to
13.0 deg) and in 1 of 20 at slow_cold (0.71 to 8.45 deg). Every sample decodes its four symbols.

## Cause

We ran scratch copies of the mc deck with nominal devices at fast_hot, VC fixed at 0.415 V (the
corner's value for 4.0 GHz), and 20 fF added on one tail line, which delays it by about 2 ps.

| line loaded | phase_err_deg | 00, 10, 11, 01 moved by (deg) |
|---|---|---|
| none | 1.08 | |
| CKIN | 14.9 | +9.4, 0.0, +3.2, -6.5 |
| CKQN | 15.5 | -6.6, +9.4, -0.1, +3.3 |

The early line of a latch counts most. CKIN is early in 00 and 01, and those symbols moved by 6 to
9 deg. Where CKIN is the late line (10 and 11) the same delay moved them by 0 and 3 deg. The steps
therefore follow when each latch's early tail turns on against the other latch's, by about 5 deg a
picosecond at fast_hot and about 3 deg a picosecond at typ and slow_cold. A pure delay of 1 ps is
1.44 deg at 4 GHz.

The saved waveforms show why. At the edge VB rises from CLKSB ahead of the tails, and VBI rests at
VSS, so both starve devices of each stage conduct while the latches decide. The ring then couples I
and Q during the injection. In symbol 00 the Q latch's early tail pulls QN down, the I stage
inverts QN onto IN, and that works against the I latch's own pull on IN. I's differential reaches
about 0.3 V before the ring turns it, against about 0.8 V for Q. The start vector is therefore set by
a race between the two latches, not by two decided signs.

## Attempts

1. A larger skew, VDT at 0.9 V and 0.8 V instead of 1.03 V (nominal, fast_hot, 20 fF on CKIN):
   16.5 and 10.2 deg, against 14.9 deg. The early tails fire at the same time, so the race is
   unchanged.
2. The ring reset and the bias later than the tails, by inverters added in vk_startup only
   (nominal, 20 fF on CKIN):

   | change | fast_hot | typ | slow_cold |
   |---|---|---|---|
   | none | 14.9 | 7.98 | 9.71 |
   | CLKS two inverters later | 8.94 | | |
   | CLKS four inverters later | 7.44 | | |
   | CLKSB and CLKS two inverters later | 7.09 | 9.82 | first period 2.1 times the settled envelope, no frequency read |
   | CLKSB and CLKS four inverters later | 10.2 | | |

   A later bias halves the coupling at fast_hot only. At typ it is worse, and at slow_cold the first
   carrier period overshoots to 1.12 V against 0.53 V settled, so the pulse has no crossing at half
   its peak envelope. The bias then starts with the latches already decided and the stage starve
   devices fully on.
3. The multi-finger devices of the tail lines drawn as instances of their own (two fingers each),
   because the kit's mismatch model draws one gate-length deviation of 2 nm for each instance,
   whatever its number of fingers, while Magic extracts every finger of the drawn core as an
   instance. Two fast_hot samples ran (5.15 and 3.41 deg) before the run was stopped. At slow_cold
   every run, with mismatch and without, stopped at 21 ns with "timestep too small" on the buffer
   strap's probe, at the clock edge of the last pulse. The same deck with the landed vk_startup runs
   through. The spread was not measured, so this attempt tells nothing yet.

## What is left

The injection must finish before the ring couples the latches. That wants the stage starve devices
off at the edge (VBI resting at VDD, as the first plan had it, with the settling that this costs
won back elsewhere) or a start-up network that holds VB low until the later tail has fired. Both
touch vk_fcn and so the drawn core, and neither was tried. The row stays open in signoff/pending.
