# Corner crossings

The five corners pair slow process with low supply and fast process with high supply. `make
crossings` runs the tune and powerup benches at the four crossings that they leave out, through
signoff/crossings.toml, and records the run in runs/crossings.log. The core is simulated from its
drawn layout, extracted, as in the macro's own configuration, with the buffers and the start-up
network as schematic. The tune bench sweeps VC from 0.1 to 1.1 V in steps of 0.2 V with VCF = 0.6 V.

Figures from the CI run of commit f018d3e (runs/signoff.log), extracted core, in GHz for the sweep:

| corner | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | first_settle_ns | idle_phase_dev_deg |
|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, passives wcs | 1.11 | 1.13 | 2.56 | 5.79 | 7.26 | no carrier | no value | no value |
| ff, 1.08 V, 85 C, passives bcs | 2.46 | 3.22 | 5.42 | 6.79 | 7.23 | 7.38 | 0.28 | -1.7 |
| tt, 1.2 V, 27 C, passives wcs | 1.56 | 1.79 | 3.99 | 6.39 | 7.17 | 7.38 | 0.41 | -1.6 |
| tt, 1.2 V, 27 C, passives bcs | 1.93 | 2.14 | 4.19 | 6.45 | 7.20 | 7.41 | 0.41 | -1.8 |

Limits: f at 0.1 V at most 3.5 GHz, f at 1.1 V at least 4.5 GHz, no point without a carrier, a
rise of at least 1 MHz between neighbouring points, and first_settle_ns at most 1.0 ns.

## The miss at ss, 1.32 V, -20 C
At VC = 1.1 V the ring starts, and within 0.1 ns of the edge the common modes of its I and Q pairs
part. It rests with the I pair near 1.04 V and the Q pair near 0.14 V, the stage-antisymmetric
common-mode latch of the slow-corner work. The top bias current there is about 70% above that of
slow_cold at the same VC, because the tune device works in triode and takes in the extra supply
headroom, and the bias is still settling from rest when the latch is decided. The powerup bench's
VC search then finds the carrier too slow at 1.1 V and fails its bracket. The changes tried are in
doc/attempts/crossings-latch-up.md, doc/attempts/crossings-latch-up-drawn.md and
doc/attempts/vk_fcn-lean-bias.md. Each one that holds the crossing takes the slow corners' top to
4.50 GHz or below, against the specification's 4.5 GHz, so the crossing's rows stay in the list of
open items.
