# Corner crossings

The five corners pair slow process with low supply and fast process with high supply. `make
crossings` runs the tune and powerup benches at the four crossings that they leave out, through
signoff/crossings.toml, and records the run in runs/crossings.log. The core is simulated from its
drawn layout, extracted, as in the macro's own configuration, with the buffers and the start-up
network as schematic. The tune bench sweeps VC from 0.1 to 1.1 V in steps of 0.2 V with VCF = 0.6 V.

Figures from the CI run of commit f147def on a clean clone (runs/signoff.log), extracted core, in GHz
for the sweep:

| corner | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | first_settle_ns | idle_phase_dev_deg |
|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, passives wcs | 1.29 | 1.30 | 1.58 | 3.67 | 6.28 | 7.28 | 0.29 | -0.6 |
| ff, 1.08 V, 85 C, passives bcs | 2.49 | 2.65 | 4.03 | 6.08 | 7.00 | 7.29 | 0.41 | -1.3 |
| tt, 1.2 V, 27 C, passives wcs | 1.63 | 1.66 | 2.43 | 4.92 | 6.66 | 7.20 | 0.33 | -1.0 |
| tt, 1.2 V, 27 C, passives bcs | 2.04 | 2.06 | 2.76 | 5.07 | 6.72 | 7.24 | 0.31 | -1.2 |

Limits: f at 0.1 V at most 3.5 GHz, f at 1.1 V at least 4.5 GHz, no point without a carrier, a
rise of at least 1 MHz between neighbouring points, and first_settle_ns at most 1.0 ns. Every
crossing meets them. The same configuration runs 20 mismatch samples of one 8 ns pulse at
VC = 1.1 V at ss, 1.32 V, -20 C, and every one holds its carrier. With one driver and one TG a
tail line (up to commit 1e4cbff), 9 of them held none. Why the shared driver chains of
doc/attempts/vk_startup-phase-mismatch.md keep those samples running was not studied.

## The latch-up at ss, 1.32 V, -20 C
Until commit 9ad993f the ring latched up in common mode at VC = 1.1 V at this crossing: the I pair
rested near 1.04 V and the Q pair near 0.14 V. The top bias current was about 70% above that of
slow_cold at the same VC, because the coarse tune device worked in triode and took in the extra
supply headroom. The coarse device is now drawn at L = 0.13 um, where its threshold is highest, so
that it nearly saturates there. The settled drive at the top (VDD - VBI, VB) moved from 1.04 and
0.80 V to about 0.96 and 0.76 V, inside the part of the bistable band where the ring oscillates.
The margin is small: 23 um of coarse device latched as drawn, and 21 um is drawn. The attempts
are in doc/attempts/crossings-latch-up.md, doc/attempts/crossings-latch-up-drawn.md,
doc/attempts/vk_fcn-lean-bias.md and doc/attempts/vk_fcn-tune-path.md.
