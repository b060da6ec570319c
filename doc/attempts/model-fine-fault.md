# Model bench: the fine device drawn as wide as the coarse one

Runs: the model bench at typ in a copy of the project with tests/faults/fine_device_wide.patch
applied and the layout rebuilt, vk_core extracted.

| bench as tried | result |
|---|---|
| fine ratio taken as the model's gain from VCF over its gain from VC at the VC for 4.0 GHz | the bench stopped with an error and printed no figure: with VCF = 0.6 V the faulted ring runs 4.6 to 6.8 GHz over the whole VC range, so there is no VC for 4.0 GHz |
| fine ratio = f_fine / f_coarse, and the pulse runs at the end of the VC range nearer 4.0 GHz when the model cannot reach it, with a note | fine_ratio 0.866 against 0.25, freq_err_pct 0.84, every figure printed |

## Cause
The fault moves the carrier out of reach at mid-scale VCF, so a figure defined at the 4.0 GHz
operating point could not be formed, and a bench that stops is no catch.

## Fix
fine_ratio is the ratio of the two fitted gains, which both devices share through one square law,
so it needs no operating point. When the model cannot reach 4.0 GHz the pulse runs go on at the
nearer end of VC and print a note; f_pulses_ghz shows the frequency they ran at. Without the fault
the ratio reads 0.049 to 0.056 at the five corners.
