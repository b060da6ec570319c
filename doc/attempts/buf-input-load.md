# Buffer: less load on the ring nodes

At the slow corners with VC = 1.1 V the ring runs at the speed of its own node capacitance, and the
buffer input is part of that capacitance. We took the enable devices out of the input stage and
narrowed it from 5u/2.5u to 3.5u/2u. The ring holds its nodes at VDD between pulses, so the input
PMOS is then off by itself and the input NMOS pulls MID low, the same way as the clamp. The output
stage keeps its PMOS enable and loses the NMOS one, because MID at VSS already turns XN2 off. Neither
stage is degenerated on the input side any more, which buys back most of the gain lost to the
narrower devices. The feedback resistor, the output inverter and both clamps are unchanged.

All figures are from the schematic. Where the ring's frequency is given "with 24 fF", a scratch copy
of the deck added 24 fF from each ring node to VSS, as a stand-in for the drawn core's wiring.

## Input capacitance

From the device models, one buffer with its bench load (8u/16u inverter and 30 fF), enabled. The
small-signal figure is an AC run at 4 GHz with the input biased at VDD/2 - 30 mV. The large-signal
figure is the quadrature part of the input current's fundamental with a 0.5 V peak, 4 GHz sine at
the input, which is close to the ring's swing at every corner.

| corner | small signal, before | after | large signal, before | after |
|---|---|---|---|---|
| typ | 13.0 fF | 9.4 fF | 12.5 fF | 9.3 fF |
| slow_hot | 10.1 fF | 7.5 fF | 10.6 fF | 7.9 fF |
| slow_cold | 9.5 fF | 7.0 fF | 10.5 fF | 7.8 fF |
| fast_hot | 16.0 fF | 11.4 fF | 13.8 fF | 10.2 fF |
| fast_cold | 16.2 fF | 11.5 fF | 14.0 fF | 10.3 fF |

## Top of the tuning range

tune bench, f_hi_ghz (VC = 1.1 V):

| corner | schematic, before | after | with 24 fF, before | after |
|---|---|---|---|---|
| slow_cold | 4.603 GHz | 4.654 GHz | 4.178 GHz | 4.222 GHz |
| slow_hot | 4.587 GHz | 4.634 GHz | 4.165 GHz | 4.205 GHz |

The gain is about 16 MHz per fF at slow_cold. With 24 fF the row still misses 4.5 GHz, and the buffer
input alone cannot close it. Taking the input devices down to a tenth gave 4.335 GHz with 24 fF.

## Rows the buffer touches

typ bench, schematic, before and after:

| corner | amp_min_mv | settle_ns | off_ns | phase_err_deg | prev_dep_deg | energy_pj |
|---|---|---|---|---|---|---|
| typ | 1065 / 1049 | 0.30 / 0.45 | 0.28 / 0.26 | 1.47 / 1.26 | 3.37 / 3.01 | 35.2 / 34.3 |
| slow_hot | 481 / 435 | 0.57 / 0.55 | 0.38 / 0.32 | 0.23 / 0.32 | 1.05 / 0.59 | 26.6 / 25.9 |
| slow_cold | 453 / 408 | 0.61 / 0.60 | 0.38 / 0.32 | 0.22 / 0.20 | 1.24 / 0.72 | 26.6 / 25.8 |
| fast_hot | 1245 / 1241 | 0.40 / 0.42 | 0.23 / 0.21 | 1.53 / 1.20 | 3.16 / 2.97 | 50.4 / 49.3 |
| fast_cold | 1277 / 1273 | 0.36 / 0.36 | 0.22 / 0.21 | 1.85 / 1.68 | 3.50 / 4.30 | 49.9 / 48.7 |

With 24 fF at slow_cold the amplitude is 409 mV against 453 mV before, and the phase error 0.11 deg
against 0.07 deg. The buffers' own energy, from the VDDO strap current in a scratch copy of the typ
deck at typ, fell from 6.48 to 6.32 pJ a period. The powerup bench at fast_hot gives idle_ua = 4.22 uA
before and after.

stab bench, pm_deg, before and after: typ 68.6 / 68.3, slow_hot 77.5 / 90.3, slow_cold 104.0 / 103.4,
fast_hot 74.9 / 73.3, fast_cold 71.9 / 70.9.

The trip point of the input stage, where it delivers no current into the output stage's operating
point, lies between VDD/2 - 2 mV and VDD/2 + 7 mV over the corners (scratch DC sweep), against
VDD/2 - 0.5 mV to VDD/2 + 13 mV before.

## What failed first

We first aimed at the amplitude target alone. An input stage of 2u/1.15u with only its NMOS
switched, MID clamped to VDD while off, an output inverter of 10u/5u with no enable devices and a
14 kohm feedback resistor gave 337 mV at slow_cold (typ bench) for 4.4 fF of large-signal input
capacitance. It failed three ways:

- phase_err_deg was 8.3 at slow_cold, against 0.22 before, while the ring nodes themselves showed
  0.46 deg when the same measurement was run on them;
- off_ns was 0.52 and settle_ns 0.82;
- with MID held near VDD and OUT at VSS while off, 60 uA flowed through the feedback resistor in each
  buffer between pulses (operating point of one disabled buffer at slow_cold).

The old topology with the input devices halved failed the same way: 232 mV and 7.4 deg at
slow_cold. So did the kept topology at 3u/1.7u: 342 mV, but 3.1 deg at slow_cold and 3.6 deg with
24 fF, for 6.9 fF of input capacitance.

## Cause

The buffer's delay is still moving while the ring's waveform settles. Delays from each zero crossing
of the ring's differential voltage to the next one of vI (scratch tune deck with one 8 ns pulse at
the VC found for 4.0 GHz, slow_cold) settled to 0.1 ps by 0.76 ns after the edge with the old
buffer, and were still 0.7 to 3 ps short at 1.0 ns with the smaller ones. The frequency window opens at
t0 + 1.0 ns and holds only about three periods, so 1 ps on its first crossing moves the measured
frequency by about 0.13%. The phase is taken at t0 + 1.5 ns with that frequency, so the error
becomes about 3 degrees. Which crossing falls first in the window depends on the symbol, and the
error then shows as a phase error between symbols.

Amplitude is therefore not what limits the input stage at the slow corners. Its drive into MID sets
how quickly the buffer's delay settles after the ring starts, and at 3.5u/2u without degeneration it
is back to the old figure.

## Open

- prev_dep_deg at fast_cold rose from 3.50 to 4.30 deg against the specification's 5 deg. Putting
  the removed enable gates back on CLKS and CLKSB as dummy loads gave 3.85 deg, so about half comes
  from the faster start-up clock edges and the rest from the lighter ring nodes. With 24 fF it is
  3.94 deg against 3.72 deg before.
- settle_ns at typ rose from 0.30 to 0.45 ns.
- A narrower input stage needs the buffer's delay settled earlier, for example by a faster DC
  restore of MID at turn-on. That has not been tried.

## Result

The buffer change was not adopted. The redrawn core reached 4.65 GHz at slow_cold with the buffer
as it was (doc/attempts/vk_core-layout-capacitance.md), so the 50 MHz it adds is not needed, and the
drawn core already sits at 4.40 deg of preceding-symbol dependence at fast_cold (typ bench, extracted
core, old buffer), where the smaller input stage adds about 0.8 deg against the specification's 5 deg.
