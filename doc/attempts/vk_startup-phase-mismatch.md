# vk_startup: phase steps under mismatch

## What failed

The mc bench at every corner (20 fixed-seed samples, vk_core extracted, the rest schematic, VC
searched on each sample) in the CI run of c538663 missed 8 degrees in 12 of 20 samples at fast_hot
(2.93 to 13.0 deg), 3 of 20 at fast_cold (1.69 to 9.41 deg) and 1 of 20 at slow_cold (0.71 to
8.45 deg). Every sample decoded its four symbols.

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
3. The multi-finger devices drawn as instances of their own, because the kit's mismatch model
   draws one gate-length deviation of 2 nm for each instance, whatever its width or number of
   fingers, while Magic extracts every finger of the drawn core as an instance. `signoff sim` of
   the mc bench at fast_hot, 20 samples, VC from the corner table (the landed circuit: 2.90 to
   13.3 deg, 12 over 8):

   | split | phase_err_deg | over 8 deg |
   |---|---|---|
   | line drivers and muxes, two fingers an instance | 1.13 to 12.4 | 5 of 20 |
   | line drivers and muxes, one finger an instance | 2.99 to 14.5 | 9 of 20 |

   The step sigmas fell by a fifth only, so the gate-length draw is not what spreads the lines. The
   threshold and mobility draws, which the kit scales with each instance's area, average the same
   over the fingers whether they are split or not.

   With the skew pair split as well, every slow_cold run stopped at 21 ns with "timestep too
   small" on the buffer strap's probe. A scratch copy of that deck ran through with a 4 ps largest
   step instead of 5 ps, and with the skew pair split alone, or the drivers and muxes alone, the
   slow_cold run ran through: ngspice's step control at the clock breakpoint, not the circuit.

4. One driver a clock phase, shared by both latches, with the muxes last. Each tail line had its
   own TG and its own driver after the skew pair, so the early lines of I and Q took their edges
   through four devices that drew their mismatch apart. Here one driver a clock phase (96u/48u)
   followed each half of the skew pair and the TGs passed its edge straight onto the tail gates,
   so the two early lines differ only by their TGs, whose on-resistance with 30 to 40 fF of tail
   gate is a few picoseconds. `signoff sim` of the mc bench, 20 samples a corner, VC from the
   corner table, vk_core extracted:

   | corner | landed circuit | shared driver |
   |---|---|---|
   | typ | | 1.39 to 4.87 |
   | slow_hot | | 0.41 to 5.03 |
   | slow_cold | | 1.18 to 7.34 |
   | fast_hot | 2.90 to 13.3 (12 over 8) | 1.02 to 4.78 |
   | fast_cold | | 1.22 to 5.13 |

   The step sigmas at fast_hot fell from 5.4 to 7.6 deg to 1.6 to 2.0 deg, and the typ bench met
   every row it met before at the five corners. But the tails now fired 20 to 50 ps earlier (119
   against 139 ps after the bench clock starts to rise at fast_hot, in nominal scratch copies of
   the mc deck), ahead of VB and VBI. The CI run of b55f9ae, stopped once it had failed, read no
   frequency at VC = 1.1 V at typ, slow_hot and slow_cold in the tune and ring benches: the first
   carrier period ran to more than twice the settled envelope (2.15 times at typ and 2.25 at
   slow_cold, in scratch copies of the tune deck), and a crossing counts only where the envelope
   is at half its peak. A smaller shared driver (48u/24u) fired the tails earlier still, since it
   loads the skew pair less.

5. The chain of attempt 4's fix, below, left 1 of 20 samples at slow_cold over 8 deg (1.49 to
   9.69 deg in the CI run of fa90d58). Scratch copies of that run's mc deck at slow_cold, 20
   samples with the same seeds, VC from the corner table, with mismatch switched off (mm_ok = 0)
   in groups of devices, read these spreads of the steps 10, 11 and 01 (standard deviation over
   the samples, deg):

   | mismatch in | step 10 | step 11 | step 01 | worst phase_err_deg |
   |---|---|---|---|---|
   | every device | 3.05 | 1.83 | 3.11 | 9.69 |
   | all but vk_startup | 2.10 | 1.93 | 2.15 | 6.29 |
   | vk_startup only | 1.02 | 0.96 | 1.21 | 4.05 |
   | latch pairs only (16 samples) | 1.53 | 1.93 | 1.15 | 4.85 |
   | stage starve devices only (16 samples) | 1.82 | 0.22 | 1.81 | 5.10 |
   | stage inverters only (16 samples) | 0.76 | 0.48 | 0.64 | 4.05 |
   | tails only (16 samples) | 0.63 | 0.44 | 0.48 | 3.81 |

   At slow_cold the core's own draw, in the latch pairs and the starve devices, outweighs
   vk_startup's, and the two together spread more than their sum in quadrature. With nominal
   devices the steps already sat 2.65, 1.77 and 1.13 deg below 90, 180 and 270 deg, against 0.83,
   1.10 and 0.93 deg with the schematic core, so every sample started about 2 deg towards the
   limit.

   The saved waveforms of the nominal run show the order of the edges: CLKS, which releases the
   ring reset and the tail holds, rose 11 ps after the early tail lines at slow_cold (196.0 against
   184.7 ps after the clock pin's half-supply point), 13 ps after at typ and 18 ps after at
   fast_hot. Until then the reset devices hold both latch nodes while the early tail pulls, and at
   slow_cold the I and Q differentials stay under 10 mV until after the late tail (216 ps); the
   latches then decide with both tails on and the stages biased. Moving CLKS against the tails by
   the size of the sharpening inverters (20 samples a corner unless given; CLKS less the early
   tail, nominal, at typ, slow_cold and fast_hot):

   | XSBN, XSP | CLKS less early tail (ps) | slow_cold | fast_hot |
   |---|---|---|---|
   | 32u, 36u (fa90d58) | +13, +11, +18 | 1.49 to 9.69, 1 over 8 | 0.51 to 5.43 (CI run) |
   | 32u, 54u | +3.5, -0.7, +8.1 | worst 7.86, none over 8 | worst 5.78, none over 8 |
   | 40u, 45u | | worst 6.44 in 9 samples | worst 7.00 in 6 samples |
   | 48u, 54u | -19, -34, -10 | worst 7.04, none over 8 | worst 9.31, 2 of the first 8 over 8 |
   | 64u, 72u | | worst 9.24, 1 over 8 | |

   With CLKS 34 ps ahead of the early tails the spread of the steps 10 and 01 at slow_cold fell
   from 3.1 to 1.6 and 1.9 deg. But at fast_hot the bias, which CLKS kicks up through the VB start
   capacitor, was then fully up while the latches injected: in the first 8 samples the steps 11
   and 01 sat 3.1 and 3.3 deg high on average and spread by 3.5 deg, against 1.8 and 2.1 deg high
   and 1.7 deg with 32u/54u over 20 samples. Further ahead still, slow_cold spread again. VDT at
   0.90 V instead of 1.03 V, for a larger skew, gave 9.15 deg at slow_cold (1 of 20 over 8).

   In scratch copies of the tune deck at VC = 1.1 V (nominal devices), the largest envelope of the
   pulse against its mean over the pulse's last 2 ns was 1.38 at typ and 1.39 at slow_cold with
   32u/36u, and at most 1.25 with 32u/54u, 1.09 with 48u/54u and 1.05 with 64u/72u over the five
   corners. With one shared driver (attempt 4), which read no frequency, the same ratio was 1.78
   at typ and 1.97 at slow_cold. 40u/45u was not run there.

6. The nominal offset at slow_cold comes from the drawn core. Each capacitance that the extraction
   gives one net of a pair that the ring maps onto each other, and not the other, was added to the
   other in a scratch copy (nominal devices, slow_cold): 1.06 fF on CKIN and CKQN brought the
   worst step from 2.65 to 1.99 deg, 0.55 fF between IP_R and QN_R (the two outer tracks, which
   have no neighbour in common) to 2.31 deg, 0.45 fF on the N tail nodes to 2.50 deg, and all of
   them to 1.51 deg. The tail lines' share is the largest and the cheapest to draw; the IP_R to
   QN_R coupling needs a metal4 strip over the tracks that adds about 1 fF of its own to IP_R, and
   was left out.

   Drawing the CKN plate: metal3 alone over the field (8 by 0.6 um) added only 0.11 fF, so the
   plate lies over a metal2 plate of VSS. The first such plate had a via1 above the metal2 and
   metal1 plates' top edge, and `signoff run signoff/vk_core.toml --only drc,lvs` failed five
   rules there (metal1 and metal2 area and via1 enclosure); the vias now sit inside the plates.

7. Attempts 5 and 6 left the steps 0.75 deg inside the limit at slow_cold in 20 samples; over
   samples 1 to 130 of the same mc bench, sample 129 read 9.48 deg. The project's row
   phase_mismatch_wide now runs those 130 samples at slow_cold. With nominal devices the steps of
   the bench's sequence (00, then 10, 11 and 01, each 90 deg on from the one before) sat 2.2 to
   2.8 deg low there, against 0.2 deg with the schematic core (scratch copies of the mc deck).

   Scratch copies with the drawn core's capacitors averaged over the ring's map of I onto Q and Q
   onto -I read the same 2.8 deg, and with every extracted capacitor removed 2.3 deg, so the
   offset did not come from the wiring. A deck with the typ bench's 17-symbol sequence showed
   where it did come from: each symbol's phase depended on the one before by up to 2.4 deg at
   slow_cold, and the sequence of the mc bench, every step +90 deg, is the worst case. SN, the
   stage node that the NMOS starve device pulls down, carries 24 fF of wiring and 50 um2 of junction
   and was held at VDD by a 1u PMOS; it did not reach VDD in the 2 ns gap, and the levels that the two stages' SN nodes kept
   from the last carrier period started the next pulse. With nominal devices at slow_cold:

   | change | phase_err_deg, mc sequence | spread over the preceding symbol, symbol 10 |
   |---|---|---|
   | none | 2.77 | 2.36 |
   | ring reset 1u instead of 2u | 4.30 | 3.88 |
   | ring reset 4u | | 1.72 |
   | SN hold 4u | 1.13 | 1.15 |
   | SN hold 8u | 1.12 | 1.18 |

   The ring reset and the tail holds at 4u left the dependence at typ as it was (scratch copies
   with the same sequence). A wider ring reset also adds junction to every ring node, where the top
   of the tuning range at slow_cold has 0.04 GHz to spare, so it was left at 2u.

   What the SN hold leaves at slow_cold comes mostly from the latch's tail nodes: XMN1 was drawn
   as two cells of two fingers and XMN2 as one cell of four, so TN collected 1.2 um2 less
   junction than TP. Giving TN the same junction in a scratch copy brought the nominal figure
   from 1.13 to 0.68 deg at slow_cold, from 2.26 to 1.69 at typ and from 1.74 to 1.19 at
   fast_hot.

   The spread was then taken apart at slow_cold with the SN hold at 4u (20 samples, mismatch
   switched off outside the group named; standard deviation of the steps 10 and 01, deg):

   | mismatch in | step 10 | step 01 |
   |---|---|---|
   | every device | 2.71 | 2.73 |
   | stage starve devices | 1.92 | 1.88 |
   | NMOS starve devices alone | 2.57 | 2.52 |
   | PMOS starve devices alone | 0.13 | 0.10 |
   | latch pairs | 1.33 | 1.10 |
   | vk_startup | 0.77 | 1.01 |

   Three changes were tried against the spread:

   - The ring reset and tail holds released by a separate inverter from CLKSB, about 70 ps
     before CLKS: 2.75 and 2.79 deg, no change.
   - The NMOS starve devices and the VB diode in 9u and 8u fingers, twice as many, so that the
     kit's one gate-length draw per instance averages over more of them: the NMOS starve devices
     alone spread the steps by 1.74 deg instead of 2.57, but with every device drawing, 60
     samples read 2.42 and 2.61 deg against 2.54 and 2.47, no change. The same total width in
     narrower fingers also carries 20 to 30% less current in the kit's model.
   - CLKSB earlier, by a wider NMOS in the first sharpening inverter (XSBN), so that the bias is
     further up as the latches inject (20 samples a corner; the SN hold at 4u and TN's junction
     matched in scratch copies):

   | XSBN | slow_cold spread, steps 10 and 01 | slow_cold worst | typ worst | fast_hot worst |
   |---|---|---|---|---|
   | 32u | 2.74, 2.71 | 6.30 | 5.63 | 5.23 (TN not matched) |
   | 40u | 1.94, 1.95 | 4.49 | 6.91 | 6.58 (TN not matched) |
   | 48u | 1.80, 1.62 (TN not matched) | 5.15 | | 8.82, 1 of 20 over 8 |

   Over samples 1 to 130 at slow_cold, the SN hold alone left sample 129 at 8.31 deg, and the SN
   hold with TN's junction matched at 7.91 deg.

   With all three in the tree (the SN hold at 4u, XMN2 drawn as two cells, XSBN at 40u),
   `signoff sim` of the mc bench read 0.62 to 6.33 deg over samples 1 to 130 at slow_cold, none
   over 8. At typ it read 0.67 to 9.00 deg over samples 1 to 20: sample 4's step 10 sat 9.0 deg
   high. The drawn split of XMN2 renumbers the extracted devices, so each sample draws anew; with
   the scratch copies' numbering the same 20 samples had read at most 6.91 deg. XSBN went back to
   32u.

   With XSBN at 32u, the tree as committed, `signoff sim` of the mc bench read 0.27 to 8.74 deg
   over samples 1 to 130 at slow_cold: sample 114 misses, and samples 1 to 20 read at most 7.07
   deg. At typ samples 1 to 20 read 1.21 to 7.01 deg. phase_mismatch_wide therefore stays open;
   what is left is the spread that the NMOS starve devices' draw puts on the steps 10 and 01.

## Fix

Each phase has a shared chain of three inverters (36u/18u, 72u/36u, 96u/48u), so that the tails
fire after the bias is up and the muxes stay last (attempt 4). In scratch copies of the tune deck
at VC = 1.1 V (nominal devices) the first carrier period ran to 1.58 times the settled envelope at
typ and 1.48 at slow_cold, against 2.15 and 2.25 with one shared driver.

With it:

- XSP, the PMOS of the second sharpening inverter, is 54u, so that CLKS rises with the early tail
  lines (attempt 5). XSBN, the NMOS of the first, stays at 32u (attempt 7).
- vk_core's layout has a metal3 plate on each CKN line over a metal2 plate of VSS, so that CKIN and
  CKQN carry the same load as CKIP and CKQP (attempt 6).
- The SN hold of each stage is 4u (attempt 7).
- XMN2 of each latch is drawn as two cells of two fingers, as XMN1 is, so that TP and TN carry the
  same junction (attempt 7).

These hold phase_mismatch's 20 samples at every corner but not yet phase_mismatch_wide (above).
Figures of the whole circuit under mismatch are in doc/mismatch.md and the datasheet, with the
runs that made them.
