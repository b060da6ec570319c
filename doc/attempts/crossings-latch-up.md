# Crossing ss, 1.32 V, -20 C: common-mode latch-up at VC = 1.1 V

Runs: the tune deck at VC = 1.1 V and VCF = 0.6 V, schematic core with no wire loads, at the
crossing (ss, 1.32 V, -20 C, passives wcs) and at slow_cold (ss, 1.08 V, -20 C, passives wcs), one
change at a time in scratch copies of the netlist. The figure is f_hi_ghz; "none" means the ring
stops within the first ns with all four nodes high and the tune bench reads no carrier.

| change | crossing | slow_cold |
|---|---|---|
| none | none | 4.60 |
| latch NMOS 16u to 18u | none | 4.48 |
| latch NMOS 16u to 20u | 7.08 | 4.38 |
| VB mirror 128u to 120u (15/16 of the diode) | none | 4.58 |
| VB mirror 128u to 112u (7/8) | none (under 1 GHz, dies out) | 4.55 |
| VB mirror 128u to 96u (3/4) | 7.26 | 4.47 |
| 160 ohm of rppd under the coarse device | 4.83 | 3.25 |

## Cause
At the high supply and the slow, cold process the bias network at VC = 1.1 V pulls VBI low and VB
high enough to take both starve devices out of saturation. The stages then run as plain inverters,
and the crossed two-stage loop is regenerative for the common mode, which the 16u latch no longer
damps. Every change that holds the crossing does so by starving the ring harder or by loading it
with a stronger latch, and both cost the top of the tuning range at the slow corners.

## Result
The smallest change that holds, the VB mirror at 3/4, costs 0.13 GHz at slow_cold, where tuning_high
already misses 4.5 GHz with the drawn core (4.11 GHz). We keep the design as it is: the operating
point at the crossing, VC for 4.0 GHz, lies far below 1.1 V and works, and trading a row of the
specification for the project's own crossing row would be the wrong way round. The two crossing rows
stay in signoff/pending with the figures above.

## Seventh attempt: a top current that does not follow the supply
The cause above is that the bias current at VC = 1.1 V follows the supply (7.8 mA at slow_cold,
13.1 mA at the crossing, schematic), not that it is too large: with ideal sources stepping up with
CLKS, the crossing keeps its carrier wherever VBI is 0.24 V above its slow_cold value at the same VB.
A tune device in saturation behind its own low-density mirror halves the supply dependence and
keeps a carrier at both points in steady state, but its start transient either leaves VB late (no
valid frequency at slow_cold) or, with a fast start, latches the crossing again. Figures and the
arrangements tried are in the control network's lean-bias note. The landed network stays as it is.

The drawn core as merged (redrawn layout, extracted, tune bench) reads 0.91, 0.92, 1.65, 3.77, 4.49
and 4.65 GHz at slow_cold for VC = 0.1 to 1.1 V, and at the crossing it still has no carrier at
VC = 1.1 V.
