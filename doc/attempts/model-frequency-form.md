# Model: the form of f(VC, VCF)

Runs: the tune deck at VC = 0.1 to 1.1 V and VCF = 0.1, 0.6 and 1.1 V at typ, slow_cold and
fast_cold, vk_core extracted, then at VC = 0.1, 0.3, ..., 1.1 V at all five corners. Each form was
fitted to the points away from VC = 0.6 V and compared with the transistors there.

| form, fit points | typ | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| 1/f = 1/f_max + 1/g with g = f_floor + f_coarse h(VC) + f_fine h(VCF); VC = 0.1, 0.25, 0.35, 0.45, 0.75, 0.85, 1.1 V, VCF at both ends | +2.0 % | | +11.0 % | | -0.2 % |
| the same form; VC every 0.2 V, VCF at both ends | +0.8 % | +0.5 % | +6.3 % | | |
| the same with h = (s ln(1 + e^x))^a, a fitted | +2.0 % | +1.8 % | +4.9 % | | |
| f = (f_max^-k + g^-k)^(-1/k), knee k fitted; VC every 0.2 V, VCF at both ends | +0.3 % | +0.1 % | +1.5 % | -0.2 % | +0.2 % |

The figures are the model's error at VC = VCF = 0.6 V. Empty cells were not run.

## Cause
The tuning curve has a square-law rise out of the floor current and a sharp top, where the starve
devices stop limiting and the inverters' own drive sets the frequency. A plain sum of delays (the
second form) rounds that top too much. At slow_cold the carrier for VC = 0.6 V lies on the steep
part just below the knee, so the rounded top pulled the fit 6 to 11 % high there.

## Fix
The model takes the lower of the starved frequency and the top frequency with a fitted knee
sharpness k (about 2 at typ). Seven parameters are fitted to eight points: six values of VC at
mid-scale VCF and both ends of VCF at VC = 0.5 V.
