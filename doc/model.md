# Real-number model

model/velkick_model.sv models the macro at its pins for system and logic simulation. Each rising
clock edge starts a carrier whose frequency is set by VC and VCF at that edge and whose phase is
set by the symbol captured at the previous falling edge and by the symbol sent before it. The
envelope rises after a delay and decays after the falling edge. vQ follows vI by the fitted
quadrature angle.

## Equations

| quantity | equation |
|---|---|
| square law with a soft threshold | h(V) = (s ln(1 + exp((V - v_th) / s)))^2 |
| starved frequency | g = f_floor + f_coarse h(VC) + f_fine h(VCF) |
| carrier frequency | f = (f_max^-k + g^-k)^(-1/k) |
| envelope while CLK is high | e = 1 - exp(-(t - t0 - delay) / rise) after the delay, else 0 |
| envelope after CLK falls | e = e(t1) exp(-(t - t1 - off_delay) / fall) after the off delay |
| outputs | vI = A_I e cos(2 pi f (t - t0) + phi[s][p]), vQ = A_Q e cos(2 pi f (t - t0) + phi[s][p] + quad) |

s is the symbol sent ({b0, b1} as 0 to 3) and p the one sent on the pulse before. The coarse and
fine devices share h because both are sg13_lv NMOS of 0.26 um length, so f_fine / f_coarse is close
to their width ratio of 1/15. The knee k sets how sharply the starved frequency gives way to the
inverters' own top frequency (doc/attempts/model-frequency-form.md).

## Parameters

Every parameter comes from the model bench (python/velkick/model_bench.py) at the corner, which
writes model.params in its run folder. Nothing is typed in. model/velkick_typ.params is the file
from the typical corner, copied by `make model` for the sequencer's logic bench. The same bench also
runs the model with that committed file at VC = VCF = 0.6 V and holds it to the transistors within
3% at typ (the project's row model_shipped), so `make model` must be run again after any change
that moves the carrier.

| parameter | from |
|---|---|
| f_max, f_floor, f_coarse, f_fine, v_th, s, k | least relative error over eight 8 ns tuning pulses: VC = 0.1, 0.3, 0.5, 0.7, 0.9 and 1.1 V at VCF = 0.6 V, and VCF = 0.1 and 1.1 V at VC = 0.5 V |
| delay, rise | the 10 % and 90 % times of the mean envelope of the pulse runs, as a share of each pulse's settled value |
| off_delay, fall | the 90 % and 10 % times of the same envelope after CLK falls |
| A_I, A_Q, quad | the mean amplitudes of vI and vQ and their mean phase difference over the pulse runs |
| phi[s][p] | the phase of each symbol after each preceding symbol in the pulse runs |

The pulse runs send the 16-symbol de Bruijn cycle after a 00, so every ordered pair of symbols is
sent once, at the VC where the fitted model gives 4.0 GHz. The cycle is cut into four runs of four
pulses, each behind two lead-ins: the reset symbol 00 and the symbol that precedes its part.

## Figures

The bench runs the transistors at VC = VCF = 0.6 V with one 8 ns pulse, which is never a fit point
(the fit refuses one within 1 mV of it), and the model with the same pulse. freq_err_pct compares
the two carrier frequencies, both measured by python/velkick/measure.py. evm_pct comes from 1000
PRBS-7 QPSK symbols of the sequencer in rtl/velkick_seq.sv on the model, each pulse's complex
amplitude at t0 + 1.5 ns, after one common gain and phase are fitted out. fine_ratio is
f_fine / f_coarse, which the project's own row fine_tune_ratio holds at 0.25 or less so that VCF
stays a fine trim.

The bench runs its eight tuning points four at a time, one ngspice thread each and each in its own
folder, and then the four pulse runs beside the 0.6 V check point. Benches share no results, so
the tuning points at VC = 0.1 and 1.1 V repeat two runs of the tune bench.

The preceding-symbol dependence, the quadrature angle and the envelope enter the EVM. Phase noise,
supply noise and VC ripple are not modelled.
