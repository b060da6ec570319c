import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from velkick import model_fit
from velkick.model_fit import FitError

ROOT = Path(__file__).resolve().parents[1]
KNOWN = {"f_max_ghz": 7.0, "f_floor_ghz": 1.4, "f_coarse_ghz": 40.0, "f_fine_ghz": 3.0,
         "v_th": 0.42, "slope_v": 0.05, "knee": 3.0}
GRID = [(0.1, 0.6), (0.3, 0.6), (0.5, 0.6), (0.7, 0.6), (0.9, 0.6), (1.1, 0.6), (0.5, 0.1),
        (0.5, 1.1)]


def known_points(params=KNOWN, grid=GRID):
    return [(vc, vcf, float(model_fit.frequency_ghz(params, vc, vcf))) for vc, vcf in grid]


# FREQUENCY FIT

def test_known_curve_is_fitted_back():
    fitted = model_fit.fit_frequency(known_points())
    for vc in np.linspace(0.1, 1.1, 21):
        for vcf in (0.1, 0.6, 1.1):
            want = model_fit.frequency_ghz(KNOWN, vc, vcf)
            got = model_fit.frequency_ghz(fitted, vc, vcf)
            assert abs(got / want - 1) < 0.01, (vc, vcf, got, want)
    assert fitted["fit_rms_pct"] < 0.1


def test_check_point_is_predicted_not_fitted():
    fitted = model_fit.fit_frequency(known_points())
    want = model_fit.frequency_ghz(KNOWN, 0.6, 0.6)
    assert abs(model_fit.frequency_ghz(fitted, 0.6, 0.6) / want - 1) < 0.01


def test_fit_point_at_check_voltage_is_refused():
    points = known_points(grid=GRID + [(0.6, 0.6)])
    with pytest.raises(FitError, match="VC = 0.6"):
        model_fit.fit_frequency(points)


def test_fit_point_near_check_voltage_is_refused():
    points = known_points(grid=GRID + [(0.6004, 1.1)])
    with pytest.raises(FitError, match="checked"):
        model_fit.fit_frequency(points)


@pytest.mark.parametrize("points, message", [
    ([], "needs"),
    (known_points()[:5], "needs"),
    ([(0.1, 0.6, "fast")] + known_points()[1:], "triples of numbers"),
    ([(0.1, 0.6)] + known_points()[1:], "triples of numbers"),
    ([(0.1, 0.6, float("nan"))] + known_points()[1:], "finite"),
    ([(0.1, 0.6, -1.0)] + known_points()[1:], "positive"),
    (known_points(grid=[(vc, 0.6) for vc in (0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 0.8, 0.9)]), "same VCF"),
    (known_points(grid=[(0.1, vcf) for vcf in (0.1, 0.2, 0.3)] + [(0.9, vcf) for vcf in
                                                                 (0.1, 0.2, 0.3, 0.4, 0.5)]),
     "four values of VC"),
])
def test_garbled_points_fail_clearly(points, message):
    with pytest.raises(FitError, match=message):
        model_fit.fit_frequency(points)


def test_coarse_for_inverts_the_model():
    vc = model_fit.coarse_for(KNOWN, 4.0)
    assert abs(model_fit.frequency_ghz(KNOWN, vc, 0.6) - 4.0) < 1e-6


def test_coarse_for_refuses_a_frequency_out_of_range():
    with pytest.raises(FitError, match="does not hold"):
        model_fit.coarse_for(KNOWN, 12.0)


def test_fine_ratio_follows_the_gains():
    assert model_fit.fine_ratio(KNOWN) == pytest.approx(3.0 / 40.0)
    assert model_fit.fine_ratio(dict(KNOWN, f_fine_ghz=40.0)) == pytest.approx(1.0)


# ENVELOPE

def test_envelope_times_of_a_known_rise():
    delay, tau = 0.12, 0.08
    t10 = delay - tau * math.log(0.9)
    t90 = delay - tau * math.log(0.1)
    assert model_fit.envelope_times(t10, t90) == pytest.approx((delay, tau))


def test_decay_times_of_a_known_fall():
    delay, tau = 0.05, 0.06
    t90 = delay - tau * math.log(0.9)
    t10 = delay - tau * math.log(0.1)
    assert model_fit.decay_times(t90, t10) == pytest.approx((delay, tau))


def test_envelope_out_of_order_fails():
    with pytest.raises(FitError, match="not after"):
        model_fit.envelope_times(0.5, 0.2)


# PARAMETER FILE

def phase_table():
    return {(symbol, prior): 90.0 * symbol + prior for symbol in range(4) for prior in range(4)}


def full_params():
    params = dict(KNOWN, delay_ns=0.1, rise_ns=0.08, off_delay_ns=0.05, fall_ns=0.06,
                  amp_i_mv=1000.0, amp_q_mv=990.0, quad_deg=-90.0)
    return params


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, full_params(), phase_table(), ["test"])
    values = model_fit.read_params(path)
    assert values["f_coarse_ghz"] == pytest.approx(40.0)
    assert values["phase_3_after_1"] == pytest.approx(271.0)
    assert len(values) == len(model_fit.NAMES) + 16


def test_parameter_file_needs_every_phase(tmp_path):
    table = phase_table()
    del table[2, 3]
    with pytest.raises(FitError, match="symbol 2 after symbol 3"):
        model_fit.write_params(tmp_path / "model.params", full_params(), table, [])


def test_parameter_file_needs_finite_values(tmp_path):
    with pytest.raises(FitError, match="rise_ns"):
        model_fit.write_params(tmp_path / "model.params", dict(full_params(), rise_ns=math.nan),
                               phase_table(), [])


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("f_max_ghz seven\n")
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_params(path)


# THE MODEL READS THE FILE

def run_model(tmp_path, text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    (tmp_path / "model.params").write_text(text)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "model/velkick_model_tb.sv"), str(ROOT / "model/velkick_model.sv"),
                    str(ROOT / "rtl/velkick_seq.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), "+vdd=1.2", "+vc=0.6", "+vcf=0.6",
                           "+waves=waves.txt", "+long=1"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_model_runs_on_a_whole_file(tmp_path):
    model_fit.write_params(tmp_path / "whole.params", full_params(), phase_table(), ["test"])
    result = run_model(tmp_path, (tmp_path / "whole.params").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "waves.txt").stat().st_size > 0


def test_model_stops_on_a_missing_parameter(tmp_path):
    model_fit.write_params(tmp_path / "whole.params", full_params(), phase_table(), [])
    text = "".join(line for line in (tmp_path / "whole.params").read_text().splitlines(True)
                   if not line.startswith("knee"))
    result = run_model(tmp_path, text)
    assert result.returncode != 0
    assert "lacks parameter" in result.stdout + result.stderr


def test_model_stops_on_an_unknown_parameter(tmp_path):
    model_fit.write_params(tmp_path / "whole.params", full_params(), phase_table(), [])
    text = (tmp_path / "whole.params").read_text() + "phase_4_after_0 12\n"
    result = run_model(tmp_path, text)
    assert result.returncode != 0
    assert "unknown parameter phase_4_after_0" in result.stdout + result.stderr
