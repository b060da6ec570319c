# Phase steps under mismatch

The phase of each symbol is set by the order and spacing in which the four tail lines switch the
two latches on. Anything that moves one tail line's edge against another's moves the start state,
so the step error under mismatch comes mostly from the timing of the tail lines, not from the ring.

## At the corners
The sign-off mc bench (fixed-seed samples, vk_core extracted, the rest schematic, each sample at the
corner's VC for 4.0 GHz with nominal devices, untrimmed) in the CI run of commit f147def on a clean
clone (runs/signoff.log) gave these phase errors.

| corner | samples | phase_err_deg | samples over 8 deg |
|---|---|---|---|
| typ | 1 to 20 | 1.21 to 7.01 | 0 of 20 |
| slow_hot | 1 to 20 | 0.774 to 7.02 | 0 of 20 |
| slow_cold | 1 to 20 | 0.928 to 7.07 | 0 of 20 |
| slow_cold (phase_mismatch_wide) | 1 to 130 | 0.267 to 8.74 | 1 of 130 (sample 114) |
| fast_hot | 1 to 20 | 0.372 to 5.00 | 0 of 20 |
| fast_cold | 1 to 20 | 0.670 to 4.69 | 0 of 20 |

The steps follow the early tail lines' turn-on times by about 5 degrees a picosecond at the fast
corners and about 3 at typ and slow_cold, because the stages are already biased while the latches
inject and the ring couples I and Q during the injection. The early lines of I and Q therefore take
their edge from one chain of three inverters a clock phase, shared by both latches, and differ only
by their transmission gates, whose on-resistance with the tail gate is a few picoseconds.

At slow_cold the core's own draw, in the NMOS stage starve devices and the latch pairs, spreads the
steps more than vk_startup's (doc/attempts/vk_startup-phase-mismatch.md, attempts 5 and 7), and 20
samples there do not bound the row: over samples 1 to 130 of the same bench, the tree of b463987
left one sample, 129, at 9.48 deg. The project's row phase_mismatch_wide runs those 130 samples at
slow_cold. Three things keep the nominal steps near their ideal values there. SN reaches VDD
between pulses, so that a symbol no longer depends on the one before; the bench's sequence, every
step +90 deg, had been its worst case. TP and TN carry the same junction, and the CKN lines the same
load as the CKP lines, in the drawn core. And CLKS, which releases the ring reset, rises with the
early tail lines. With nominal devices the worst step at slow_cold then misses by 0.67 deg, against
2.77 deg before (scratch copies of the mc deck of the tree as committed). The spread still misses
the row: sample 114 of the 130 misses (table above). The NMOS starve devices' draw still spreads
the steps 10 and 01 by about 2.9 deg there (standard deviation).

## Breakdown by block
This breakdown was taken at typical only, with a TG and a driver chain of its own on each tail line,
before the drivers were shared; it is why they were. Runs: scratch copies of the mc bench at
typical, schematic, VC fixed at 0.547 V instead of searched, with the kit's mismatch models and
mismatch switched off (mm_ok = 0) in every device outside the block named. Eight seeds (1, 3, 5, 7,
13, 14, 19, 20). Each line then had a chain of three inverters. With no mismatch anywhere the error
is about 1.8 degrees.

| mismatch in | phase_err_deg over the eight seeds |
|---|---|
| every block (seeds 13 and 14 only) | 16.1, 13.7 |
| vk_startup | 2.6 to 14.1 |
| vk_stage | 1.0 to 5.8 |
| vk_ilc | 0.9 to 3.5 |
| vk_fcn | 1.7 to 2.0 |
| vk_bufin and vk_bufout | 1.8 to 2.1 |

The two runs with mismatch everywhere read within 0.2 degrees of the signoff mc samples with the
same seeds, so switching the draw off block by block leaves the rest of the draw alone.

Within vk_startup (seeds 3, 7, 13, 14, 19):

| mismatch in | phase_err_deg |
|---|---|
| tail-line drivers | 5.6 to 8.6 |
| transmission-gate muxes | 0.8 to 4.7 |
| sharpening inverters | 1.9 to 2.1 |
| skew pair | 1.8 to 2.1 |
| select drivers and their capacitors | 1.9 to 2.1 |

The skew pair itself matters little, because both halves of each latch take their edges from the
same two nodes. What each line adds after the muxes is not shared, and that is where the draw lands.

## Sizing
| tail lines | muxes (NMOS/PMOS) | phase_err_deg, seeds 1 to 20 |
|---|---|---|
| three tapered inverters, 3u/6u to 18u/36u | 3u/6u | 3.4 to 16.0 (signoff mc, 8 of 20 over 8) |
| one inverter, 18u/36u | 6u/12u | 0.9 to 10.6 (1 over 8) |
| one inverter, 24u/48u | 12u/24u | 1.1 to 8.1 (1 over 8) |
| a chain of three inverters a clock phase, shared, the muxes after it | 12u/24u | 1.03 to 5.56 (signoff mc in the CI run of fa90d58, 0 over 8); 1.07 to 5.66 with CLKS with the early tails and the CKN plate (CI run of b463987) |

The first row is the signoff mc run of the earlier core, whose log the next run replaced. The other
two are the scratch runs described above, with every block drawing its mismatch. The signoff mc run
of the last row's design gave 1.1 to 7.8 degrees with the schematic core (runs/mc-schematic.log)
and 1.4 to 6.4 degrees with the core extracted as it was then drawn.

A single driver had made the first half period slow at VC = 1.1 V at the slow corners, because
the tails fired before the bias was up (doc/attempts/vk_core-slow-corners.md, attempt 7). The
clock sharpening inverters were made stronger in the same round, so the bias now switches on
early enough for one driver.
