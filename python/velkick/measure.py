import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

NS = 1e-9
TARGET_FREQUENCY = 4.0e9
SYMBOLS = ("00", "10", "11", "01")
IDEAL_STEP = {"00": 0.0, "10": 90.0, "11": 180.0, "01": 270.0}

FREQUENCY_WINDOW = (1.0 * NS, 0.1 * NS)  # after t0, before t1
# The continuous run holds VC through 100 ohm, so only its bias settles. In its records at typ and
# fast_cold the carrier moves by under 0.1% from 1.5 ns after t0 on, apart from a creep of 0.01 to
# 0.03% per ns that lasts the whole pulse and that no later start would leave out.
CONTINUOUS_START = 2.0 * NS  # after t0 of the 8 ns pulse
LIVE_FRACTION = 0.5  # of the pulse's largest envelope, for a crossing to count
SETTLED_WINDOW = (1.4 * NS, 0.1 * NS)
PHASE_CENTRE = 1.5 * NS
PHASE_POINTS = 512
SETTLE_BAND = 0.10
OFF_FRACTION = 0.10
DECODE_LIMIT = 45.0
BIAS_BAND = 0.02
QUADRATURE = -90.0  # vQ lags vI
IDLE_WINDOW = 10 * NS
IDLE_GUARD = 0.2 * NS  # before the clock starts to rise
EDGE_START = 0.10  # of vdd
SPAN_TOLERANCE = 1e-15  # s
SUPPLY_TOLERANCE = 1e-3  # V, spread of a record's supply column
SMALLEST_STEP = 1e-3  # V, between the two supplies of push
SMALLEST_VC_STEP = 0.1e-3  # V, between the two pulses of the slope


class MeasureError(Exception):
    pass


class NoCarrier(MeasureError):
    """The record is sound, but the pulse holds no sustained carrier to read."""


# WAVE FILES

def read_waves(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    names = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if names is None:
            names = [field.lower() for field in fields]
            _check_header(path, number, names)
            continue
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values in a row of {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value") from None

    if names is None:
        raise MeasureError(f"{path}: empty file, no column names")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}: non-finite value in data row {bad[0] + 1}")
    steps = np.diff(data[:, 0])
    bad = np.nonzero(steps <= 0)[0]
    if bad.size:
        raise MeasureError(
            f"{path}: time does not increase at data row {bad[0] + 2} "
            f"({data[bad[0], 0]:.6g} s then {data[bad[0] + 1, 0]:.6g} s)")
    return {name: data[:, index] for index, name in enumerate(names)}


def _check_header(path, number, names):
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}:{number}: first line holds numbers, not column names")
    if names[0] != "time":
        raise MeasureError(f"{path}:{number}: first column is {names[0]}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{number}: repeated column {', '.join(repeated)}")


# CIRCULAR STATISTICS

def wrap(degrees):
    wrapped = (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def circular_mean(degrees):
    angles = np.radians(np.asarray(degrees, dtype=float))
    if angles.size == 0:
        raise MeasureError("no phases to average")
    resultant = np.sum(np.exp(1j * angles))
    if abs(resultant) < 1e-6 * angles.size:
        raise MeasureError("phases cancel, circular mean undefined")
    return float(np.degrees(np.angle(resultant)))


def circular_spread(degrees):
    angles = np.sort(np.asarray(degrees, dtype=float) % 360.0)
    if angles.size == 0:
        raise MeasureError("no phases for a spread")
    gaps = np.diff(np.append(angles, angles[0] + 360.0))
    return float(360.0 - gaps.max())


# PULSES

@dataclass
class Pulse:
    index: int
    t0: float
    t1: float
    symbol: str = None
    previous: str = None  # symbol of the pulse before, None for the first

    def label(self):
        return f"pulse {self.index} (t0 = {self.t0 / NS:.4f} ns)"


def crossings(time, values, level, rising):
    offset = values - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] >= 0) & (offset[1:] < 0))[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def symbol_of(bit0, bit1):
    return f"{int(bit0)}{int(bit1)}"


class Record:
    def __init__(self, waves, vdd, lead=0, open_last=False, after=None, source="record"):
        if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
            raise MeasureError(f"supply voltage {vdd!r} is not a positive number")
        if lead < 0:
            raise MeasureError(f"lead-in count {lead} is negative")
        self.waves = waves
        self.source = source
        self.vdd = float(vdd)
        self.lead = lead
        self.open_last = open_last
        self.after = after
        self.time = self.column("time")
        self.step = float(np.median(np.diff(self.time)))
        self._memo = {}

    def memo(self, key, make):
        if key not in self._memo:
            self._memo[key] = make()
        return self._memo[key]

    def column(self, name):
        if name not in self.waves:
            raise MeasureError(f"{self.source}: column {name} is missing")
        return self.waves[name]

    def require(self, *names):
        for name in names:
            self.column(name)

    # signals
    @property
    def vi(self):
        return self.memo("vi", lambda: self.column("ip") - self.column("in"))

    @property
    def vq(self):
        return self.memo("vq", lambda: self.column("qp") - self.column("qn"))

    def cumulative(self, key, make):
        def integrate():
            values = make()
            areas = 0.5 * (values[1:] + values[:-1]) * np.diff(self.time)
            return np.concatenate(([0.0], np.cumsum(areas)))
        return self.memo(("cumulative", key), integrate)

    def check_span(self, start, stop, what):
        # A window computed back from the record's end can overshoot it by rounding alone.
        if start < self.time[0] - SPAN_TOLERANCE or stop > self.time[-1] + SPAN_TOLERANCE:
            raise MeasureError(
                f"{what} needs {start / NS:.4f} to {stop / NS:.4f} ns, "
                f"record holds {self.time[0] / NS:.4f} to {self.time[-1] / NS:.4f} ns")

    def sample(self, values, times, what):
        times = np.asarray(times, dtype=float)
        self.check_span(times.min(), times.max(), what)
        return np.interp(times, self.time, values)

    def integral(self, name, start, stop, what):
        self.check_span(start, stop, what)
        total = self.cumulative(name, lambda: self.column(name))
        return float(np.interp(stop, self.time, total) - np.interp(start, self.time, total))

    def grid(self, start, stop):
        count = max(2, int(math.ceil((stop - start) / self.step)) + 1)
        return np.linspace(start, stop, count)

    # clock and symbols
    @property
    def rises(self):
        return self.memo("rises",
                         lambda: crossings(self.time, self.column("clk"), self.vdd / 2, True))

    @property
    def pulses(self):
        return self.memo("pulses", self._find_pulses)

    @property
    def measured(self):
        pulses = self.pulses
        if len(pulses) <= self.lead:
            raise MeasureError(
                f"{self.source}: {len(pulses)} pulses, none left after {self.lead} lead-in pulses")
        return pulses[self.lead:]

    def _find_pulses(self):
        clk = self.column("clk")
        falls = crossings(self.time, clk, self.vdd / 2, False)
        rises = self.rises
        if rises.size == 0:
            raise MeasureError(f"{self.source}: clk never rises through {self.vdd / 2:.4g} V")

        pulses = []
        for index, t0 in enumerate(rises):
            later = falls[falls > t0]
            if later.size == 0:
                if index == rises.size - 1 and self.open_last:
                    break
                raise MeasureError(
                    f"{self.source}: clk does not fall after t0 = {t0 / NS:.4f} ns")
            pulses.append(Pulse(index, float(t0), float(later[0])))

        if "b0" in self.waves and "b1" in self.waves:
            threshold = self.vdd / 2
            for pulse, before in zip(pulses, [None] + pulses[:-1]):
                if before is None:
                    pulse.symbol = "00"
                    continue
                bit0 = self.sample(self.column("b0"), before.t1, "symbol bits") > threshold
                bit1 = self.sample(self.column("b1"), before.t1, "symbol bits") > threshold
                pulse.symbol = symbol_of(bit0, bit1)
                pulse.previous = before.symbol

        # Pulses before the start time are dropped only now, so that they still set the
        # symbols that follow them.
        if self.after is not None:
            pulses = [pulse for pulse in pulses if pulse.t0 >= self.after]
            if not pulses:
                raise MeasureError(f"{self.source}: no pulse rises after {self.after / NS:.4f} ns")
        return pulses

    def next_rise(self, pulse):
        later = self.rises[self.rises > pulse.t1]
        return float(later[0]) if later.size else None

    def mean_clock_period(self):
        if self.rises.size < 2:
            raise MeasureError(f"{self.source}: one clock edge, no clock period")
        return float(np.mean(np.diff(self.rises)))


# CARRIER FREQUENCY

def carrier_frequency(record, pulse, after=FREQUENCY_WINDOW[0]):
    return record.memo(("frequency", pulse.index, after),
                       lambda: _carrier_frequency(record, pulse, after))


def _carrier_frequency(record, pulse, after):
    start = pulse.t0 + after
    stop = pulse.t1 - FREQUENCY_WINDOW[1]
    if stop <= start:
        raise MeasureError(f"{pulse.label()}: clock high for {(pulse.t1 - pulse.t0) / NS:.3f} ns, "
                           "too short for the frequency window")
    record.check_span(start, stop, f"frequency window of {pulse.label()}")
    zeros = record.memo("zeros", lambda: crossings(record.time, record.vi, 0.0, True))
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 3:
        raise NoCarrier(
            f"{pulse.label()}: {zeros.size} rising zero crossings of vI between "
            f"{start / NS:.4f} and {stop / NS:.4f} ns, need 3")

    # The envelope that gates the crossings is built with a provisional frequency from all of
    # them, because its window needs one. A ringing that dies out then gives no frequency.
    provisional = (zeros.size - 1) / (zeros[-1] - zeros[0])
    what = f"envelope of {pulse.label()}"
    peak = float(envelope_at(record, record.grid(pulse.t0, pulse.t1), provisional, what).max())
    live = envelope_at(record, zeros, provisional, what) >= LIVE_FRACTION * peak
    if np.count_nonzero(live) < 3:
        raise NoCarrier(
            f"{pulse.label()}: {np.count_nonzero(live)} of {zeros.size} rising zero crossings of vI "
            f"between {start / NS:.4f} and {stop / NS:.4f} ns have the envelope at "
            f"{LIVE_FRACTION:.0%} or more of its peak of {1e3 * peak:.4g} mV, need 3")

    # Periods only between neighbouring live crossings, so that one left out does not
    # lengthen the mean.
    paired = live[:-1] & live[1:]
    if not paired.any():
        raise NoCarrier(f"{pulse.label()}: no two neighbouring live zero crossings of vI "
                           f"between {start / NS:.4f} and {stop / NS:.4f} ns")
    return 1.0 / float(np.mean(np.diff(zeros)[paired]))


# ENVELOPE

def envelope(record, pulse, times):
    return envelope_at(record, times, carrier_frequency(record, pulse),
                       f"envelope of {pulse.label()}")


def envelope_at(record, times, frequency, what):
    half = 0.25 / frequency  # half of the half-period window
    times = np.asarray(times, dtype=float)
    record.check_span(times.min() - half, times.max() + half, what)
    total = record.cumulative("power", lambda: record.vi ** 2 + record.vq ** 2)
    energy = np.interp(times + half, record.time, total) - np.interp(times - half, record.time, total)
    return np.sqrt(np.maximum(energy / (2 * half), 0.0))


def settled_value(record, pulse):
    start = pulse.t0 + SETTLED_WINDOW[0]
    stop = pulse.t1 - SETTLED_WINDOW[1]
    if stop <= start:
        raise MeasureError(f"{pulse.label()}: clock high for {(pulse.t1 - pulse.t0) / NS:.3f} ns, "
                           "too short for the settled window")
    times = record.grid(start, stop)
    values = envelope(record, pulse, times)
    value = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
    if value <= 0:
        raise MeasureError(f"{pulse.label()}: envelope is zero in the settled window")
    return value


def last_crossing(times, values, outside, level):
    # Time where values last leave the region marked outside, interpolated towards level.
    if not outside.any():
        return times[0]
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        return None
    step = values[last + 1] - values[last]
    fraction = 0.0 if step == 0 else float(np.clip((level - values[last]) / step, 0.0, 1.0))
    return times[last] + fraction * (times[last + 1] - times[last])


def settle_into_band(times, values, final, band):
    outside = np.abs(values - final) > band
    level = final
    if outside.any():
        last = np.nonzero(outside)[0][-1]
        level = final + band if values[last] > final else final - band
    crossing = last_crossing(times, values, outside, level)
    return times[-1] if crossing is None else crossing


def settling_time(record, pulse):
    settled = settled_value(record, pulse)
    times = record.grid(pulse.t0, pulse.t1 - SETTLED_WINDOW[1])
    values = envelope(record, pulse, times)
    return settle_into_band(times, values, settled, SETTLE_BAND * settled) - pulse.t0


def turn_off_time(record, pulse):
    # Returns the time and whether the envelope stayed low, since a record can end first.
    frequency = carrier_frequency(record, pulse)
    end = record.next_rise(pulse)
    if end is None:
        end = record.time[-1] - 0.25 / frequency
    if end <= pulse.t1:
        raise MeasureError(f"{pulse.label()}: record ends at the falling clock edge")

    peak = float(envelope(record, pulse, record.grid(pulse.t0, end)).max())
    if peak <= 0:
        raise MeasureError(f"{pulse.label()}: envelope is zero through the pulse")
    level = OFF_FRACTION * peak
    times = record.grid(pulse.t1, end)
    values = envelope(record, pulse, times)
    crossing = last_crossing(times, values, values >= level, level)
    if crossing is None:
        return end - pulse.t1, False
    return crossing - pulse.t1, True


# PHASE AND AMPLITUDE

def phase(record, pulse, signal="vi"):
    return record.memo(("phase", signal, pulse.index), lambda: _phase(record, pulse, signal))


def _phase(record, pulse, signal):
    return float(np.degrees(np.angle(complex_amplitude(record, pulse, signal))))


def complex_amplitude(record, pulse, signal="vi"):
    # The frequency is that of vI for either signal.
    frequency = carrier_frequency(record, pulse)
    period = 1.0 / frequency
    start = pulse.t0 + PHASE_CENTRE - period / 2
    times = start + period * np.arange(PHASE_POINTS) / PHASE_POINTS
    values = record.sample(getattr(record, signal), np.append(times, start + period),
                           f"{signal} phase of {pulse.label()}")
    rotated = np.sum(values[:-1] * np.exp(-2j * np.pi * frequency * (times - pulse.t0)))
    return complex(2 * rotated / PHASE_POINTS)


def error_vector_magnitude(values, symbols):
    """rms error against the ideal constellation, after one common gain and phase, in percent."""
    if len(values) != len(symbols) or not values:
        raise MeasureError(f"{len(values)} complex amplitudes for {len(symbols)} symbols")
    unknown = sorted(set(symbols) - set(IDEAL_STEP))
    if unknown:
        raise MeasureError(f"unknown symbols {', '.join(unknown)}")
    measured = np.asarray(values, dtype=complex)
    ideal = np.exp(1j * np.radians([IDEAL_STEP[symbol] for symbol in symbols]))
    gain = np.sum(measured * np.conj(ideal)) / np.sum(np.abs(ideal) ** 2)
    if abs(gain) == 0:
        raise MeasureError("the complex amplitudes have no common part with the ideal symbols")
    errors = measured / gain - ideal
    return 100 * float(np.sqrt(np.mean(np.abs(errors) ** 2) / np.mean(np.abs(ideal) ** 2)))


def amplitude(record, pulse, values, name):
    frequency = carrier_frequency(record, pulse)
    period = 1.0 / frequency
    start = pulse.t0 + SETTLED_WINDOW[0]
    stop = pulse.t1 - SETTLED_WINDOW[1]
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"{pulse.label()}: no whole carrier period of {name} "
                           "in the settled window")
    record.check_span(start, start + count * period, f"amplitude of {pulse.label()}")

    halves = []
    for number in range(count):
        low = start + number * period
        high = low + period
        inside = (record.time > low) & (record.time < high)
        edges = np.interp([low, high], record.time, values)
        samples = np.concatenate((values[inside], edges))
        halves.append(0.5 * (samples.max() - samples.min()))
    return float(np.mean(halves))


@dataclass
class PhaseSummary:
    means: dict
    errors: dict
    worst: float
    decoded: int


def phase_summary(record, pulses):
    phases = {pulse.index: phase(record, pulse) for pulse in pulses}
    means = {}
    for symbol in SYMBOLS:
        chosen = [phases[pulse.index] for pulse in pulses if pulse.symbol == symbol]
        if not chosen:
            raise MeasureError(f"no measured pulse of symbol {symbol}")
        try:
            means[symbol] = circular_mean(chosen)
        except MeasureError as error:
            raise MeasureError(f"symbol {symbol}: {error}") from None

    errors = {symbol: wrap(means[symbol] - means["00"] - IDEAL_STEP[symbol])
              for symbol in SYMBOLS[1:]}
    worst = max(abs(value) for value in errors.values())
    decoded = sum(
        1 for pulse in pulses
        if abs(wrap(phases[pulse.index] - means["00"] - IDEAL_STEP[pulse.symbol])) <= DECODE_LIMIT)
    return PhaseSummary(means, errors, worst, decoded)


def quadrature_offsets(record, pulses):
    return [wrap(phase(record, pulse, "vq") - phase(record, pulse)) for pulse in pulses]


def quadrature_error(record, pulses):
    return max(abs(wrap(offset - QUADRATURE)) for offset in quadrature_offsets(record, pulses))


def preceding_symbol_spread(record, pulses):
    worst = 0.0
    for symbol in SYMBOLS:
        chosen = [pulse for pulse in pulses if pulse.symbol == symbol and pulse.previous]
        missing = [other for other in SYMBOLS if other not in {pulse.previous for pulse in chosen}]
        if missing:
            raise MeasureError(f"no measured pulse of symbol {symbol} after symbol "
                               f"{', '.join(missing)}")
        worst = max(worst, circular_spread([phase(record, pulse) for pulse in chosen]))
    return worst


# SUPPLY AND BIAS

def energy_per_period(record, pulses, current="idd"):
    period = record.mean_clock_period()
    start = pulses[0].t0
    stop = pulses[-1].t0 + period
    if stop > record.time[-1]:
        raise MeasureError(f"record ends at {record.time[-1] / NS:.4f} ns, "
                           f"before the last period ends at {stop / NS:.4f} ns")
    charge = record.integral(current, start, stop, "energy")
    return record.vdd * charge / len(pulses)


def node_settling(record, pulse, name):
    values = record.column(name)
    stop = pulse.t1 - SETTLED_WINDOW[1]
    times = record.grid(pulse.t0, stop)
    trace = record.sample(values, times, f"{name} of {pulse.label()}")
    final = float(trace[-1])
    return settle_into_band(times, trace, final, BIAS_BAND * abs(final)) - pulse.t0


def largest_step(record, pulses, names):
    if len(pulses) < 2:
        raise MeasureError("one measured pulse, no step between pulses")
    starts = [pulse.t0 for pulse in pulses]
    return max(float(np.max(np.abs(np.diff(record.sample(record.column(name), starts, name)))))
               for name in names)


def edge_start(record, pulse):
    level = EDGE_START * record.vdd
    starts = crossings(record.time, record.column("clk"), level, True)
    starts = starts[starts <= pulse.t0]
    if starts.size == 0:
        raise MeasureError(f"clk does not rise through {level:.4g} V before {pulse.label()}")
    return float(starts[-1])


def vc_kick(record, pulses, name="vci"):
    """Largest signed excursion of VC during a pulse from its value as that pulse's edge starts."""
    values = record.column(name)
    worst = 0.0
    for pulse in pulses:
        rest = float(record.sample(values, edge_start(record, pulse),
                                   f"{name} before {pulse.label()}"))
        record.check_span(pulse.t0, pulse.t1, f"{name} during {pulse.label()}")
        inside = (record.time > pulse.t0) & (record.time < pulse.t1)
        ends = np.interp([pulse.t0, pulse.t1], record.time, values)
        trace = np.concatenate((values[inside], ends))
        largest = trace[np.argmax(np.abs(trace - rest))] - rest
        if abs(largest) > abs(worst):
            worst = float(largest)
    return worst


def idle_window(record):
    pulses = record.pulses
    if len(pulses) < 2:
        raise MeasureError(f"{record.source}: {len(pulses)} pulse, no interval between pulses")
    lengths = [after.t0 - before.t1 for before, after in zip(pulses[:-1], pulses[1:])]
    index = int(np.argmax(lengths))
    before, after = pulses[index], pulses[index + 1]

    # The window ends ahead of the 10% point of the next edge, because the edge already moves
    # charge through VDD before t0.
    level = EDGE_START * record.vdd
    starts = crossings(record.time, record.column("clk"), level, True)
    starts = starts[(starts > before.t1) & (starts <= after.t0)]
    if starts.size == 0:
        raise MeasureError(f"clk does not rise through {level:.4g} V before {after.label()}")
    stop = float(starts[-1]) - IDLE_GUARD
    start = stop - IDLE_WINDOW
    if start < before.t1:
        raise MeasureError(f"longest interval with clk low is {lengths[index] / NS:.3f} ns, "
                           f"too short for {IDLE_WINDOW / NS:.0f} ns ending "
                           f"{IDLE_GUARD / NS:.1f} ns before the next edge starts")
    return index + 1, start, stop  # position of the first pulse after it


# BENCHES

class Report:
    def __init__(self):
        self.figures = {}
        self.errors = []
        self.notes = []

    def add(self, name, compute):
        try:
            value = float(compute())
        except MeasureError as error:
            self.fail(name, error)
            return
        if not math.isfinite(value):
            self.fail(name, "value is not finite")
            return
        self.figures[name] = value

    def fail(self, name, cause):
        self.errors.append(f"{name}: {cause}")

    def order(self, names):
        self.figures = {name: self.figures[name] for name in names if name in self.figures}


PHASE_NAMES = ["phase_00_deg", "phase_10_deg", "phase_11_deg", "phase_01_deg",
               "step_10_deg", "step_11_deg", "step_01_deg"]


def phase_figures(report, record, pulses):
    names = ["symbols_ok", "phase_err_deg"] + PHASE_NAMES
    try:
        summary = phase_summary(record, pulses)
    except MeasureError as error:
        for name in names:
            report.fail(name, error)
        return

    values = {"symbols_ok": summary.decoded, "phase_err_deg": summary.worst}
    for symbol in SYMBOLS:
        values[f"phase_{symbol}_deg"] = summary.means[symbol]
    for symbol in SYMBOLS[1:]:
        # Print the ideal step plus its error, so that 270 reads 270 and not -90.
        values[f"step_{symbol}_deg"] = IDEAL_STEP[symbol] + summary.errors[symbol]
    for name in names:
        report.add(name, lambda name=name: values[name])


def mean_frequency(record, pulses):
    return float(np.mean([carrier_frequency(record, pulse) for pulse in pulses])) / 1e9


def frequency_error(frequency_ghz):
    return 100 * abs(1e9 * frequency_ghz - TARGET_FREQUENCY) / TARGET_FREQUENCY


# supply straps of the macro, by block
STRAPS = ("stage", "latch", "bias", "buf", "start")


def pulse_offset(record, pulses, continuous):
    """Mean carrier of the pulses against the late part of one long pulse, in percent."""
    steady = carrier_frequency(continuous, only_pulse(continuous), after=CONTINUOUS_START)
    return 100 * abs(1e9 * mean_frequency(record, pulses) - steady) / steady


def measure_typ(record, continuous=None, slope=None):
    record.require("clk", "b0", "b1", "ip", "in", "qp", "qn", "idd", "vbi", "vb", "vci", "vcfi")
    pulses = record.measured
    report = Report()

    def turn_off():
        times = []
        for pulse in pulses:
            value, stayed = turn_off_time(record, pulse)
            if not stayed:
                report.notes.append(
                    f"off_ns is a lower bound, the envelope of {pulse.label()} is still above "
                    f"{OFF_FRACTION:.0%} of its peak at {(pulse.t1 + value) / NS:.4f} ns")
            times.append(value)
        return max(times) / NS

    def smallest_amplitude():
        return 1e3 * min(amplitude(record, pulse, values, name)
                         for pulse in pulses
                         for values, name in ((record.vi, "vI"), (record.vq, "vQ")))

    phase_figures(report, record, pulses)
    report.add("quad_deg", lambda: circular_mean(quadrature_offsets(record, pulses)))
    report.add("quad_err_deg", lambda: quadrature_error(record, pulses))
    report.add("f_ghz", lambda: mean_frequency(record, pulses))
    report.add("f_err_pct", lambda: frequency_error(mean_frequency(record, pulses)))
    report.add("settle_ns", lambda: max(settling_time(record, pulse) for pulse in pulses) / NS)
    report.add("prev_dep_deg", lambda: preceding_symbol_spread(record, pulses))
    report.add("off_ns", turn_off)
    report.add("amp_min_mv", smallest_amplitude)
    report.add("energy_pj", lambda: energy_per_period(record, pulses) * 1e12)
    for strap in STRAPS:
        report.add(f"energy_{strap}_pj",
                   lambda strap=strap: energy_per_period(record, pulses, f"idd_{strap}") * 1e12)
    if continuous is None:
        report.fail("pulse_offset_pct", "no continuous run to compare the pulses with")
    else:
        report.add("pulse_offset_pct", lambda: pulse_offset(record, pulses, continuous))
        report.add("f_cw_ghz", lambda: carrier_frequency(continuous, only_pulse(continuous),
                                                         after=CONTINUOUS_START) / 1e9)
    for node in ("vbi", "vb"):
        report.add(f"{node}_settle_ns",
                   lambda node=node: max(node_settling(record, pulse, node)
                                         for pulse in pulses) / NS)
    report.add("vc_step_mv", lambda: 1e3 * largest_step(record, pulses, ("vci", "vcfi")))
    report.add("vc_kick_mv", lambda: 1e3 * abs(vc_kick(record, pulses)))
    report.add("vc_kick_signed_mv", lambda: 1e3 * vc_kick(record, pulses))
    if slope is not None:
        report.add("kvco_ghz_per_v", lambda: tuning_slope(*slope))

    report.order(["symbols_ok", "f_ghz", "f_err_pct", "settle_ns", "phase_err_deg", "prev_dep_deg",
                  "quad_deg", "quad_err_deg", "off_ns", "amp_min_mv", "energy_pj"]
                 + [f"energy_{strap}_pj" for strap in STRAPS]
                 + ["pulse_offset_pct", "f_cw_ghz", "vbi_settle_ns", "vb_settle_ns", "vc_step_mv",
                    "vc_kick_mv", "vc_kick_signed_mv", "kvco_ghz_per_v"]
                 + PHASE_NAMES)
    return report


def measure_mc(record):
    record.require("clk", "b0", "b1", "ip", "in", "qp", "qn")
    pulses = record.measured
    report = Report()
    phase_figures(report, record, pulses)
    report.add("f_ghz", lambda: mean_frequency(record, pulses))
    report.order(["phase_err_deg"] + PHASE_NAMES + ["symbols_ok", "f_ghz"])
    return report


def only_pulse(record):
    record.require("clk", "ip", "in", "qp", "qn")
    pulses = record.measured
    if len(pulses) != 1:
        raise MeasureError(f"{record.source}: {len(pulses)} pulses, expected one")
    return pulses[0]


def point_name(record, index):
    """f_030_ghz for a record from tune_030.txt, else the point's place in the sweep."""
    match = re.search(r"_(\d{3})\.txt$", record.source)
    return f"f_{match.group(1)}_ghz" if match else f"f_point{index + 1}_ghz"


def window_mean(record, pulse, name):
    start = pulse.t0 + FREQUENCY_WINDOW[0]
    stop = pulse.t1 - FREQUENCY_WINDOW[1]
    return record.integral(name, start, stop, f"{name} of {pulse.label()}") / (stop - start)


def tuning_slope(below, above):
    """Carrier change over VC change between two single pulses, in GHz/V."""
    frequencies = []
    voltages = []
    for record in (below, above):
        record.require("vci")
        pulse = only_pulse(record)
        frequencies.append(carrier_frequency(record, pulse))
        voltages.append(window_mean(record, pulse, "vci"))
    step = voltages[1] - voltages[0]
    if step < SMALLEST_VC_STEP:
        raise MeasureError(f"VC rises by {1e3 * step:.4g} mV from {below.source} to "
                           f"{above.source}, less than {1e3 * SMALLEST_VC_STEP:.4g} mV")
    return (frequencies[1] - frequencies[0]) / step / 1e9


def measure_tune(records):
    """Figures of a tuning sweep, its records in rising VC; the ends give f_lo and f_hi."""
    if len(records) < 2:
        raise MeasureError(f"a tuning sweep needs two points or more, got {len(records)}")
    report = Report()
    low, high = records[0], records[-1]

    frequencies = []
    dead = []
    for index, record in enumerate(records):
        try:
            frequencies.append(carrier_frequency(record, only_pulse(record)) / 1e9)
        except NoCarrier as error:
            frequencies.append(None)
            dead.append(f"{record.source}: {error}")
        except MeasureError as error:
            frequencies.append(None)
            report.fail(point_name(record, index), error)
    for index, value in enumerate(frequencies):
        if value is not None:
            report.add(point_name(records[index], index), lambda value=value: value)

    for name, index in (("f_lo_ghz", 0), ("f_hi_ghz", -1)):
        report.add(name, lambda index=index: carrier_frequency(records[index],
                                                               only_pulse(records[index])) / 1e9)
    report.add("quad_err_deg", lambda: max(quadrature_error(record, [only_pulse(record)])
                                           for record in (low, high)))

    def dead_points():
        if len(dead) + sum(value is not None for value in frequencies) != len(records):
            raise MeasureError("a record of the sweep could not be read")
        return len(dead)

    def smallest_step():
        if None in frequencies:
            raise MeasureError("no step across a point without a carrier: " + "; ".join(dead))
        return min(later - earlier for earlier, later in zip(frequencies, frequencies[1:]))

    report.add("dead_points", dead_points)
    report.add("min_step_ghz", smallest_step)
    report.notes.extend(f"no sustained carrier, {line}" for line in dead)
    return report


def measure_ring(record):
    report = Report()
    report.add("f_ghz", lambda: carrier_frequency(record, only_pulse(record)) / 1e9)
    report.add("quad_err_deg", lambda: quadrature_error(record, [only_pulse(record)]))
    return report


def supply_of(record):
    values = record.column("vdd")
    if np.ptp(values) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{record.source}: vdd spans {values.min():.4g} to "
                           f"{values.max():.4g} V, not one supply")
    return float(np.mean(values))


def measure_push(own, stepped):
    """Carrier change of one pulse when the supply steps, in percent of the corner's own."""
    report = Report()
    frequencies = []
    try:
        supplies = [supply_of(record) for record in (own, stepped)]
        for record, supply in zip((own, stepped), supplies):
            if abs(supply - record.vdd) > SUPPLY_TOLERANCE:
                raise MeasureError(f"{record.source}: vdd column holds {supply:.4g} V, "
                                   f"clock read against {record.vdd:.4g} V")
        if abs(supplies[1] - supplies[0]) < SMALLEST_STEP:
            raise MeasureError(f"{stepped.source}: supply {supplies[1]:.4g} V is not stepped from "
                               f"{supplies[0]:.4g} V")
        frequencies = [carrier_frequency(record, only_pulse(record)) for record in (own, stepped)]
    except MeasureError as error:
        for name in ("push_pct", "push_signed_pct", "f_ghz", "f_step_ghz"):
            report.fail(name, error)
        return report

    change = 100 * (frequencies[1] - frequencies[0]) / frequencies[0]
    report.add("push_pct", lambda: abs(change))
    report.add("push_signed_pct", lambda: change)
    report.add("f_ghz", lambda: frequencies[0] / 1e9)
    report.add("f_step_ghz", lambda: frequencies[1] / 1e9)
    return report


def measure_mctop(record):
    """Whether one pulse at the top of the tuning range holds a sustained carrier."""
    report = Report()
    try:
        frequency = carrier_frequency(record, only_pulse(record))
    except NoCarrier as error:
        report.add("dead", lambda: 1)
        report.notes.append(f"no sustained carrier, {record.source}: {error}")
    except MeasureError as error:
        report.fail("dead", error)
    else:
        report.add("dead", lambda: 0)
        report.add("f_ghz", lambda: frequency / 1e9)
    return report


def measure_powerup(record):
    record.require("clk", "ip", "in", "qp", "qn", "idd")
    report = Report()
    report.add("first_settle_ns", lambda: settling_time(record, record.pulses[0]) / NS)

    try:
        position, start, stop = idle_window(record)
    except MeasureError as error:
        for name in ("idle_ua", "idle_out_mv", "idle_phase_dev_deg"):
            report.fail(name, error)
        return report
    after = record.pulses[position]

    def idle_current():
        current = 1e6 * record.integral("idd", start, stop, "idle current") / IDLE_WINDOW
        if current < 0:
            raise MeasureError(f"mean idd from {start / NS:.4f} to {stop / NS:.4f} ns is "
                               f"{current:.4g} uA, negative")
        return current

    def idle_output():
        record.check_span(start, stop, "idle output")
        inside = (record.time >= start) & (record.time <= stop)
        peaks = [np.max(np.abs(np.append(values[inside],
                                          np.interp([start, stop], record.time, values))))
                 for values in (record.vi, record.vq)]
        return 1e3 * max(peaks)

    def idle_phase():
        record.require("b0", "b1")
        first = max(1, record.lead)
        earlier = [pulse for pulse in record.pulses[first:position]
                   if pulse.symbol == after.symbol]
        if not earlier:
            raise MeasureError(f"no earlier pulse of symbol {after.symbol} after the first "
                               f"to compare with {after.label()}")
        return wrap(phase(record, after) - circular_mean([phase(record, pulse)
                                                          for pulse in earlier]))

    report.add("idle_ua", idle_current)
    report.add("idle_out_mv", idle_output)
    report.add("idle_phase_dev_deg", idle_phase)
    return report


# COMMAND LINE

def load(path, vdd, lead=0, open_last=False, after=None):
    return Record(read_waves(path), vdd, lead=lead, open_last=open_last, after=after,
                  source=str(path))


def load_at_own_supply(path, lead=0, open_last=False, after=None):
    """A record whose clock is read against the mean of its own vdd column."""
    waves = read_waves(path)
    if "vdd" not in waves:
        raise MeasureError(f"{path}: column vdd is missing")
    return Record(waves, float(np.mean(waves["vdd"])), lead=lead, open_last=open_last,
                  after=after, source=str(path))


UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def time_value(text):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
    match = re.fullmatch(rf"({number})([fpnum]?)s?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time (for example 6n or 6e-9)")
    return float(match.group(1)) * UNITS[match.group(2)]


def supply_voltage(text):
    source = "--vdd"
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
        source = "SIGNOFF_VDD"
    if text is None:
        raise MeasureError("no supply voltage, give --vdd or set SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{source} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{source} = {text!r} is not a positive voltage")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="velkick.measure",
                                     description="Figures of a Velkick bench run from its waves.")
    parser.add_argument("bench", choices=("typ", "mc", "tune", "ring", "powerup", "push", "mctop"))
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vdd", help="supply voltage in V (default $SIGNOFF_VDD)")
    parser.add_argument("--lead", type=int, default=0, help="lead-in pulses to leave out")
    parser.add_argument("--open-last", action="store_true",
                        help="drop a last pulse that the record cuts off before clk falls")
    parser.add_argument("--after", type=time_value,
                        help="leave out pulses that rise before this time (for example 6n)")
    parser.add_argument("--kvco", nargs=2, metavar=("BELOW", "ABOVE"),
                        help="typ: two single pulses a few mV either side of the VC for 4.0 GHz")
    arguments = parser.parse_args(argv)

    counts = {"typ": (2, 2), "mc": (1, 1), "tune": (2, None), "ring": (1, 1), "powerup": (1, 1),
              "push": (2, 2), "mctop": (1, 1)}
    least, most = counts[arguments.bench]
    if len(arguments.files) < least or (most is not None and len(arguments.files) > most):
        wanted = f"{least} or more" if most is None else str(least)
        parser.error(f"{arguments.bench} takes {wanted} wave files, got {len(arguments.files)}")
    if arguments.kvco and arguments.bench != "typ":
        parser.error("--kvco is for the typ bench only")

    try:
        vdd = supply_voltage(arguments.vdd)
        # the second record of typ is one long pulse, with no lead-in to leave out
        options = [(arguments.lead, arguments.open_last, arguments.after)] * len(arguments.files)
        if arguments.bench == "typ":
            options[1] = (0, False, None)
        if arguments.bench == "push":
            # the second pulse runs at the stepped supply, which its own record holds
            records = [load(arguments.files[0], vdd, *options[0]),
                       load_at_own_supply(arguments.files[1], *options[1])]
        else:
            records = [load(path, vdd, *option) for path, option in zip(arguments.files, options)]
        if arguments.bench == "typ":
            slope = None
            if arguments.kvco:
                slope = [load(path, vdd) for path in arguments.kvco]
            report = measure_typ(*records, slope=slope)
        elif arguments.bench == "mc":
            report = measure_mc(records[0])
        elif arguments.bench == "tune":
            report = measure_tune(records)
        elif arguments.bench == "ring":
            report = measure_ring(records[0])
        elif arguments.bench == "push":
            report = measure_push(*records)
        elif arguments.bench == "mctop":
            report = measure_mctop(records[0])
        else:
            report = measure_powerup(records[0])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in report.notes:
        print(f"note: {note}")
    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    for line in report.errors:
        print(f"error: {line}", file=sys.stderr)
    return 1 if report.errors else 0


if __name__ == "__main__":
    sys.exit(main())
