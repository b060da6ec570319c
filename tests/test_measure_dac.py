import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from velkick import measure
from velkick.measure import DAC_CODES, MeasureError

ROOT = Path(__file__).resolve().parents[1]
TYP_TRANSFER = ROOT / "tests" / "cases" / "dac_typ.dat"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
VDD = 1.2
LSB = VDD / 4096
EDGES = (10.025e-9, 610.025e-9)
STOP = 1210e-9


# RECORDS IN NGSPICE'S LAYOUT

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_vc(coarse, fine):
    return VDD * (coarse + fine / 64) / 64


def write_transfer(path, vc=None, resistance=3e3, supply=100e-6, load_step=1e-6):
    if vc is None:
        vc = [ideal_vc(*code) for code in DAC_CODES]
    vc = np.asarray(vc, dtype=float)
    sweep = 0.5 * np.arange(2 * len(vc))
    unloaded_current = -vc / 1e6
    loaded_current = unloaded_current + load_step
    columns = [sweep,
               np.repeat(vc, 2) + np.tile([0.0, 1.0], len(vc)) * resistance * load_step,
               np.full(sweep.size, VDD / 2),
               np.full(sweep.size, supply),
               np.column_stack([unloaded_current, loaded_current]).ravel()]
    return write_table(path, measure.DAC_TRANSFER_COLUMNS, columns)


def write_settle(path, tau=20e-9, stop=STOP):
    time = np.linspace(0.0, stop, 6001)
    rise, fall = EDGES
    step = np.where((time > rise) & (time < fall), VDD, 0.0)
    top, bottom = ideal_vc(63, 0), ideal_vc(0, 0)
    vc = np.full(time.size, bottom)
    up = (time >= rise) & (time < fall)
    vc[up] = top - (top - bottom) * np.exp(-(time[up] - rise) / tau)
    down = time >= fall
    start = top - (top - bottom) * np.exp(-(fall - rise) / tau)
    vc[down] = bottom + (start - bottom) * np.exp(-(time[down] - fall) / tau)
    return write_table(path, measure.DAC_SETTLE_COLUMNS, [time, vc, step])


def write_pins(path, loaded, resistance=200.0, supply=0.1e-6):
    pin = np.arange(0.1, 1.1001, 0.05)
    current = np.where(loaded, 1e-6, 0.0) + np.zeros(pin.size)
    vc = pin + resistance * current
    columns = [pin, vc, vc, pin, pin, np.full(pin.size, supply), current, current]
    return write_table(path, measure.DAC_PIN_COLUMNS, columns)


def records(tmp_path, **transfer):
    transfer_path = write_transfer(tmp_path / "dac.txt", **transfer)
    return [transfer_path, write_settle(tmp_path / "dac_settle.txt"),
            write_pins(tmp_path / "dac_pins.txt", False),
            write_pins(tmp_path / "dac_pins_loaded.txt", True)]


def run(*arguments, vdd=VDD):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    environment.pop("SIGNOFF_VDD", None)
    command = [sys.executable, "-m", "velkick.measure", "dac", *map(str, arguments)]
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


# IDEAL TRANSFER

def test_ideal_transfer(tmp_path):
    result = run(*records(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["min_step_mv"] == pytest.approx(1e3 * LSB, rel=1e-6)
    assert figures["vc_min_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vc_max_v"] == pytest.approx(ideal_vc(63, 63), rel=1e-5)
    assert figures["vcf_v"] == pytest.approx(VDD / 2)
    assert figures["rout_kohm"] == pytest.approx(3.0, rel=1e-6)
    assert figures["string_ua"] == pytest.approx(100.0)
    assert figures["carry_min_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert figures["carry_max_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert figures["pin_ohm"] == pytest.approx(200.0, rel=1e-6)
    assert figures["off_ua"] == pytest.approx(0.1)


def test_settling_of_an_exponential(tmp_path):
    result = run(*records(tmp_path))
    # the falling edge starts 1.18 V away; half a fine step is 0.146 mV
    expected = 20e-9 * math.log((ideal_vc(63, 0) - ideal_vc(0, 0)) / (LSB / 2))
    assert figures_of(result)["settle_ns"] == pytest.approx(expected / 1e-9, rel=2e-3)


def test_typ_record():
    paths = [TYP_TRANSFER, "unused", "unused", "unused"]
    report = measure.measure_dac(*paths, VDD)
    figures = report.figures
    assert figures["min_step_mv"] == pytest.approx(0.3093, abs=1e-4)
    assert figures["rout_kohm"] == pytest.approx(5.880, abs=1e-3)
    assert figures["string_ua"] == pytest.approx(114.8, abs=0.1)
    assert 1.0 < figures["carry_min_lsb"] < figures["carry_max_lsb"] < 10
    assert set(name for name, _ in (line.split(":", 1) for line in report.errors)) == {
        "settle_ns", "pin_ohm", "off_ua"}


# STEPS THAT FAIL

def test_swapped_taps_give_a_falling_step(tmp_path):
    vc = [ideal_vc(*code) for code in DAC_CODES]
    # the lower ends of coarse codes 20 and 21 swapped: 20 is flat on tap 21, 21 spans 20 to 22
    for fine in (0, 31, 63):
        vc[DAC_CODES.index((20, fine))] = ideal_vc(21, 0)
        vc[DAC_CODES.index((21, fine))] = ideal_vc(20, 0) + 2 * fine / 64 * VDD / 64
    result = run(*records(tmp_path, vc=vc))
    assert result.returncode == 1
    assert figures_of(result)["min_step_mv"] == pytest.approx(-1e3 * VDD / 64, rel=1e-6)
    assert "from code (20, 63) to (21, 0)" in result.stdout
    assert "coarse code 20" in result.stderr


def test_fine_span_that_does_not_rise_fails_the_carry(tmp_path):
    vc = [ideal_vc(*code) for code in DAC_CODES]
    vc[DAC_CODES.index((5, 63))] = vc[DAC_CODES.index((5, 0))]
    result = run(*records(tmp_path, vc=vc))
    assert result.returncode == 1
    assert "carry_min_lsb" not in figures_of(result)
    assert "coarse code 5" in result.stderr


# BROKEN RECORDS

@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty file"),
    (lambda text: text.replace("iload", "iout", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "383 sweep points"),
    (lambda text: text.replace(" 5.0000000000e-01", " 6.0000000000e-01", 1), "sweep point 2"),
    (lambda text: text.replace("e-01", "x-01", 1), "non-numeric"),
    (lambda text: text.replace(" 5.0000000000e-01", " nan", 1), "non-finite"),
])
def test_broken_transfer_fails(tmp_path, damage, message):
    paths = records(tmp_path)
    paths[0].write_text(damage(paths[0].read_text()))
    result = run(*paths)
    assert result.returncode == 1
    assert message in result.stderr
    figures = figures_of(result)
    assert "min_step_mv" not in figures and "settle_ns" not in figures
    assert "pin_ohm" in figures


def test_missing_transfer_fails(tmp_path):
    paths = records(tmp_path)
    paths[0].unlink()
    result = run(*paths)
    assert result.returncode == 1
    assert "No such file" in result.stderr


def test_load_step_too_small_fails(tmp_path):
    result = run(*records(tmp_path, load_step=0.1e-6))
    assert result.returncode == 1
    assert "rout_kohm" not in figures_of(result)
    assert "under 0.5 uA" in result.stderr


def test_record_that_ends_unsettled_fails(tmp_path):
    paths = records(tmp_path)
    write_settle(paths[1], tau=200e-9)
    result = run(*paths)
    assert result.returncode == 1
    figures = figures_of(result)
    assert "settle_ns" not in figures and "min_step_mv" in figures
    assert "outside half a fine step" in result.stderr


def test_settle_record_needs_one_step_up_and_down(tmp_path):
    paths = records(tmp_path)
    text = paths[1].read_text().splitlines()
    kept = [line for line in text[1:] if float(line.split()[0]) < 300e-9]
    paths[1].write_text("\n".join(text[:1] + kept) + "\n")
    result = run(*paths)
    assert result.returncode == 1
    assert "rises 1 and falls 0 times" in result.stderr


def test_pin_sweeps_must_match(tmp_path):
    paths = records(tmp_path)
    lines = paths[3].read_text().splitlines()
    paths[3].write_text("\n".join(lines[:-1]) + "\n")
    result = run(*paths)
    assert result.returncode == 1
    assert "pin_ohm" not in figures_of(result)
    assert "different points" in result.stderr


# COMMAND LINE

def test_supply_is_needed(tmp_path):
    result = run(*records(tmp_path), vdd=None)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr


def test_four_records_are_needed(tmp_path):
    result = run(*records(tmp_path)[:3])
    assert result.returncode == 2


def test_only_the_exact_name_reaches_the_dac():
    with pytest.raises(SystemExit):
        measure.main(["dac-typo", "x.txt"])


def test_read_dac_table_needs_two_rows(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vc step\n0 0 0\n")
    with pytest.raises(MeasureError, match="1 data rows"):
        measure.read_dac_table(path, measure.DAC_SETTLE_COLUMNS)
