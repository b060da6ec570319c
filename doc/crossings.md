# Corner crossings

The five corners pair slow process with low supply and fast process with high supply. `make
crossings` runs the tune and powerup benches at the four crossings that they leave out, through
signoff/crossings.toml, and records the run in runs/crossings.log. The core is simulated from its
schematic there, with no wire loads, and the buffers and the start-up network too.

| corner | f_lo_ghz | f_hi_ghz | first_settle_ns | idle_ua | idle_phase_dev_deg |
|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, passives wcs | 1.04 | no carrier | 0.28 | 0.13 | -0.9 |
| ff, 1.08 V, 85 C, passives bcs | 2.32 | 7.09 | 0.47 | 3.51 | -1.6 |
| tt, 1.2 V, 27 C, passives wcs | 1.47 | 7.17 | 0.30 | 0.22 | -1.4 |
| tt, 1.2 V, 27 C, passives bcs | 1.84 | 7.20 | 0.30 | 0.22 | -1.5 |

Limits: f_lo_ghz at most 3.5 GHz, f_hi_ghz at least 4.5 GHz, first_settle_ns at most 1.0 ns.

## The miss at ss, 1.32 V, -20 C
At VC = 1.1 V all four ring nodes settle near 1.05 V and the carrier stops within the first ns,
while the core draws 25 mA. At VC = 0.9 V the same corner runs at 7.0 GHz and at 0.8 V at 6.4 GHz
(scratch copies of the tune bench, schematic). This is the common-mode latch-up of the slow-corner
work (doc/attempts/vk_core-slow-corners.md): with the high supply the bias network drives the starve
devices out of saturation, and the 16u latch no longer damps the common mode. The VC that gives 4.0
GHz there lies far below 1.1 V, so the macro works at its operating point, but the tuning range does
not hold over its whole span. A stronger latch, a smaller VB mirror and a resistor under the coarse
device were tried (doc/attempts/crossings-latch-up.md). Each one that holds the crossing lowers the
slow corners' top frequency, which already misses tuning_high with the drawn core, so the design
stays as it is and the two tuning rows of this configuration stay on the list of open items.
