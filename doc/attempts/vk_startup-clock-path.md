# vk_startup: clock path too slow with the muxes on the tail lines

## What was tried

The first cut followed the block diagram literally. The two sharpening inverters made CLKSB and
CLKS, the skew pair was driven from CLKS, one inverter per skew half drove CLK+ or CLK-, and the
transmission gates sat between those drivers and the tail lines. A second version drove the skew
pair from its own two-inverter chain off the pin to keep it away from the 70 fF on CLKS.

## What failed

Schematic runs of a scratch bench of vk_startup alone at typ (not kept in the project) gave:

| version | pin to first tail | tail rise (10 to 90%) | CLK+ fall after CLK falls |
|---|---|---|---|
| skew pair after CLKS | about 200 ps to CLK+ alone | not reached | not reached |
| own timing chain, drivers 12u/3u | 123 ps | 84 to 100 ps | 336 ps |
| skew pair from the pin, one driver | 90 ps | 80 to 108 ps | 119 ps |

## Cause

- Every stage that drives a fixed load of 45 to 70 fF costs 30 to 40 ps in this process at 1.2 V,
  so any path that waits for CLKS lands far beyond the budget.
- One driver per clock phase carries two tail gates through the gates of two TGs, plus the drain
  caps of four TGs. That node settles slowly and the TG resistance adds to it.
- Single-finger devices carried drain junction areas about twice those of a folded layout.

## Fix

- The skew pair is driven straight from the pin node, in parallel with the sharpening inverters.
- The muxes pass the inverted clocks (the skew pair outputs) and one inverter per tail line restores
  the polarity and drives the tail gate.
- Wide devices are split into fingers of 2.5 to 4 um. In the same bench, CLKS at typ moved from
  70 ps to 47 ps.

The final schematic reaches the first tail line 75 ps after the pin at typ, with 30 to 37 ps rise
times and a 92 ps fall (same scratch bench, schematic).
