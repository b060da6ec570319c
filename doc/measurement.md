# Measurement

Every figure of a bench run is computed from the waves that ngspice saves, by
python/velkick/measure.py. The definitions are those of the specification, section 3 ("How the
figures are measured"). This note records how the code reads them, including the choices that the
definitions leave open. numpy is the only dependency.

## Wave files

A bench writes its record with `wrdata` after `linearize`, with `wr_singlescale` and `wr_vecnames`
set. Lines that start with `#` are skipped. The first other line holds the column names, and the
first column must be `time` in seconds. Columns are found by name, never by position.

| column | signal | unit |
|---|---|---|
| clk | CLK at the macro pin | V |
| b0, b1 | data bits at the macro pins | V |
| ip, in, qp, qn | loaded buffer outputs | V |
| idd | current drawn by the macro from its VDD pin, positive when drawn | A |
| vbi, vb | bias nodes | V |
| vci, vcfi | VC and VCF inside the macro, after decoupling | V |
| vdd | supply of the macro (push records) | V |

We never assume a uniform time step. Signals are interpolated linearly wherever a figure needs a
value between samples, and integrals use the trapezoid rule on the samples as saved. Searches run
on a grid at the record's median step.

The file is rejected if it is empty, has no column names, has a row of the wrong length, holds a
value that is not a finite number, or has a time that does not increase. A missing column, or a
record too short for a window that a figure needs, is an error for that figure. None of these ever
turns into a zero or a skipped pulse.

## Pulses and symbols

The clock threshold is half the supply voltage. Each rising crossing of `clk` is a t0 and the next
falling crossing is its t1, both found by linear interpolation. A last pulse whose fall is cut off by
the end of the record is an error unless the bench passes `--open-last`, which drops it.

The symbol of a pulse is read from `b0` and `b1` at the previous pulse's t1, which is the one-period
latency of the symbol register. The first pulse of a record always carries the reset symbol 00. The
first `--lead` pulses are lead-ins. They are left out of every figure, but they still set the symbol
and the preceding symbol of the first measured pulse. A bench whose record starts with a supply ramp
passes `--after` with a time (for example `6n`). Pulses that rise before it are then dropped as if
the record began there, after they have set the symbols that follow them.

| symbol (b0 b1) | ideal step from 00 |
|---|---|
| 00 | 0 deg |
| 10 | 90 deg |
| 11 | 180 deg |
| 01 | 270 deg |

## Figures per pulse

- Carrier frequency comes from the rising zero crossings of vI = ip - in between t0 + 1.0 ns and
  t1 - 0.1 ns. A crossing counts only where the envelope (below) is at least half of that pulse's
  largest envelope between t0 and t1; the envelope needs a frequency for its window, so a provisional
  one from all the crossings in the window is used for it. The frequency is one over the mean of the
  periods between neighbouring counted crossings, so a crossing left out does not lengthen a period.
  Fewer than three counted crossings is an error: a ringing that dies inside the window gives no
  frequency, and a 2 ns pulse below about 3.3 GHz fails, so the tuning benches hold CLK high for 8 ns.
- The envelope e is the square root of vI^2 + vQ^2 averaged over half a carrier period centred on
  each instant, with that pulse's own frequency. The average comes from a running integral, so it is
  exact for any time step.
- The settled value is the time average of e from t0 + 1.4 ns to t1 - 0.1 ns.
- Settling time is the last instant before t1 - 0.1 ns at which e is outside 10% of the settled
  value, less t0. The search starts at t0. If e is still outside at t1 - 0.1 ns the figure is the
  whole window and fails its limit.
- Turn-off time runs from t1 to the last instant at which e is at or above 10% of its peak in that
  pulse. The peak and the search cover t0 up to the next t0, or to the end of the record. If e never
  drops below, the figure is the whole searched interval, which is only a lower bound, and a `note:`
  line says so.
- Phase is the angle of the sum of vI exp(-j 2 pi f (t - t0)) over one carrier period centred on
  t0 + 1.5 ns, taken on 512 points resampled across that period. A cosine A cos(2 pi f (t - t0) + phi)
  reads phi. The phase of vQ = qp - qn is taken the same way, with the frequency of vI.
- Amplitude is half the peak-to-peak value of vI, and separately of vQ, in each whole carrier period
  from t0 + 1.4 ns onwards that ends by t1 - 0.1 ns, averaged over those periods. At 4 GHz the window
  holds two periods.

## Figures per run

Angles are wrapped to +-180 deg. A circular mean is the angle of the sum of unit vectors. The spread
of a set of angles is the smallest arc that holds all of them.

| figure | computation |
|---|---|
| symbols_ok | measured pulses whose phase less the mean 00 phase lies within 45 deg of their ideal step |
| f_ghz | mean carrier frequency of the measured pulses |
| settle_ns | largest settling time |
| phase_err_deg | largest magnitude, over 10, 11 and 01, of the mean phase less the mean 00 phase less the ideal step |
| prev_dep_deg | largest over the four symbols of the spread of their pulse phases |
| quad_deg | circular mean over the measured pulses of the phase of vQ less the phase of vI; -90 when vQ lags vI |
| quad_err_deg | largest magnitude over the measured pulses of that difference, wrapped, plus 90 deg |
| off_ns | largest turn-off time |
| amp_min_mv | smallest amplitude over vI, vQ and every measured pulse |
| energy_pj | integral of vdd times idd over the clock periods of the measured pulses, per period |
| vbi_settle_ns, vb_settle_ns | largest time after t0 at which the node is last outside 2% of its value at t1 - 0.1 ns |
| f_err_pct | magnitude of f_ghz less 4.0 GHz, in percent of 4.0 GHz |
| pulse_offset_pct | magnitude of f_ghz less the continuous carrier f_cw_ghz, in percent of the latter |
| vc_step_mv | largest change of vci or vcfi between consecutive measured pulses, sampled at t0 |
| vc_kick_mv | largest magnitude over the measured pulses of vci between t0 and t1 less vci at the start of that pulse's edge; vc_kick_signed_mv keeps its sign |
| phase_XX_deg | circular mean phase of symbol XX |
| step_XX_deg | ideal step of XX plus its error, so that 01 reads near 270 and not near -90 |

The preceding-symbol spread is taken over every measured pulse of a symbol. Each symbol must have
been measured after each of the four symbols, or the figure is an error. With two lead-in pulses of
00 and the 17-symbol de Bruijn sequence, every pair occurs and 00 after 00 occurs twice.

Each clock period for the energy starts at a measured t0 and ends at the next t0. The last one ends
at its t0 plus the mean clock period of the record, and the record must reach that far.

The start of an edge is the last rising crossing of `clk` through 10% of the supply before t0. VC
at rest is read there, because the edge moves charge into VC before t0.

The continuous carrier comes from the second record of typ, one 8 ns pulse at the VC that the
search found, with VC fed through 100 ohm so that the edge does not kick it. Its frequency is read
as above but from t0 + 2.0 ns, where the bias has settled.

## Power-up figures

- first_settle_ns is the settling time of the first pulse of the record, or the first after the
  `--after` time.
- The idle interval is the longest stretch between a t1 and the next t0. It must be at least 10 ns.
- The idle window is 10 ns long and ends 0.2 ns before the last rising crossing of `clk` through 10%
  of the supply before the next t0, so that no charge that the edge moves is in it. It must fit
  inside the interval.
- idle_ua is the mean idd over that window. A negative mean is an error.
- idle_out_mv is the largest of |vI| and |vQ| over the same window.
- idle_phase_dev_deg is the phase of the pulse after the interval, less the circular mean phase of
  the earlier pulses of the same symbol, wrapped. The first pulse and any lead-ins are left out of
  that mean, and at least one such pulse must exist. This is the only power-up figure that needs
  `b0` and `b1`.


## Tuning, supply and mismatch figures

- kvco_ghz_per_v comes from two 8 ns pulses 5 mV either side of the VC for 4.0 GHz, which the typ
  bench runs after its search. It is the
  difference of their carrier frequencies over the difference of their mean vci over the same
  frequency windows. VC must rise by at least 0.1 mV from the first record to the second.
- push_pct is the magnitude of the change of the carrier of one 8 ns pulse when the supply steps
  100 mV towards 1.2 V (1.2 V steps up), in percent of the carrier at the corner's own supply, and
  push_signed_pct keeps its sign. Each record holds its supply in a `vdd` column, which must be
  constant within 1 mV. The clock of the stepped record is read against its own supply, and the
  first must match the corner's.
- dead is 1 when the one 8 ns pulse of mctop holds no sustained carrier by the rules of the carrier
  frequency, and 0 otherwise, with f_ghz. A record that cannot be read is an error and never a 0.


## Command line

Run from the project root with `PYTHONPATH=python`:

```
python3 -m velkick.measure typ FILE FILE_CONTINUOUS [--kvco FILE_BELOW FILE_ABOVE] [--vdd V] [--lead N]
python3 -m velkick.measure mc FILE [--vdd V] [--lead N]
python3 -m velkick.measure tune FILE_LO ... FILE_HI [--vdd V]
python3 -m velkick.measure powerup FILE [--vdd V] [--lead N] [--after T]
python3 -m velkick.measure push FILE FILE_STEPPED [--vdd V]
python3 -m velkick.measure mctop FILE [--vdd V]
```

Every bench also accepts `--open-last` and `--after`. The supply voltage comes from `--vdd`, or
else from `SIGNOFF_VDD`, and is an error if neither is
set. Each figure is printed on stdout as `name = value`, and `note:` lines are the only other output
there. A figure that cannot be computed is named on stderr with its cause, and the exit status is
then non-zero. Figures that could be computed are still printed, for diagnosis.

| bench | figures |
|---|---|
| typ | symbols_ok, f_ghz, f_err_pct, settle_ns, phase_err_deg, prev_dep_deg, quad_deg, quad_err_deg, off_ns, amp_min_mv, energy_pj, pulse_offset_pct, f_cw_ghz, vbi_settle_ns, vb_settle_ns, vc_step_mv, vc_kick_mv, vc_kick_signed_mv, kvco_ghz_per_v with `--kvco`, phase and step of each symbol |
| mc | phase_err_deg, phase and step of each symbol, symbols_ok, f_ghz |
| tune | f_lo_ghz and f_hi_ghz, each from the one pulse in its file, and quad_err_deg, the larger of the two pulses' quadrature errors |
| powerup | first_settle_ns, idle_ua, idle_out_mv, idle_phase_dev_deg |
| push | push_pct, push_signed_pct, f_ghz, f_step_ghz |
| mctop | dead, and f_ghz when there is a carrier |

## Tests

tests/test_measure.py runs on synthetic waveforms with known answers. The small committed cases in
tests/cases/ are written by tests/cases/make_cases.py, and a test checks that they match it. Longer
records for the typ, mc and powerup command lines are generated into a temporary folder by the same
code. The cases include a 2.8 GHz carrier that must fail in a 2 ns pulse and read 2.800 GHz in an
8 ns pulse, a 300 mV peak sinusoid that must read 300 mV, and a 4 GHz burst stopped abruptly
0.20 ns after t1 that must read a turn-off time of 0.261 ns. The last value is the 0.20 ns of
carrier plus 61 ps, the time that the half-period window needs to fall under 10%.
