import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from velkick import model_fit
from velkick.model_fit import FitError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "model/velkick_typ.params"
SUPPLY = 1.2
TARGET_GHZ = 4.0


def nearest_code(params, vdd=SUPPLY):
    """(DC, DF) whose carrier lies nearest the target, by the fit's own equations."""
    gain = params.get("dac_gain", model_fit.DAC_IDEAL["dac_gain"])
    offset = params.get("dac_offset_v", model_fit.DAC_IDEAL["dac_offset_v"])
    codes = np.arange(4096)
    carrier = model_fit.frequency_ghz(params, gain * vdd * codes / 4096 + offset,
                                      gain * vdd * 2048 / 4096 + offset)
    return divmod(int(np.argmin(np.abs(carrier - TARGET_GHZ))), 64)


def icarus(tmp_path, sources, params_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    params = tmp_path / "model.params"
    params.write_text(params_text)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), f'-DVELKICK_PARAMS="{params}"']
                   + [str(source) for source in sources], check=True)
    return subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                          text=True)


def run_cal_bench(tmp_path, params_text):
    result = icarus(tmp_path, [ROOT / "model/velkick_model.sv",
                               ROOT / "benches/velkick_model_cal_tb.sv"], params_text)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    found = re.search(r"nearest [\d.]+ GHz at DC = (\d+), DF = (\d+)", result.stdout)
    assert len(failures) == 1 and found, result.stdout
    return int(failures[0]), (int(found[1]), int(found[2])), result.stdout


# CALIBRATION BENCH

def test_cal_bench_passes_on_the_committed_parameters(tmp_path):
    failures, code, output = run_cal_bench(tmp_path, COMMITTED.read_text())
    assert failures == 0, output
    assert code == nearest_code(model_fit.read_params(COMMITTED))


def test_dac_gain_and_offset_move_the_code(tmp_path):
    text = COMMITTED.read_text() + "dac_gain 0.9\ndac_offset_v 0.02\n"
    failures, code, output = run_cal_bench(tmp_path, text)
    params = model_fit.read_params(COMMITTED)
    assert failures == 0, output
    assert code == nearest_code(dict(params, dac_gain=0.9, dac_offset_v=0.02))
    assert code != nearest_code(params)


# MODEL CHECKS

UNKNOWN_CODES = """`timescale 1ps / 1fs
module unknown_codes;
  logic clk = 1'b0;
  real  vi, vq;
  logic fdiv;
  velkick_model #(.PARAMS(`VELKICK_PARAMS)) macro (
    .clk(clk), .b0(1'b0), .b1(1'b0), .rst_n(1'b1), .vc(0.6), .vcf(0.6), .tsel(1'b1),
    .cal(1'b0), .dc(6'bx), .df(6'd0), .vi(vi), .vq(vq), .fdiv(fdiv));
  initial begin
    #1000 clk = 1'b1;
    #1000 $display("no stop");
    $finish;
  end
endmodule
"""


def test_model_stops_on_unknown_codes_under_tsel(tmp_path):
    bench = tmp_path / "unknown_codes.sv"
    bench.write_text(UNKNOWN_CODES)
    result = icarus(tmp_path, [ROOT / "model/velkick_model.sv", bench], COMMITTED.read_text())
    assert result.returncode != 0
    assert "TSEL high with DC = xxxxxx" in result.stdout + result.stderr


# PARAMETER FILE

def fitted():
    params = model_fit.read_params(COMMITTED)
    phases = {(symbol, prior): params.pop(model_fit.phase_name(symbol, prior))
              for symbol in range(4) for prior in range(4)}
    return params, phases


def test_parameter_file_leaves_out_an_ideal_dac(tmp_path):
    params, phases = fitted()
    model_fit.write_params(tmp_path / "model.params", params, phases, [])
    assert not set(model_fit.DAC_IDEAL) & set(model_fit.read_params(tmp_path / "model.params"))


def test_parameter_file_carries_a_dac_fit(tmp_path):
    params, phases = fitted()
    model_fit.write_params(tmp_path / "model.params",
                           dict(params, dac_gain=0.97, dac_offset_v=-0.004), phases, [])
    values = model_fit.read_params(tmp_path / "model.params")
    assert values["dac_gain"] == pytest.approx(0.97)
    assert values["dac_offset_v"] == pytest.approx(-0.004)


def test_parameter_file_refuses_a_dac_value_that_is_not_finite(tmp_path):
    params, phases = fitted()
    with pytest.raises(FitError, match="dac_gain"):
        model_fit.write_params(tmp_path / "model.params", dict(params, dac_gain=math.inf), phases,
                               [])
