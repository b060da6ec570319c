# Simulator settings and the length of a whole signoff run

With the model bench added, `bash .ci/run` took 40 minutes on 8 cores, against the 30 minutes that
the specification aims at. We looked for a simulator setting that would shorten every bench without
moving its figures. Runs: the tune deck at fast_hot (VC = 0.1 and 1.1 V), where the top of the
tuning range is fastest and so most sensitive to the time step, each setting alone, and the powerup
deck at slow_cold for the last one.

| setting | run time | f_hi_ghz at fast_hot |
|---|---|---|
| method=gear, reltol=1e-4 (as used) | 1.00 | 9.430 |
| the same with the KLU solver | 0.89 | 9.430 |
| reltol=1e-3 | 0.44 | 9.279 (-1.6 %) |
| reltol=3e-4 | 0.67 | 9.351 (-0.8 %) |
| trtol=20 | 0.73 | 9.361 (-0.7 %) |
| method=trap, reltol=1e-4 | 0.75 | 9.458 (+0.3 %) |

Run times are relative to the first row; pairs of runs shared the machine, so they hold to about
10 %.

## Cause
KLU gave the same figure but saved only a tenth, too little to matter. The looser tolerances save
time by taking longer steps through the fast edges of the ring, and the carrier frequency then moves
by 0.7 to 1.6 %, as much as the whole 1 % target for the model's agreement with the transistors. The
trapezoidal method kept the frequency, but the powerup deck at slow_cold stopped at 45 ns with
"timestep too small" on the load inverters' supply, the failure that gear was chosen to avoid.

## Result
We keep method=gear with reltol=1e-4 in every bench. A whole run stays at about 40 minutes on 8
cores, of which the model bench is the largest new part (nine 8 ns tuning pulses and four short
pulse runs at each corner, on the extracted core).
