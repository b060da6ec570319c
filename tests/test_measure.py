import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from velkick import measure
from velkick.measure import MeasureError, Record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_cases as cases  # noqa: E402
from make_cases import NS, PS, Shot  # noqa: E402

VDD = 1.2
LEAD = ["00", "00"]
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def record_of(shots, lead=0, open_last=False, **options):
    return Record(cases.waves(shots, open_last=open_last, **options), VDD, lead=lead,
                  open_last=open_last)


def run(*arguments, vdd=VDD, environment_vdd=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    environment.pop("SIGNOFF_VDD", None)
    if environment_vdd is not None:
        environment["SIGNOFF_VDD"] = environment_vdd
    command = [sys.executable, "-m", "velkick.measure", *map(str, arguments)]
    if vdd is not None:
        command += ["--vdd", str(vdd)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures_of(result):
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("note: "):
            continue
        match = FIGURE_LINE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        value = float(match.group(2))
        assert math.isfinite(value)
        figures[match.group(1)] = value
    return figures


def typ_shots(offsets=None, **common):
    return cases.sequence(LEAD + cases.de_bruijn(), base_phase=40.0, offsets=offsets, **common)


def pair_offsets(symbols, table):
    return {index: table.get((symbols[index - 1], symbols[index]), 0.0)
            for index in range(1, len(symbols))}


def expected_settling(shot, frequency=4e9):
    """Settling of a quadrature burst with an exponential rise, from the windowed envelope."""
    width = 0.5 / frequency
    z = width / (2 * shot.rise)
    k1 = math.sinh(z) / z
    k2 = math.sinh(2 * z) / (2 * z)
    start = shot.t0 + shot.delay

    def envelope(t):
        x = np.exp(-(t - start) / shot.rise)
        return shot.amplitude * np.sqrt(1 - 2 * x * k1 + x * x * k2)

    window = np.linspace(shot.t0 + 1.4 * NS, shot.t1 - 0.1 * NS, 20001)
    settled = np.mean(envelope(window))
    low, high = start + width / 2, shot.t0 + 1.4 * NS
    assert envelope(low) < 0.9 * settled < envelope(high)
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if envelope(middle) < 0.9 * settled else (low, middle)
    return low - shot.t0


# WAVE FILES

def test_generated_cases_are_current(tmp_path):
    cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_case_files_are_small():
    assert sum(path.stat().st_size for path in CASES.glob("*.txt")) < 300_000


def test_read_waves_names_and_rows():
    waves = measure.read_waves(CASES / "f2g8_2ns.txt")
    assert list(waves) == ["time", "clk", "ip", "in", "qp", "qn"]
    assert waves["time"][0] == 0.0
    assert waves["time"][1] == pytest.approx(5 * PS)
    assert len(waves["time"]) == 501


def test_read_waves_ngspice_layout(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time clk\n 0.000000000e+00  0.000000000e+00\n"
                    " 1.000000000e-12  5.999900000e-01\n")
    waves = measure.read_waves(path)
    assert waves["clk"][1] == pytest.approx(0.59999)


BROKEN_IN_FILE = ["bad_empty.txt", "bad_header_only.txt", "bad_no_header.txt",
                  "bad_first_column.txt", "bad_text_value.txt", "bad_nan_value.txt",
                  "bad_short_row.txt", "bad_time_order.txt", "bad_repeated_column.txt"]


@pytest.mark.parametrize("name", BROKEN_IN_FILE)
def test_broken_file_raises(name):
    with pytest.raises(MeasureError):
        measure.read_waves(CASES / name)


@pytest.mark.parametrize("name", BROKEN_IN_FILE + ["bad_missing_column.txt", "no_such_file.txt"])
def test_broken_file_fails_command(name):
    result = run("tune", CASES / name, CASES / "f4g6_8ns.txt")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "f_lo_ghz" not in result.stdout


def test_missing_column_is_named():
    result = run("tune", CASES / "bad_missing_column.txt", CASES / "f4g6_8ns.txt")
    assert result.returncode != 0
    assert "f_lo_ghz" in result.stderr and "column in is missing" in result.stderr


def test_supply_from_environment():
    result = run("tune", CASES / "f2g8_8ns.txt", CASES / "f4g6_8ns.txt", vdd=None,
                 environment_vdd="1.2")
    assert result.returncode == 0
    assert figures_of(result)["f_lo_ghz"] == pytest.approx(2.8, abs=1e-3)


@pytest.mark.parametrize("vdd, environment_vdd", [(None, None), ("abc", None), ("-1.2", None),
                                                  (None, "nan")])
def test_supply_missing_or_garbled_fails(vdd, environment_vdd):
    result = run("tune", CASES / "f2g8_8ns.txt", CASES / "f4g6_8ns.txt", vdd=vdd,
                 environment_vdd=environment_vdd)
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_file_count_fails():
    assert run("tune", CASES / "f2g8_8ns.txt").returncode != 0
    assert run("mc", CASES / "f2g8_8ns.txt", CASES / "f2g8_8ns.txt").returncode != 0


# CLOCK EDGES AND SYMBOLS

@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_clock_edges_at_half_supply(vdd):
    shots = [Shot(t0=1.0 * NS), Shot(t0=5.0 * NS, width=3 * NS)]
    record = Record(cases.waves(shots, vdd=vdd), vdd)
    edges = [(pulse.t0, pulse.t1) for pulse in record.pulses]
    assert edges == [(pytest.approx(1.0 * NS, abs=0.01 * PS), pytest.approx(3.0 * NS, abs=0.01 * PS)),
                     (pytest.approx(5.0 * NS, abs=0.01 * PS), pytest.approx(8.0 * NS, abs=0.01 * PS))]


def test_clock_edges_wrong_supply_moves_them():
    shots = [Shot(t0=1.0 * NS)]
    record = Record(cases.waves(shots, vdd=1.2), 1.5)
    assert record.pulses[0].t0 > 1.0 * NS + 5 * PS


def test_open_last_pulse():
    shots = [Shot(t0=1.0 * NS), Shot(t0=5.0 * NS)]
    options = dict(stop=6.5 * NS)
    with pytest.raises(MeasureError, match="does not fall"):
        record_of(shots, open_last=False, **options).pulses
    waves = cases.waves(shots, open_last=True, **options)
    assert len(Record(waves, VDD, open_last=True).pulses) == 1
    with pytest.raises(MeasureError, match="does not fall"):
        Record(waves, VDD, open_last=False).pulses


def test_no_clock_edge_fails():
    waves = cases.waves([Shot(t0=1.0 * NS)])
    waves["clk"] = np.zeros_like(waves["clk"])
    with pytest.raises(MeasureError, match="never rises"):
        Record(waves, VDD).pulses


def test_symbols_read_at_previous_fall():
    symbols = ["00", "11", "10", "01", "00", "10", "11"]
    record = record_of(cases.sequence(symbols))
    pulses = record.pulses
    assert [pulse.symbol for pulse in pulses] == symbols
    assert [pulse.previous for pulse in pulses] == [None] + symbols[:-1]

    # at each t0 the bits already show the symbol of the pulse after it
    starts = [pulse.t0 for pulse in pulses]
    bit0 = np.interp(starts, record.time, record.column("b0")) > VDD / 2
    bit1 = np.interp(starts, record.time, record.column("b1")) > VDD / 2
    shown = [measure.symbol_of(first, second) for first, second in zip(bit0, bit1)]
    assert shown[:-1] == symbols[1:]


def test_lead_pulses_set_the_previous_symbol():
    record = record_of(cases.sequence(["00", "01", "10", "11"]), lead=2)
    assert [pulse.symbol for pulse in record.measured] == ["10", "11"]
    assert record.measured[0].previous == "01"


def test_lead_longer_than_record_fails():
    with pytest.raises(MeasureError, match="lead-in"):
        record_of(cases.sequence(["00", "10"]), lead=2).measured


# CARRIER FREQUENCY

def test_2g8_in_2ns_fails():
    record = measure.load(CASES / "f2g8_2ns.txt", VDD, 0, False)
    with pytest.raises(MeasureError, match="2 rising zero crossings"):
        measure.carrier_frequency(record, record.pulses[0])


def test_tune_reads_each_file():
    result = run("tune", CASES / "f2g8_8ns.txt", CASES / "f4g6_8ns.txt")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures) == ["f_point1_ghz", "f_point2_ghz", "f_lo_ghz", "f_hi_ghz",
                             "quad_err_deg", "dead_points", "min_step_ghz"]
    assert figures["f_lo_ghz"] == pytest.approx(2.800, abs=1e-3)
    assert figures["f_hi_ghz"] == pytest.approx(4.600, abs=1e-3)
    assert figures["quad_err_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["dead_points"] == 0
    assert figures["min_step_ghz"] == pytest.approx(1.800, abs=1e-3)

    figures = figures_of(run("tune", CASES / "f4g6_8ns.txt", CASES / "f2g8_8ns.txt"))
    assert figures["f_lo_ghz"] == pytest.approx(4.600, abs=1e-3)
    assert figures["f_hi_ghz"] == pytest.approx(2.800, abs=1e-3)
    assert figures["min_step_ghz"] == pytest.approx(-1.800, abs=1e-3)


def sweep_files(folder, frequencies):
    """One 8 ns pulse a point, named as the tune bench names them, None for a ringing."""
    paths = []
    for index, frequency in enumerate(frequencies):
        path = folder / f"tune_{10 + 20 * index:03d}.txt"
        if frequency is None:
            path.write_text((CASES / "ring2g8_8ns.txt").read_text())
        else:
            shot = Shot(t0=1.0 * NS, width=8 * NS, frequency=frequency)
            cases.write_waves(path, cases.waves([shot], stop=9.5 * NS, step=10 * PS,
                                                columns=("clk", "ip", "in", "qp", "qn")))
        paths.append(path)
    return paths


@pytest.mark.parametrize("frequencies, smallest", [
    ((1.5e9, 2.5e9, 4.0e9, 4.2e9), 0.2),
    ((1.5e9, 1.7e9, 3.0e9, 4.2e9), 0.2),
    ((1.5e9, 2.5e9, 2.4e9, 4.2e9), -0.1),
])
def test_tune_sweep_smallest_step(tmp_path, frequencies, smallest):
    figures = figures_of(run("tune", *sweep_files(tmp_path, frequencies)))
    assert figures["f_030_ghz"] == pytest.approx(frequencies[1] / 1e9, abs=1e-3)
    assert figures["dead_points"] == 0
    assert figures["min_step_ghz"] == pytest.approx(smallest, abs=1e-3)


@pytest.mark.parametrize("dead", [1, 3])
def test_tune_sweep_counts_a_dead_point(tmp_path, dead):
    frequencies = [1.5e9, 2.5e9, 4.0e9, 4.2e9]
    frequencies[dead] = None
    result = run("tune", *sweep_files(tmp_path, frequencies))
    assert result.returncode != 0
    figures = figures_of(result)
    assert figures["dead_points"] == 1
    assert "min_step_ghz" not in figures
    assert "error: min_step_ghz: no step across a point without a carrier" in result.stderr
    assert f"tune_{10 + 20 * dead:03d}.txt" in result.stdout
    if dead == 3:
        assert "error: f_hi_ghz:" in result.stderr


def test_tune_sweep_garbled_point_is_no_dead_point(tmp_path):
    paths = sweep_files(tmp_path, [1.5e9, 2.5e9, 4.0e9])
    paths[1].write_text((CASES / "bad_time_order.txt").read_text())
    result = run("tune", *paths)
    assert result.returncode != 0
    assert "dead_points" not in figures_of(result)


def slope_file(folder, name, frequency, vc):
    path = folder / name
    shot = Shot(t0=1.0 * NS, width=8 * NS, frequency=frequency, vci=vc)
    cases.write_waves(path, cases.waves([shot], stop=9.5 * NS, step=5 * PS,
                                        columns=("clk", "ip", "in", "qp", "qn", "vci")))
    return path


@pytest.mark.parametrize("below, above, slope", [
    ((3.97e9, 0.495), (4.03e9, 0.505), 6.0),
    ((4.03e9, 0.495), (3.97e9, 0.505), -6.0),
    ((3.99e9, 0.490), (4.03e9, 0.510), 2.0),
])
def test_typ_slope(tmp_path, typ_file, cw_file, below, above, slope):
    files = [slope_file(tmp_path, "typ_below.txt", *below),
             slope_file(tmp_path, "typ_above.txt", *above)]
    result = run("typ", typ_file, cw_file, "--lead", 2, "--kvco", *files)
    assert result.returncode == 0, result.stderr
    assert figures_of(result)["kvco_ghz_per_v"] == pytest.approx(slope, abs=0.01)


def test_typ_slope_reads_vc_over_the_window(tmp_path, typ_file, cw_file):
    # VC sags by 2 mV from 4.5 ns after t0, for the last 3.4 ns of the 6.9 ns window.
    paths = [slope_file(tmp_path, name, frequency, 0.5)
             for name, frequency in (("typ_below.txt", 3.97e9), ("typ_above.txt", 4.03e9))]
    waves = measure.read_waves(paths[0])
    waves["vci"] = waves["vci"] - 2e-3 * (waves["time"] > 5.5 * NS)
    cases.write_waves(paths[0], waves)
    expected = 0.06 / (2e-3 * 3.4 / 6.9)
    figures = figures_of(run("typ", typ_file, cw_file, "--lead", 2, "--kvco", *paths))
    assert figures["kvco_ghz_per_v"] == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("change", ["same_vc", "falling_vc", "no_vc", "garbled", "dead", "missing"])
def test_typ_slope_fails(tmp_path, typ_file, cw_file, change):
    below = slope_file(tmp_path, "typ_below.txt", 3.97e9, 0.495)
    above = slope_file(tmp_path, "typ_above.txt", 4.03e9, 0.505)
    if change == "same_vc":
        above = slope_file(tmp_path, "typ_above.txt", 4.03e9, 0.495)
    elif change == "falling_vc":
        below, above = above, below
    elif change == "no_vc":
        above = CASES / "f4g6_8ns.txt"
    elif change == "garbled":
        above = CASES / "bad_time_order.txt"
    elif change == "dead":
        above = CASES / "ring2g8_8ns.txt"
    else:
        above = tmp_path / "no_such_file.txt"
    result = run("typ", typ_file, cw_file, "--lead", 2, "--kvco", below, above)
    assert result.returncode != 0
    assert "kvco_ghz_per_v" not in result.stdout


def test_kvco_is_for_typ_only(tmp_path):
    sweep = sweep_files(tmp_path, [1.5e9, 4.2e9])
    result = run("tune", *sweep, "--kvco", CASES / "f2g8_8ns.txt", CASES / "f4g6_8ns.txt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("low, high, failing", [("f2g8_2ns.txt", "f4g6_8ns.txt", "f_lo_ghz"),
                                                ("f4g6_8ns.txt", "f2g8_2ns.txt", "f_hi_ghz")])
def test_tune_short_pulse_fails(low, high, failing):
    result = run("tune", CASES / low, CASES / high)
    assert result.returncode != 0
    assert f"error: {failing}:" in result.stderr
    assert "crossings" in result.stderr
    assert failing not in result.stdout


def test_tune_needs_one_pulse():
    record = record_of(cases.sequence(["00", "00"], width=8 * NS, period=10 * NS))
    report = measure.measure_tune([record, record])
    assert "expected one" in report.errors[0]


def test_frequency_on_irregular_time():
    waves = measure.read_waves(CASES / "f2g8_8ns.txt")
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(waves["time"][0], waves["time"][-1], 4000))
    time = np.unique(np.concatenate(([waves["time"][0]], time, [waves["time"][-1]])))
    shot = cases.tune_shot(2.8e9, 8 * NS, 90.0)
    vi, vq = cases.carrier(time, shot)
    irregular = {"time": time, "clk": np.interp(time, waves["time"], waves["clk"]),
                 "ip": 0.6 + vi / 2, "in": 0.6 - vi / 2, "qp": 0.6 + vq / 2, "qn": 0.6 - vq / 2}
    record = Record(irregular, VDD)
    assert measure.carrier_frequency(record, record.pulses[0]) == pytest.approx(2.8e9, abs=1e6)


def window_crossings(record, pulse):
    zeros = measure.crossings(record.time, record.vi, 0.0, True)
    return zeros[(zeros >= pulse.t0 + 1.0 * NS) & (zeros <= pulse.t1 - 0.1 * NS)]


def test_ringing_gives_no_frequency():
    record = measure.load(CASES / "ring2g8_8ns.txt", VDD)
    pulse = record.pulses[0]
    assert window_crossings(record, pulse).size == 11
    with pytest.raises(MeasureError, match=r"pulse 0 \(t0 = 0.2000 ns\): 0 of 11 rising zero"):
        measure.carrier_frequency(record, pulse)


def test_tune_ringing_fails():
    result = run("tune", CASES / "ring2g8_8ns.txt", CASES / "f4g6_8ns.txt")
    assert result.returncode != 0
    assert "error: f_lo_ghz: pulse 0 (t0 = 0.2000 ns): 0 of 11" in result.stderr
    assert figures_of(result) == {"f_point2_ghz": pytest.approx(4.600, abs=1e-3),
                                  "f_hi_ghz": pytest.approx(4.600, abs=1e-3),
                                  "dead_points": 1}
    assert "error: quad_err_deg:" in result.stderr


def add_to_vi(waves, values):
    waves["ip"] = waves["ip"] + values / 2
    waves["in"] = waves["in"] - values / 2


def test_frequency_leaves_out_the_dead_carrier():
    # The carrier stops 4 ns after t0 and leaves a 0.5 mV tone at 1 GHz, whose crossings
    # would pull the mean period towards 1 ns.
    shot = cases.tune_shot(2.8e9, 8 * NS, 90.0)
    shot.stop, shot.fall = 4 * NS - shot.width, 0.1 * NS
    waves = cases.waves([shot], stop=8.5 * NS, step=5 * PS)
    add_to_vi(waves, 0.5e-3 * np.cos(2 * np.pi * 1e9 * waves["time"]))
    record = Record(waves, VDD)
    pulse = record.pulses[0]
    zeros = window_crossings(record, pulse)
    assert (zeros.size - 1) / (zeros[-1] - zeros[0]) < 2.0e9
    assert measure.carrier_frequency(record, pulse) == pytest.approx(2.8e9, abs=1e6)


def test_frequency_across_a_dip():
    # Crossings in the dip are left out, and the gap they leave must not count as periods.
    shot = cases.tune_shot(2.8e9, 8 * NS, 90.0)
    waves = cases.waves([shot], stop=8.5 * NS, step=5 * PS)
    dip = (waves["time"] > shot.t0 + 3 * NS) & (waves["time"] < shot.t0 + 4 * NS)
    for name in ("ip", "in", "qp", "qn"):
        waves[name][dip] = 0.6 + 0.3 * (waves[name][dip] - 0.6)
    record = Record(waves, VDD)
    pulse = record.pulses[0]
    assert measure.envelope_at(record, [shot.t0 + 3.5 * NS], 2.8e9, "dip")[0] < 0.15
    assert measure.carrier_frequency(record, pulse) == pytest.approx(2.8e9, abs=1e6)


@pytest.mark.parametrize("missing", ["qp", "qn"])
def test_tune_needs_q(tmp_path, missing):
    waves = measure.read_waves(CASES / "f2g8_8ns.txt")
    del waves[missing]
    path = tmp_path / "tune.txt"
    cases.write_waves(path, waves)
    result = run("tune", path, CASES / "f4g6_8ns.txt")
    assert result.returncode != 0
    assert f"error: f_lo_ghz: {path}: column {missing} is missing" in result.stderr
    assert "f_lo_ghz" not in result.stdout


@pytest.mark.parametrize("swapped", ["low", "high"])
def test_tune_quadrature_with_q_swapped(tmp_path, swapped):
    # Either file with QP and QN crossed must show, since the row takes the worse of the two.
    paths = {"low": CASES / "f2g8_8ns.txt", "high": CASES / "f4g6_8ns.txt"}
    waves = measure.read_waves(paths[swapped])
    waves["qp"], waves["qn"] = waves["qn"], waves["qp"]
    paths[swapped] = tmp_path / "swapped.txt"
    cases.write_waves(paths[swapped], waves)
    figures = figures_of(run("tune", paths["low"], paths["high"]))
    assert figures["quad_err_deg"] == pytest.approx(180.0, abs=0.1)


# PHASE

@pytest.mark.parametrize("phi", [37.0, -120.0, 150.0, 0.0])
@pytest.mark.parametrize("frequency", [4.0e9, 3.7e9])
def test_phase_of_cosine(phi, frequency):
    for sign in (1, -1):
        record = record_of([Shot(t0=1.123 * NS, phase=sign * phi, frequency=frequency)])
        pulse = record.pulses[0]
        assert measure.phase(record, pulse) == pytest.approx(sign * phi, abs=0.05)


def test_phase_is_taken_around_1p5ns():
    # The carrier only exists from 1.05 to 1.67 ns after t0, so a window placed elsewhere
    # would see part of a period and read a wrong angle.
    shot = Shot(t0=1.0 * NS, phase=183.6, delay=1.05 * NS, rise=0, stop=-0.33 * NS, fall=0)
    record = record_of([shot])
    pulse = record.pulses[0]
    assert measure.carrier_frequency(record, pulse) == pytest.approx(4e9, rel=1e-4)
    assert measure.phase(record, pulse) == pytest.approx(-176.4, abs=0.05)


def test_phase_follows_the_sign_of_vi():
    waves = cases.waves([Shot(t0=1.0 * NS, phase=37.0)])
    waves["ip"], waves["in"] = waves["in"], waves["ip"]
    record = Record(waves, VDD)
    assert measure.phase(record, record.pulses[0]) == pytest.approx(-143.0, abs=0.05)


def test_quadrature_of_synthetic_waves():
    report = typ_report(cases.sequence(["00", "10", "11", "01"], base_phase=40.0))
    assert report.figures["quad_deg"] == pytest.approx(-90.0, abs=0.1)
    assert report.figures["quad_err_deg"] == pytest.approx(0.0, abs=0.1)


def test_quadrature_with_q_swapped():
    waves = cases.waves(cases.sequence(["00", "10", "11", "01"], base_phase=40.0))
    waves["qp"], waves["qn"] = waves["qn"], waves["qp"]
    report = measure.measure_typ(Record(waves, VDD))
    assert report.figures["quad_deg"] == pytest.approx(90.0, abs=0.1)
    assert report.figures["quad_err_deg"] == pytest.approx(180.0, abs=0.1)


@pytest.mark.parametrize("offsets, mean", [((5.0, -3.0), -89.0), ((-3.0, 5.0), -89.0),
                                           ((-5.0, 3.0), -91.0)])
def test_quadrature_error_takes_the_largest(offsets, mean):
    shots = [Shot(t0=1.0 * NS, phase=30.0, q_phase=offsets[0]),
             Shot(t0=5.0 * NS, phase=-70.0, q_phase=offsets[1])]
    report = typ_report(shots)
    assert report.figures["quad_deg"] == pytest.approx(mean, abs=0.1)
    assert report.figures["quad_err_deg"] == pytest.approx(5.0, abs=0.1)


def mc_record(offsets, base_phase=40.0, lead=LEAD):
    symbols = lead + ["00", "10", "11", "01"]
    shifted = {len(lead) + index: value for index, value in offsets.items()}
    return record_of(cases.sequence(symbols, base_phase=base_phase, offsets=shifted),
                     lead=len(lead))


def test_phase_steps_with_one_error():
    record = mc_record({2: 6.0})
    summary = measure.phase_summary(record, record.measured)
    assert summary.worst == pytest.approx(6.0, abs=0.05)
    assert summary.errors["11"] == pytest.approx(6.0, abs=0.05)
    assert summary.errors["10"] == pytest.approx(0.0, abs=0.05)
    assert summary.means["00"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("offsets, worst", [({1: -5.0, 3: 3.0}, 5.0), ({1: 3.0, 3: -5.0}, 5.0),
                                            ({1: 2.0, 2: -7.0}, 7.0), ({1: -7.0, 2: 2.0}, 7.0),
                                            ({0: 4.0}, 4.0), ({0: -4.0, 3: 1.0}, 5.0)])
def test_phase_error_takes_the_largest_magnitude(offsets, worst):
    record = mc_record(offsets)
    assert measure.phase_summary(record, record.measured).worst == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("base_phase", [175.0, -100.0, -179.0])
def test_phase_steps_wrap(base_phase):
    record = mc_record({2: 3.0}, base_phase=base_phase)
    report = measure.measure_mc(record)
    assert report.figures["phase_err_deg"] == pytest.approx(3.0, abs=0.05)
    assert report.figures["step_10_deg"] == pytest.approx(90.0, abs=0.05)
    assert report.figures["step_11_deg"] == pytest.approx(183.0, abs=0.05)
    assert report.figures["step_01_deg"] == pytest.approx(270.0, abs=0.05)
    assert report.figures["phase_00_deg"] == pytest.approx(measure.wrap(base_phase), abs=0.05)


def test_phase_needs_every_symbol():
    record = record_of(cases.sequence(LEAD + ["00", "10", "10", "01"]), lead=2)
    report = measure.measure_mc(record)
    assert any(line.startswith("phase_err_deg:") and "symbol 11" in line
               for line in report.errors)


def test_lead_pulses_are_left_out_of_the_phases():
    # a lead-in pulse 30 degrees off would move the mean 00 phase if it counted
    record = record_of(cases.sequence(LEAD + ["00", "10", "11", "01"], offsets={1: 30.0}),
                       lead=2)
    assert measure.phase_summary(record, record.measured).worst == pytest.approx(0.0, abs=0.05)


def test_mc_command(tmp_path):
    path = tmp_path / "mc.txt"
    cases.write_waves(path, cases.waves(cases.sequence(LEAD + ["00", "10", "11", "01"],
                                                       base_phase=-60.0,
                                                       offsets={4: -6.5}), step=2 * PS))
    result = run("mc", path, "--lead", 2)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["phase_err_deg"] == pytest.approx(6.5, abs=0.05)
    assert figures["step_11_deg"] == pytest.approx(173.5, abs=0.05)
    assert figures["phase_00_deg"] == pytest.approx(-60.0, abs=0.05)
    assert figures["symbols_ok"] == 4
    assert figures["f_ghz"] == pytest.approx(4.0, abs=1e-3)


# PRECEDING SYMBOL AND DECODING

@pytest.mark.parametrize("table, expected", [
    ({("01", "11"): 3.0, ("10", "11"): -1.5, ("00", "10"): 2.0}, 4.5),
    ({("01", "10"): 3.0, ("11", "10"): -1.5, ("00", "11"): 2.0}, 4.5),
    ({("01", "01"): -2.5, ("11", "00"): 1.0}, 2.5),
    ({("01", "01"): 1.0, ("11", "00"): -2.5}, 2.5),
])
def test_preceding_symbol_spread(table, expected):
    symbols = LEAD + cases.de_bruijn()
    record = record_of(typ_shots(pair_offsets(symbols, table)), lead=2)
    spread = measure.preceding_symbol_spread(record, record.measured)
    assert spread == pytest.approx(expected, abs=0.05)


def test_preceding_symbol_spread_across_180():
    symbols = LEAD + cases.de_bruijn()
    table = {("00", "11"): 2.0, ("01", "11"): -2.0}
    shots = cases.sequence(symbols, base_phase=0.0, offsets=pair_offsets(symbols, table))
    record = record_of(shots, lead=2)
    assert measure.preceding_symbol_spread(record, record.measured) == pytest.approx(4.0, abs=0.05)


def test_preceding_symbol_needs_every_pair():
    record = mc_record({})
    with pytest.raises(MeasureError, match="after symbol"):
        measure.preceding_symbol_spread(record, record.measured)


@pytest.mark.parametrize("offset, decoded", [(60.0, 16), (-60.0, 16), (40.0, 17), (-40.0, 17),
                                             (180.0, 16)])
def test_decoded_symbols(offset, decoded):
    symbols = LEAD + cases.de_bruijn()
    record = record_of(typ_shots({symbols.index("11"): offset}), lead=2)
    assert measure.phase_summary(record, record.measured).decoded == decoded


# AMPLITUDE

def test_300mv_sinusoid_reads_300mv():
    record = measure.load(CASES / "sine300.txt", VDD, 0, False)
    pulse = record.pulses[0]
    for values, name in ((record.vi, "vI"), (record.vq, "vQ")):
        assert measure.amplitude(record, pulse, values, name) == pytest.approx(0.300, rel=0.01)


def typ_report(shots, lead=0, **options):
    return measure.measure_typ(record_of(shots, lead=lead, **options))


@pytest.mark.parametrize("first, second, expected", [
    ((0.30, 0.25), (0.30, 0.30), 250.0), ((0.25, 0.30), (0.30, 0.30), 250.0),
    ((0.30, 0.30), (0.26, 0.29), 260.0), ((0.29, 0.26), (0.30, 0.30), 260.0),
])
def test_amplitude_takes_the_smallest(first, second, expected):
    shots = [Shot(t0=1.0 * NS, amplitude=first[0], q_amplitude=first[1]),
             Shot(t0=5.0 * NS, amplitude=second[0], q_amplitude=second[1])]
    report = typ_report(shots)
    assert report.figures["amp_min_mv"] == pytest.approx(expected, rel=0.005)


def test_amplitude_needs_a_whole_period():
    # 1.7 ns high leaves 0.2 ns of settled window, under one 4 GHz period
    record = record_of([Shot(t0=1.0 * NS, width=1.7 * NS, phase=241.2)])
    pulse = record.pulses[0]
    assert measure.carrier_frequency(record, pulse) == pytest.approx(4e9, rel=1e-4)
    with pytest.raises(MeasureError, match="whole carrier period"):
        measure.amplitude(record, pulse, record.vi, "vI")


# SETTLING AND TURN-OFF

@pytest.mark.parametrize("rise", [0.08 * NS, 0.15 * NS])
def test_settling_of_exponential_envelope(rise):
    shot = Shot(t0=1.0 * NS, delay=0.2 * NS, rise=rise)
    record = record_of([shot])
    expected = expected_settling(shot)
    assert measure.settling_time(record, record.pulses[0]) == pytest.approx(expected, abs=1 * PS)
    assert 0.2 * NS + rise * math.log(10) < expected < 0.2 * NS + rise * math.log(10) + 20 * PS


def test_settling_that_never_ends():
    record = record_of([Shot(t0=1.0 * NS, rise=3 * NS)])
    assert measure.settling_time(record, record.pulses[0]) == pytest.approx(1.9 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("rises", [(0.10 * NS, 0.20 * NS), (0.20 * NS, 0.10 * NS)])
def test_settling_takes_the_largest(rises):
    shots = [Shot(t0=1.0 * NS, rise=rises[0]), Shot(t0=5.0 * NS, rise=rises[1])]
    expected = max(expected_settling(shot) for shot in shots)
    report = typ_report(shots)
    assert report.figures["settle_ns"] == pytest.approx(expected / NS, abs=1e-3)


def test_burst_stopped_after_the_fall():
    record = measure.load(CASES / "burst_stop.txt", VDD, 0, False)
    value, stayed = measure.turn_off_time(record, record.pulses[0])
    assert stayed
    assert value == pytest.approx(0.261 * NS, abs=5 * PS)


@pytest.mark.parametrize("falls", [(0.03 * NS, 0.08 * NS), (0.08 * NS, 0.03 * NS)])
def test_turn_off_takes_the_largest(falls):
    shots = [Shot(t0=1.0 * NS, fall=falls[0]), Shot(t0=5.0 * NS, fall=falls[1])]
    record = record_of(shots)
    single = [measure.turn_off_time(record, pulse)[0] for pulse in record.pulses]
    assert abs(single[0] - single[1]) > 0.05 * NS
    # The window can only delay the 10% point, and by at most half its width.
    for value, fall in zip(single, falls):
        bare = 0.05 * NS + fall * math.log(10)
        assert bare < value < bare + 62.5 * PS
    report = measure.measure_typ(record)
    assert report.figures["off_ns"] == pytest.approx(max(single) / NS, abs=1e-6)
    assert report.notes == []


def test_turn_off_never_reached_is_a_lower_bound():
    shots = [Shot(t0=1.0 * NS), Shot(t0=5.0 * NS, stop=3 * NS, fall=0)]
    report = typ_report(shots, stop=9.5 * NS)
    assert report.figures["off_ns"] == pytest.approx(9.5 - 7.0 - 0.0625, abs=1e-3)
    assert len(report.notes) == 1 and "lower bound" in report.notes[0]


# SUPPLY AND BIAS

def test_energy_of_square_current():
    shots = typ_shots(idd=12e-3)
    for shot in shots[:2]:
        shot.idd = 20e-3  # lead-in pulses must not count
    record = record_of(shots, lead=2, idle_idd=5e-6)
    energy = measure.energy_per_period(record, record.measured)
    assert energy == pytest.approx(VDD * (12e-3 * 2 * NS + 5e-6 * 4 * NS), rel=1e-3)


def test_energy_needs_the_last_whole_period():
    record = record_of(typ_shots(), lead=2, stop=typ_shots()[-1].t0 + 3.9 * NS)
    with pytest.raises(MeasureError, match="before the last period ends"):
        measure.energy_per_period(record, record.measured)


@pytest.mark.parametrize("taus", [(0.08 * NS, 0.12 * NS), (0.12 * NS, 0.08 * NS)])
def test_bias_settling(taus):
    shots = [Shot(t0=1.0 * NS, vbi_tau=taus[0], vb_tau=taus[1]),
             Shot(t0=5.0 * NS, vbi_tau=taus[1], vb_tau=taus[0])]
    report = typ_report(shots)
    # vbi falls from 1.2 V to 0.7 V, vb rises from 0 to 0.5 V, both to within 2%
    assert report.figures["vbi_settle_ns"] == pytest.approx(
        max(taus) * math.log(0.5 / 0.014) / NS, abs=1e-3)
    assert report.figures["vb_settle_ns"] == pytest.approx(
        max(taus) * math.log(0.5 / 0.010) / NS, abs=1e-3)


@pytest.mark.parametrize("vci, vcfi, expected", [
    ((0.50, 0.55, 0.5503, 0.5501), (0.6, 0.6, 0.6, 0.6008), 0.8),
    ((0.6, 0.6, 0.6, 0.6008), (0.50, 0.55, 0.5503, 0.5501), 0.8),
    ((0.50, 0.55, 0.5493, 0.5494), (0.6, 0.6, 0.6002, 0.6), 0.7),
])
def test_vc_step_takes_the_largest(vci, vcfi, expected):
    shots = [Shot(t0=(1.0 + 4 * index) * NS, vci=vci[index], vcfi=vcfi[index])
             for index in range(4)]
    report = typ_report(shots, lead=1)
    assert report.figures["vc_step_mv"] == pytest.approx(expected, abs=1e-6)


def kicked_record(shots, kicks, lead=0, hold=False):
    # Each pulse's kick ramps in over 0.1 to 0.3 ns after t0 and holds to t1, where it either
    # drains within 0.2 ns or stays for the next pulse.
    waves = cases.waves(shots)
    time = waves["time"]
    for shot, kick in zip(shots, kicks):
        ramp = np.clip((time - shot.t0 - 0.1 * NS) / (0.2 * NS), 0.0, 1.0)
        drain = 1.0 if hold else np.exp(-np.maximum(time - shot.t1, 0.0) / (0.2 * NS))
        waves["vci"] = waves["vci"] + kick * ramp * drain
    return Record(waves, VDD, lead=lead)


@pytest.mark.parametrize("kicks, signed", [
    ((0.4e-3, -0.7e-3, 0.1e-3), -0.7), ((-0.7e-3, 0.4e-3, 0.1e-3), -0.7),
    ((0.9e-3, -0.7e-3, 0.1e-3), 0.9), ((-0.7e-3, 0.1e-3, 0.9e-3), 0.9),
])
@pytest.mark.parametrize("hold", [False, True])
def test_vc_kick_takes_the_largest(kicks, signed, hold):
    # VC at rest steps by 10 mV between pulses, far more than any kick, so a rest value taken
    # anywhere but at that pulse's own edge reads wrong.
    shots = [Shot(t0=(1.0 + 4 * index) * NS, vci=vc) for index, vc in enumerate((0.55, 0.56, 0.54))]
    record = kicked_record(shots, kicks, hold=hold)
    report = measure.measure_typ(record)
    assert report.figures["vc_kick_mv"] == pytest.approx(abs(signed), abs=1e-4)
    assert report.figures["vc_kick_signed_mv"] == pytest.approx(signed, abs=1e-4)


def test_vc_kick_leaves_out_lead_pulses():
    shots = [Shot(t0=(1.0 + 4 * index) * NS) for index in range(3)]
    record = kicked_record(shots, (-2e-3, 0.3e-3, 0.5e-3), lead=1)
    assert measure.vc_kick(record, record.measured) == pytest.approx(0.5e-3, abs=1e-7)


def test_vc_kick_needs_the_start_of_the_edge():
    # the record begins 20 ps before t0, with the clock already at 18% of the supply
    shots = [Shot(t0=1.0 * NS)]
    record = Record(cases.waves(shots, start=1.0 * NS - 20 * PS), VDD)
    with pytest.raises(MeasureError, match="does not rise through"):
        measure.vc_kick(record, record.pulses)


# POWER-UP

def powerup_shots(gap=30 * NS, after_offset=3.5):
    symbols = ["00", "10", "00", "11", "00", "00"]
    offsets = {0: 25.0, 2: 1.0, 4: -1.0, 5: after_offset}
    shots = cases.sequence(symbols, base_phase=10.0, offsets=offsets)
    shots[0].rise = 0.2 * NS
    shots[-1].t0 = shots[-2].t1 + gap
    return shots


@pytest.mark.parametrize("residual", [(-0.8e-3, 0.5e-3), (0.5e-3, -0.8e-3)])
def test_powerup(residual):
    shots = powerup_shots()
    bumps = [(25 * NS, 30 * NS, 40e-6), (45 * NS, 46 * NS, 10e-6)]
    record = record_of(shots, idle_idd=5e-6, bumps=bumps, offsets=residual)
    report = measure.measure_powerup(record)
    assert report.errors == []
    assert report.figures["first_settle_ns"] == pytest.approx(expected_settling(shots[0]) / NS,
                                                              abs=0.01)
    assert report.figures["idle_ua"] == pytest.approx(6.0, abs=0.01)
    assert report.figures["idle_out_mv"] == pytest.approx(0.8, abs=0.01)
    assert report.figures["idle_phase_dev_deg"] == pytest.approx(3.5, abs=0.05)


def start_of_edge(shot):
    return shot.t0 - 0.4 * cases.CLOCK_RAMP  # 10% of vdd


def test_idle_current_leaves_out_the_next_edge():
    shots = powerup_shots()
    spike = (shots[-1].t0 - 30 * PS, shots[-1].t0, -2e-3)
    record = record_of(shots, idle_idd=5e-6, bumps=[spike])
    assert record.integral("idd", shots[-1].t0 - 10 * NS, shots[-1].t0, "") == pytest.approx(
        -1e-6 * 10 * NS, rel=0.01)
    report = measure.measure_powerup(record)
    assert report.figures["idle_ua"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("centre", [-0.2 * NS, -10.2 * NS])
def test_idle_window_ends_0p2ns_before_the_edge(centre):
    # A 1 mA bump 0.2 ns long, centred on one end of the window, adds half its charge to
    # within one 1 ps sample.
    shots = powerup_shots()
    middle = start_of_edge(shots[-1]) + centre
    record = record_of(shots, idle_idd=5e-6, bumps=[(middle - 0.1 * NS, middle + 0.1 * NS, 1e-3)])
    assert measure.measure_powerup(record).figures["idle_ua"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("begin, end, expected", [(-0.15, 0.0, 0.8), (-0.3, -0.25, 5.8)])
def test_idle_output_window(begin, end, expected):
    shots = powerup_shots()
    waves = cases.waves(shots, offsets=(0.8e-3, 0.5e-3))
    edge = start_of_edge(shots[-1])
    inside = (waves["time"] > edge + begin * NS) & (waves["time"] < edge + end * NS)
    waves["ip"][inside] += 2.5e-3
    waves["in"][inside] -= 2.5e-3
    report = measure.measure_powerup(Record(waves, VDD))
    assert report.figures["idle_out_mv"] == pytest.approx(expected, abs=0.01)


def test_negative_idle_current_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    cases.write_waves(path, cases.waves(powerup_shots(), idle_idd=-0.2e-6, step=5 * PS))
    result = run("powerup", path)
    assert result.returncode != 0
    assert re.search(r"error: idle_ua: mean idd from \S+ to \S+ ns is -0\.2 uA, negative",
                     result.stderr)
    assert list(figures_of(result)) == ["first_settle_ns", "idle_out_mv", "idle_phase_dev_deg"]


def test_powerup_short_idle_fails():
    report = measure.measure_powerup(record_of(powerup_shots(gap=8 * NS)))
    assert {line.split(":")[0] for line in report.errors} == {
        "idle_ua", "idle_out_mv", "idle_phase_dev_deg"}
    assert "first_settle_ns" in report.figures


def test_powerup_needs_an_earlier_pulse_of_the_symbol():
    shots = powerup_shots()
    shots[5].symbol = "01"
    report = measure.measure_powerup(record_of(shots))
    assert any(line.startswith("idle_phase_dev_deg:") for line in report.errors)


def test_powerup_after_leaves_out_the_ramp():
    # From 7 ns on, pulse 2 is the first, so it sets first_settle_ns and leaves the
    # reference, which keeps only pulse 4 at -1 deg.
    shots = powerup_shots()
    shots[2].rise = 0.15 * NS
    record = Record(cases.waves(shots), VDD, after=7 * NS)
    report = measure.measure_powerup(record)
    assert report.errors == []
    assert report.figures["first_settle_ns"] == pytest.approx(expected_settling(shots[2]) / NS,
                                                              abs=1e-3)
    assert report.figures["idle_phase_dev_deg"] == pytest.approx(4.5, abs=0.05)


def test_after_keeps_the_symbols_of_dropped_pulses():
    record = Record(cases.waves(cases.sequence(["00", "11", "10", "01"])), VDD, after=4 * NS)
    assert [pulse.symbol for pulse in record.pulses] == ["11", "10", "01"]
    assert record.pulses[0].previous == "00"


def test_after_past_every_pulse_fails():
    record = Record(cases.waves(cases.sequence(["00", "11"])), VDD, after=20 * NS)
    with pytest.raises(MeasureError, match="no pulse rises after"):
        record.pulses


def test_powerup_without_bits_fails_only_the_phase():
    waves = cases.waves(powerup_shots())
    del waves["b1"]
    report = measure.measure_powerup(Record(waves, VDD))
    assert list(report.figures) == ["first_settle_ns", "idle_ua", "idle_out_mv"]
    assert report.errors == ["idle_phase_dev_deg: record: column b1 is missing"]


def test_powerup_command(tmp_path):
    path = tmp_path / "powerup.txt"
    cases.write_waves(path, cases.waves(powerup_shots(after_offset=-2.0), step=2 * PS))
    result = run("powerup", path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures) == ["first_settle_ns", "idle_ua", "idle_out_mv", "idle_phase_dev_deg"]
    assert figures["idle_ua"] == pytest.approx(5.0, abs=0.01)
    assert figures["idle_phase_dev_deg"] == pytest.approx(-2.0, abs=0.05)

    figures = figures_of(run("powerup", path, "--after", "7n"))
    assert figures["idle_phase_dev_deg"] == pytest.approx(-1.0, abs=0.05)
    assert run("powerup", path, "--after", "7 ns later").returncode != 0


# TYPICAL BENCH

TYP_NAMES = ["symbols_ok", "f_ghz", "f_err_pct", "settle_ns", "phase_err_deg", "prev_dep_deg",
             "quad_deg", "quad_err_deg", "off_ns", "amp_min_mv", "energy_pj", "energy_stage_pj",
             "energy_latch_pj", "energy_bias_pj", "energy_buf_pj", "energy_start_pj",
             "pulse_offset_pct", "f_cw_ghz", "vbi_settle_ns", "vb_settle_ns", "vc_step_mv",
             "vc_kick_mv", "vc_kick_signed_mv", "phase_00_deg", "phase_10_deg", "phase_11_deg",
             "phase_01_deg", "step_10_deg", "step_11_deg", "step_01_deg"]


@pytest.fixture(scope="module")
def typ_file(tmp_path_factory):
    symbols = LEAD + cases.de_bruijn()
    table = {("01", "11"): 2.0, ("10", "11"): -1.0}
    offsets = pair_offsets(symbols, table)
    shots = typ_shots(offsets, idd=12e-3, fall=0, stop=0.2 * NS)
    path = tmp_path_factory.mktemp("typ") / "typ.txt"
    cases.write_waves(path, cases.waves(shots, step=2 * PS))
    return path


def continuous_file(folder, frequency, name="typ_cw.txt"):
    path = folder / name
    shot = Shot(t0=1.0 * NS, width=8 * NS, frequency=frequency)
    cases.write_waves(path, cases.waves([shot], stop=9.5 * NS, step=5 * PS,
                                        columns=("clk", "ip", "in", "qp", "qn")))
    return path


@pytest.fixture(scope="module")
def cw_file(tmp_path_factory):
    return continuous_file(tmp_path_factory.mktemp("cw"), 4.008e9)


def test_typ_command(typ_file, cw_file):
    result = run("typ", typ_file, cw_file, "--lead", 2)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures) == TYP_NAMES
    assert figures["symbols_ok"] == 17
    assert figures["f_ghz"] == pytest.approx(4.0, abs=1e-3)
    assert figures["f_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(expected_settling(Shot(t0=0.0)) / NS, abs=2e-3)
    assert figures["prev_dep_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["quad_deg"] == pytest.approx(-90.0, abs=0.1)
    assert figures["quad_err_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["off_ns"] == pytest.approx(0.261, abs=0.005)
    assert figures["amp_min_mv"] == pytest.approx(300.0, rel=0.01)
    assert figures["energy_pj"] == pytest.approx(28.824, abs=0.03)
    for strap, share in cases.STRAP_SHARES.items():
        assert figures[f"energy_{strap}_pj"] == pytest.approx(share * 28.824, abs=0.01)
    assert figures["pulse_offset_pct"] == pytest.approx(100 * 0.008 / 4.008, abs=0.002)
    assert figures["f_cw_ghz"] == pytest.approx(4.008, abs=1e-4)
    assert figures["vbi_settle_ns"] == pytest.approx(0.08 * math.log(0.5 / 0.014), abs=2e-3)
    assert figures["vc_step_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vc_kick_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_00_deg"] == pytest.approx(40.0, abs=0.3)
    assert figures["step_01_deg"] == pytest.approx(270.0, abs=0.3)


@pytest.mark.parametrize("continuous, offset", [(3.992e9, 0.2004), (4.02e9, 0.4975)])
def test_pulse_offset_either_side(tmp_path, typ_file, continuous, offset):
    figures = figures_of(run("typ", typ_file, continuous_file(tmp_path, continuous), "--lead", 2))
    assert figures["pulse_offset_pct"] == pytest.approx(offset, abs=0.002)


@pytest.mark.parametrize("frequency, error", [(3.9e9, 2.5), (4.1e9, 2.5), (4.06e9, 1.5),
                                              (3.98e9, 0.5)])
def test_frequency_error(frequency, error):
    report = typ_report(cases.sequence(["00", "10", "11", "01"], frequency=frequency))
    assert report.figures["f_err_pct"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("switch, expected", [(1.9, 4.0), (2.3, (4.2 * 0.3 + 4.0 * 6.6) / 6.9)])
def test_continuous_carrier_read_from_2ns(tmp_path, typ_file, switch, expected):
    # The carrier runs at 4.2 GHz up to the switch and at 4.0 GHz after it, so the window of
    # 2.0 to 8.9 ns after t0 sees the faster part only when the switch comes after 2.0 ns.
    path = continuous_file(tmp_path, 4.0e9)
    waves = measure.read_waves(path)
    since = waves["time"] - 1.0 * NS
    cycles = 4.2e9 * np.minimum(since, switch * NS) + 4.0e9 * np.maximum(since - switch * NS, 0)
    envelope = np.hypot(waves["ip"] - waves["in"], waves["qp"] - waves["qn"])
    vi = envelope * np.cos(2 * np.pi * cycles)
    vq = envelope * np.sin(2 * np.pi * cycles)
    waves.update({"ip": 0.6 + vi / 2, "in": 0.6 - vi / 2, "qp": 0.6 + vq / 2, "qn": 0.6 - vq / 2})
    cases.write_waves(path, waves)
    figures = figures_of(run("typ", typ_file, path, "--lead", 2))
    # the window's ends fall on crossings, up to a period inside 2.0 and 8.9 ns
    assert figures["f_cw_ghz"] == pytest.approx(expected, abs=2.5e-3)
    assert figures["pulse_offset_pct"] == pytest.approx(100 * (expected - 4.0) / expected,
                                                        abs=0.07)


def test_typ_command_needs_the_continuous_run(typ_file, tmp_path):
    assert run("typ", typ_file, "--lead", 2).returncode != 0
    dead = tmp_path / "typ_cw.txt"
    dead.write_text((CASES / "ring2g8_8ns.txt").read_text())
    result = run("typ", typ_file, dead, "--lead", 2)
    assert result.returncode != 0
    assert "error: pulse_offset_pct:" in result.stderr
    assert "pulse_offset_pct" not in result.stdout


def test_typ_command_counts_lead_pulses_only_when_asked(typ_file, cw_file):
    figures = figures_of(run("typ", typ_file, cw_file))
    assert figures["symbols_ok"] == 19


@pytest.mark.parametrize("column, failing", [("vcfi", None), ("vci", None),
                                             ("idd_bias", "energy_bias_pj")])
def test_typ_command_missing_column(tmp_path, cw_file, column, failing):
    waves = cases.waves(typ_shots(), step=5 * PS)
    del waves[column]
    path = tmp_path / "typ.txt"
    cases.write_waves(path, waves)
    result = run("typ", path, cw_file, "--lead", 2)
    assert result.returncode != 0
    assert f"column {column} is missing" in result.stderr
    if failing is None:
        # a column that every figure needs stops the whole record
        assert result.stdout == ""
    else:
        # a supply strap stops its own figure only
        assert re.search(rf"error: {failing}: \S+typ.txt: column {column} is missing",
                         result.stderr)
        assert "energy_stage_pj" in result.stdout


def test_typ_command_reports_a_figure_it_cannot_compute(tmp_path, cw_file):
    path = tmp_path / "short.txt"
    cases.write_waves(path, cases.waves(typ_shots(), step=5 * PS, stop=typ_shots()[-1].t1 + 1 * NS))
    result = run("typ", path, cw_file, "--lead", 2)
    assert result.returncode != 0
    assert "error: energy_pj:" in result.stderr
    assert "energy_pj" not in result.stdout


# CIRCULAR STATISTICS

def test_circular_helpers():
    assert measure.wrap(190.0) == pytest.approx(-170.0)
    assert measure.wrap(-190.0) == pytest.approx(170.0)
    assert abs(measure.circular_mean([179.0, -179.0])) == pytest.approx(180.0)
    assert measure.circular_mean([350.0, 20.0]) == pytest.approx(5.0)
    assert measure.circular_spread([350.0, 10.0, 5.0]) == pytest.approx(20.0)
    assert measure.circular_spread([10.0, 5.0, 350.0]) == pytest.approx(20.0)
    assert measure.circular_spread([0.0, 90.0, 200.0]) == pytest.approx(200.0)
    assert measure.circular_spread([42.0]) == 0.0
    with pytest.raises(MeasureError):
        measure.circular_mean([0.0, 180.0])


# RECORD SPAN

def test_span_allows_rounding_at_the_end():
    record = measure.load(CASES / "f2g8_2ns.txt", VDD)
    end = record.time[-1]
    record.check_span(record.time[0], end + 1e-24, "rounding")
    with pytest.raises(MeasureError, match=r"needs .* ns, record holds"):
        record.check_span(record.time[0], end + 1e-12, "one ps beyond")


def test_turn_off_at_the_end_of_the_record():
    # The last pulse's search ends a quarter period before the record's end, and its envelope
    # window then reaches the end exactly.
    shots = [Shot(t0=1.0 * NS), Shot(t0=5.0 * NS)]
    waves = cases.waves(shots, stop=5.0 * NS + 2.0 * NS + 5.0 * NS, step=1 * PS)
    record = Record(waves, VDD)
    pulse = record.pulses[-1]
    end = record.time[-1] - 0.25 / measure.carrier_frequency(record, pulse)
    assert end + 0.25 / measure.carrier_frequency(record, pulse) >= record.time[-1]
    off, stayed_low = measure.turn_off_time(record, pulse)
    assert stayed_low
    assert 0.0 < off < 1.0 * NS


# COMPLEX AMPLITUDE AND EVM

@pytest.mark.parametrize("phase", [0.0, 37.0, -120.0])
def test_complex_amplitude_of_a_clean_pulse(phase):
    record = record_of([Shot(t0=1 * NS, phase=phase, amplitude=0.3)])
    pulse = record.pulses[0]
    value = measure.complex_amplitude(record, pulse)
    assert abs(value) == pytest.approx(measure.amplitude(record, pulse, record.vi, "vI"), rel=0.01)
    assert math.degrees(np.angle(value)) == pytest.approx(phase, abs=0.2)
    assert math.degrees(np.angle(value)) == pytest.approx(measure.phase(record, pulse))


def ideal_points(symbols, gain=1.0, turn=0.0):
    return [gain * np.exp(1j * math.radians(measure.IDEAL_STEP[symbol] + turn))
            for symbol in symbols]


def test_evm_is_zero_after_common_gain_and_phase():
    symbols = ["00", "10", "11", "01"] * 5
    assert measure.error_vector_magnitude(ideal_points(symbols, 0.37, 61.0), symbols) \
        == pytest.approx(0.0, abs=1e-9)


def test_evm_of_one_symbol_turned():
    symbols = ["00", "10", "11", "01"] * 25
    values = ideal_points(symbols)
    turned = [value * np.exp(1j * math.radians(4.0)) if symbol == "10" else value
              for value, symbol in zip(values, symbols)]
    evm = measure.error_vector_magnitude(turned, symbols)
    # a quarter of the points off by 4 degrees, less what the common phase takes out
    assert 2.5 < evm < 2 * math.sin(math.radians(2.0)) * 100
    assert evm == pytest.approx(100 * math.sqrt(3) / 4 * 2 * math.sin(math.radians(2.0)), rel=0.02)


@pytest.mark.parametrize("values, symbols, message", [
    ([1 + 0j], ["00", "10"], "complex amplitudes for 2 symbols"),
    ([], [], "complex amplitudes"),
    ([1 + 0j], ["02"], "unknown symbols"),
    ([0j, 0j], ["00", "11"], "no common part"),
])
def test_evm_refuses_bad_input(values, symbols, message):
    with pytest.raises(MeasureError, match=message):
        measure.error_vector_magnitude(values, symbols)


# RING

def test_ring_reads_one_pulse():
    figures = figures_of(run("ring", CASES / "f4g6_8ns.txt"))
    assert figures["f_ghz"] == pytest.approx(4.600, abs=1e-3)
    assert figures["quad_err_deg"] == pytest.approx(0.0, abs=0.1)


def test_ring_fails_without_a_carrier():
    result = run("ring", CASES / "ring2g8_8ns.txt")
    assert result.returncode != 0
    assert "error: f_ghz:" in result.stderr
    assert run("ring", CASES / "f4g6_8ns.txt", CASES / "f2g8_8ns.txt").returncode != 0


# SUPPLY PUSH

def push_file(folder, name, frequency, vdd):
    path = folder / name
    shot = Shot(t0=1.0 * NS, width=8 * NS, frequency=frequency)
    cases.write_waves(path, cases.waves([shot], stop=9.5 * NS, step=5 * PS, vdd=vdd,
                                        columns=("clk", "ip", "in", "qp", "qn", "vdd")))
    return path


@pytest.mark.parametrize("own, stepped, signed", [
    ((4.0e9, 1.2), (4.1e9, 1.3), 2.5),
    ((4.1e9, 1.32), (4.0e9, 1.22), -100 * 0.1 / 4.1),
    ((4.0e9, 1.08), (3.98e9, 1.18), -0.5),
])
def test_push(tmp_path, own, stepped, signed):
    paths = [push_file(tmp_path, "push.txt", *own), push_file(tmp_path, "push_step.txt", *stepped)]
    result = run("push", *paths, vdd=own[1])
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures) == ["push_pct", "push_signed_pct", "f_ghz", "f_step_ghz"]
    assert figures["push_pct"] == pytest.approx(abs(signed), abs=1e-3)
    assert figures["push_signed_pct"] == pytest.approx(signed, abs=1e-3)
    assert figures["f_ghz"] == pytest.approx(own[0] / 1e9, abs=1e-4)
    assert figures["f_step_ghz"] == pytest.approx(stepped[0] / 1e9, abs=1e-4)


def test_push_reads_the_stepped_clock_at_its_own_supply(tmp_path):
    own = measure.load(push_file(tmp_path, "push.txt", 4.0e9, 1.08), 1.08)
    stepped = measure.load_at_own_supply(push_file(tmp_path, "push_step.txt", 4.0e9, 1.18))
    assert stepped.vdd == pytest.approx(1.18)
    assert stepped.pulses[0].t0 == pytest.approx(own.pulses[0].t0, abs=0.01 * PS)


@pytest.mark.parametrize("change, message", [
    ("not_stepped", "is not stepped"),
    ("wrong_supply", "clock read against 1.2 V"),
    ("no_vdd", "column vdd is missing"),
    ("wandering_vdd", "not one supply"),
    ("dead", "rising zero crossings"),
    ("garbled", "does not increase"),
    ("missing", "No such file"),
])
def test_push_fails(tmp_path, change, message):
    own = push_file(tmp_path, "push.txt", 4.0e9, 1.2)
    stepped = push_file(tmp_path, "push_step.txt", 4.1e9, 1.3)
    if change == "not_stepped":
        stepped = push_file(tmp_path, "push_step.txt", 4.1e9, 1.2)
    elif change == "wrong_supply":
        own = push_file(tmp_path, "push.txt", 4.0e9, 1.32)
    elif change == "no_vdd":
        stepped = CASES / "f4g6_8ns.txt"
    elif change == "wandering_vdd":
        waves = measure.read_waves(stepped)
        waves["vdd"] = waves["vdd"] + 0.01 * (waves["time"] > 5 * NS)
        cases.write_waves(stepped, waves)
    elif change == "dead":
        waves = measure.read_waves(CASES / "ring2g8_8ns.txt")
        waves["vdd"] = np.full_like(waves["time"], 1.2)
        cases.write_waves(own, waves)
    elif change == "garbled":
        stepped = CASES / "bad_time_order.txt"
    else:
        stepped = tmp_path / "no_such_file.txt"
    result = run("push", own, stepped)
    assert result.returncode != 0
    assert message in result.stderr
    assert "push_pct" not in result.stdout


# TOP OF THE RANGE UNDER MISMATCH

def test_mctop_with_a_carrier():
    result = run("mctop", CASES / "f4g6_8ns.txt")
    assert result.returncode == 0, result.stderr
    assert figures_of(result) == {"dead": 0, "f_ghz": pytest.approx(4.600, abs=1e-3)}


def test_mctop_without_a_carrier():
    result = run("mctop", CASES / "ring2g8_8ns.txt")
    assert result.returncode == 0, result.stderr
    assert figures_of(result) == {"dead": 1}
    assert "note: no sustained carrier" in result.stdout


@pytest.mark.parametrize("name", BROKEN_IN_FILE + ["bad_missing_column.txt", "no_such_file.txt"])
def test_mctop_unread_record_fails(name):
    result = run("mctop", CASES / name)
    assert result.returncode != 0
    assert "dead" not in figures_of(result)


def test_mctop_needs_one_pulse(tmp_path):
    path = tmp_path / "mctop.txt"
    shots = [Shot(t0=1.0 * NS, width=3 * NS), Shot(t0=5.0 * NS, width=3 * NS)]
    cases.write_waves(path, cases.waves(shots, step=5 * PS,
                                        columns=("clk", "ip", "in", "qp", "qn")))
    result = run("mctop", path)
    assert result.returncode != 0
    assert "expected one" in result.stderr
    assert result.stdout == ""
    assert run("mctop", CASES / "f4g6_8ns.txt", CASES / "f4g6_8ns.txt").returncode != 0
