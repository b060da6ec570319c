# vk_startup: skew out of its window at the corners with a low VDT

## What was tried

Both skew inverters had the same foot device, the fixed one with its gate at VDD and the other
starved by VDT in the range 0.6 to 0.9 V.

## What failed

Schematic runs of a scratch bench of vk_startup alone (not kept in the project) gave the rising-edge skew of CLK- after
CLK+ below. No single VDT kept every corner between 20 and 40 ps.

| VDT | typ | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| 0.6 V, 1.5 um feet | 478 ps | 626 ps | 1413 ps | 219 ps | 356 ps |
| 0.8 V, 4 um feet | 35 ps | 37 ps | 54 ps | 23 ps | 30 ps |

## Cause

Near threshold the starved foot current follows VDT minus Vth, which moves far more over process
and temperature than the drive of the fixed half. The slow_cold corner, with the highest Vth, runs
away first.

## Fix

The VDT foot is made narrower than the fixed foot (10 um against 32 um) and VDT is raised to
1.03 V, so the starved foot works close to triode like the fixed one and the two delays track.
The final schematic gives 24.0 to 35.2 ps over the five corners at VDT = 1.03 V (the
same scratch bench).
