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

## The redrawn core and configurations side by side
A scratch copy of the extracted ring bench with each device's fingers merged into one ran in 7.4 s
of CPU against 19.5 s as extracted, so the number of extracted fingers, not the simulator settings,
sets the run time of every bench on the drawn core. The redraw cut vk_core from 540 extracted
devices to 234 (fewer, wider fingers on the ring and longer fingers on the starve devices and the
control network), which took one ring run from 17.5 s to 13.6 s at slow_cold
(doc/attempts/vk_core-layout-capacitance.md). `make signoff` now starts the three configurations at
once, so that the core's and the crossings' runs use the cores that the macro's planted faults leave
idle.

The tune bench grew from two to six 8 ns pulses. The drawn core's own configuration reads one pulse
at VC = 1.1 V instead (benches/ring.sp), which is all that its row needs.

The CI run of commit f018d3e on a clean clone took 28.3 minutes and 184 CPU minutes on 8 cores
(runs/signoff.log), against 36.8 minutes and 250 CPU minutes before. No bench was shortened and no
simulator setting was changed, so no figure moved by a setting. A larger step limit (20 ps instead of
5 ps) in the typ deck saved 3% and was not kept.

## The tune path's benches
The CI run of commit 9ad993f on a clean clone took 45.2 minutes wall and 329 CPU minutes on 8
cores, against 28.3 and 184 at commit f018d3e. The new work adds a supply-pushing bench with its own
VC search at five corners, two 8 ns slope pulses in each typ run, and 40 mismatch samples of one
8 ns pulse at the top of the range (fast_cold and ss, 1.32 V, -20 C). The slope was moved from the
tune bench into typ, which already searches VC, because a search in tune would have run again in
the crossings configuration and under both planted faults that aim at tune. No bench was shortened
to win back the time, because every cut tried earlier moved the figures.

## Mismatch at every corner
The phase_mismatch row now runs its 20 samples at all five corners, four times the mismatch runs of
before. A sample at a fast corner took about 6.5 minutes of CPU and one at a slow corner about
3.5 (scratch `signoff sim` runs of the mc bench with eight runs sharing the machine), and each
sample spends about two thirds of that in its own VC search. The search no longer runs the ends of
the range, 0.1 and 1.1 V, before its eight bisection steps. Those steps try the same VC values as
before, and an end of the final bracket that no step tried shows that 4.0 GHz lies outside the range,
so every figure is unchanged and the step at 1.1 V, the slowest to simulate at the fast corners, is
saved in every bench that searches.

A shorter search in the mc bench alone, five bisection steps instead of eight, was tried to win
back more time. At typ its first step at 0.6 V read no frequency (3.67 GHz has no ninth crossing by
4.4 ns), and the final bracket kept that end, so the secant had no reading to work from and the
search would have failed. The 4.4 ns reading needs a final bracket narrow enough that its slow end
lies above 3.8 GHz, which at 15 GHz/V takes seven steps or more. The mc bench keeps the eight
steps of every other bench.

The clean-clone CI run of commit c538663, with the mc bench searching VC on each of its 100 samples,
took longer than the 120 minutes that CI allows: after 112 minutes the macro's configuration was
still running mctop and push, with the planted faults still to come. The mc bench now takes each
corner's VC for 4.0 GHz with nominal devices from a table, as the typ bench's search finds it, and
trims no sample, which is how the specification takes its errors. That leaves the 25 ns pulse run
alone, less than half of a sample's run before. Two samples at fast_hot and two at slow_cold read
3.89, 8.36, 2.57 and 4.29 deg against 4.05, 9.16, 2.56 and 4.29 deg with the search (`signoff sim`,
scratch). The table must be set again whenever the design moves the carrier.
