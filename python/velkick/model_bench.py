"""Model bench: the transistors at one corner, the model's fit to them, and the model's figures."""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from . import model_fit
from .measure import MeasureError, NS
from .model_fit import FitError

# 8 ns pulses every 0.2 V of VC, and the fine input at both ends with VC mid-range
TUNING_POINTS = ((0.1, 0.6), (0.3, 0.6), (0.5, 0.6), (0.7, 0.6), (0.9, 0.6), (1.1, 0.6),
                 (0.5, 0.1), (0.5, 1.1))
CHECK_POINT = (model_fit.CHECK_VC, model_fit.CHECK_VCF)
EVM_SYMBOLS = 1000
EVM_LEAD = 2
EVM_CHUNK = 50  # pulses a slice; interpolation over the whole record is slow
WORKERS = 4  # ngspice runs at once, one thread each, each in its own folder
SHIPPED_PARAMS = Path("model/velkick_typ.params")  # written by make model

# The de Bruijn cycle after a 00 sends every ordered pair of symbols once. It is cut into four
# pulse runs of four pulses, each behind two lead-ins: the reset symbol 00 and the symbol that
# precedes its part.
SEQUENCE = ("00", "00", "10", "00", "11", "00", "01", "10", "10", "11", "10", "01", "11", "11",
            "01", "01", "00")
PULSE_RUNS = 4
LEAD = 2


def pulse_runs():
    size = (len(SEQUENCE) - 1) // PULSE_RUNS
    return [("00",) + SEQUENCE[size * part:size * (part + 1) + 1] for part in range(PULSE_RUNS)]

PERIOD_NS = 4.0
FIRST_EDGE_NS = 1.0
EDGE_NS = 0.0625

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

WAVES = ("clk", "b0", "b1", "ip", "in", "qp", "qn")


class BenchError(Exception):
    pass


# DECKS

def without_includes(path):
    # The leaf blocks come from the netlist that signoff hands over.
    return "".join(line for line in path.read_text().splitlines(True)
                   if not line.lower().startswith(".include"))


def circuit(root, header, netlist):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        without_includes(root / "design/velkick.sp"),
        without_includes(root / "design/vk_buf.sp"),
        without_includes(root / "benches/fixture.sp"),
    ])


def write_waves(name):
    lets = [f"let {wave} = v({wave})" for wave in WAVES]
    return lets + [f"linearize {' '.join(WAVES)}", f"wrdata {name} {' '.join(WAVES)}"]


def tuning_deck(body, points, names):
    lines = ["* model bench: 8 ns pulses at each tuning point", body,
             "VCLK clkb 0 0", "VB0 b0s 0 0", "VB1 b1s 0 0",
             "VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})",
             ".control", "set wr_singlescale", "set wr_vecnames", "alterparam tune = 1"]
    for name, (vc, vcf) in zip(names, points):
        lines += [f"alterparam vcset = {vc}", f"alterparam vcf = {vcf}", "reset",
                  "tran 2p 9.5n 0 5p"] + write_waves(f"tune_{name}.txt")
    return "\n".join(lines + [".endc", ".end", ""])


def bit_source(name, bits):
    # each symbol is presented mid-high of the pulse before the one that sends it
    volts = ("0", "{vdd}")
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            at = FIRST_EDGE_NS + PERIOD_NS * (index - 1) + PERIOD_NS / 4
            points += [f"{at:g}n {volts[level]}", f"{at + EDGE_NS:g}n {volts[bit]}"]
            level = bit
    return f"{name} {name.lower()[1:]}s 0 PWL({' '.join(points)})"


def pulse_deck(body, vc, symbols):
    count = len(symbols)
    stop = FIRST_EDGE_NS + PERIOD_NS * count
    lines = ["* model bench: a part of the de Bruijn run at the model's VC for 4 GHz", body,
             f"VCLK clkb 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS:g}n 62.5p 62.5p 1.9375n {PERIOD_NS:g}n "
             f"{count})",
             bit_source("VB0", [int(symbol[0]) for symbol in symbols]),
             bit_source("VB1", [int(symbol[1]) for symbol in symbols]),
             "VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"alterparam vcset = {vc:.6f}", "reset", f"tran 2p {stop:g}n 0 5p"]
    lines += write_waves("pulses.txt")
    return "\n".join(lines + [".endc", ".end", ""])


def run(command, folder, log, what):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text(errors="replace")


def ngspice(jobs, kit):
    """Runs each (folder, deck) at once, one ngspice thread each, and checks every log."""
    running = []
    for folder, deck in jobs:
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
        (folder / "run.sp").write_text(deck)
        log = open(folder / "run.log", "w")
        running.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                      stdout=log, stderr=subprocess.STDOUT)))
    failures = []
    for folder, log, process in running:
        code = process.wait()
        log.close()
        if code != 0:
            failures.append(f"ngspice in {folder} exited with {code}")
            continue
        # ngspice can report an error in a control line and still exit with 0
        for line in (folder / "run.log").read_text(errors="replace").splitlines():
            if line.lower().startswith("error") or "fatal" in line.lower():
                failures.append(f"ngspice in {folder}: {line.strip()}")
                break
    if failures:
        raise BenchError("; ".join(failures))


# TRANSISTOR RECORDS

def frequency_of(path, vdd):
    record = measure.load(path, vdd)
    return measure.carrier_frequency(record, measure.only_pulse(record)) / 1e9


def symbol_index(symbol):
    return 2 * int(symbol[0]) + int(symbol[1])


def envelope_crossing(times, values, level, rising):
    found = measure.crossings(times, values, level, rising)
    if found.size == 0:
        raise MeasureError(f"the mean envelope never {'rises' if rising else 'falls'} "
                           f"through {level:.3g} of its settled value")
    return float(found[0] if rising else found[-1])


def pulse_parameters(records):
    measured = [(record, pulse) for record in records for pulse in record.measured]
    # envelope on a grid from t0, averaged over the pulses, as a share of each settled value
    span = (PERIOD_NS - 0.1) * NS
    offsets = np.linspace(0.0, span, 1301)
    shapes = []
    for record, pulse in measured:
        if record.next_rise(pulse) is None:
            continue
        shapes.append(measure.envelope(record, pulse, pulse.t0 + offsets)
                      / measure.settled_value(record, pulse))
    if not shapes:
        raise MeasureError("no pulse with a following edge to shape the envelope from")
    shape = np.mean(shapes, axis=0)
    high = measured[0][1].t1 - measured[0][1].t0
    rising = offsets < high
    t10 = envelope_crossing(offsets[rising], shape[rising], 0.1, True) / NS
    t90 = envelope_crossing(offsets[rising], shape[rising], 0.9, True) / NS
    delay, rise = model_fit.envelope_times(t10, t90)
    after = offsets >= high
    f90 = envelope_crossing(offsets[after] - high, shape[after], 0.9, False) / NS
    f10 = envelope_crossing(offsets[after] - high, shape[after], 0.1, False) / NS
    off_delay, fall = model_fit.decay_times(f90, f10)

    amp_i = np.mean([measure.amplitude(record, pulse, record.vi, "vI")
                     for record, pulse in measured])
    amp_q = np.mean([measure.amplitude(record, pulse, record.vq, "vQ")
                     for record, pulse in measured])
    quad = measure.circular_mean([offset for record in records
                                  for offset in measure.quadrature_offsets(record,
                                                                           record.measured)])

    phases = {}
    for record, pulse in measured:
        key = (symbol_index(pulse.symbol), symbol_index(pulse.previous))
        phases.setdefault(key, []).append(measure.phase(record, pulse))
    missing = [(s, p) for s in range(4) for p in range(4) if (s, p) not in phases]
    if missing:
        raise MeasureError(f"the pulse runs hold no pulse for {len(missing)} of the 16 pairs of "
                           "symbol and preceding symbol")
    table = {key: measure.circular_mean(values) for key, values in phases.items()}
    return {"delay_ns": delay, "rise_ns": rise, "off_delay_ns": off_delay, "fall_ns": fall,
            "amp_i_mv": 1e3 * amp_i, "amp_q_mv": 1e3 * amp_q, "quad_deg": quad}, table


def prbs_amplitudes(path, vdd):
    """Each pulse's complex amplitude and symbol in the model's PRBS run, in slices."""
    waves = measure.read_waves(path)
    time = waves["time"]
    last = EVM_LEAD + EVM_SYMBOLS  # index of the pulse after the last one
    values, symbols = [], []
    for first in range(EVM_LEAD, last, EVM_CHUNK):
        # each slice starts on the pulse before, so that its first symbol is read as it was sent
        start = (FIRST_EDGE_NS + PERIOD_NS * (first - 1) - PERIOD_NS / 4) * NS
        stop = (FIRST_EDGE_NS + PERIOD_NS * min(first + EVM_CHUNK, last) - PERIOD_NS / 8) * NS
        keep = (time >= start) & (time <= stop)
        record = measure.Record({name: column[keep] for name, column in waves.items()}, vdd,
                                lead=1, open_last=True,
                                source=f"{path} from {start / NS:.1f} ns")
        for pulse in record.measured:
            values.append(measure.complex_amplitude(record, pulse))
            symbols.append(pulse.symbol)
    if len(values) != EVM_SYMBOLS:
        raise BenchError(f"the model's PRBS run gave {len(values)} pulses, not {EVM_SYMBOLS}")
    return values, symbols


# MODEL RUNS

def model_run(root, folder, vdd, vc, vcf, waves, symbols=0, long_pulse=False):
    sources = [root / "model/velkick_model_tb.sv", root / "model/velkick_model.sv",
               root / "rtl/velkick_seq.sv"]
    image = folder / "model_tb.vvp"
    if not image.exists():
        run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources], folder,
            "iverilog.log", "iverilog")
    arguments = ["vvp", "-n", str(image), f"+vdd={vdd}", f"+vc={vc:.6f}", f"+vcf={vcf:.6f}",
                 f"+waves={waves}", f"+symbols={symbols}", f"+long={int(long_pulse)}"]
    run(arguments, folder, waves.replace(".txt", ".log"), "vvp")
    if not (folder / waves).exists():
        raise BenchError(f"the model run wrote no {waves}")


def main(argv=None):
    argparse.ArgumentParser(prog="velkick.model_bench", description=__doc__).parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run the bench through signoff", file=sys.stderr)
        return 1
    root = Path.cwd()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

    try:
        vdd = measure.supply_voltage(None)
        body = circuit(root, header, netlist)

        # transistors: the tuning points, spread over the workers
        groups = [list(range(start, len(TUNING_POINTS), WORKERS)) for start in range(WORKERS)]
        ngspice([(folder / f"tune_{number}",
                  tuning_deck(body, [TUNING_POINTS[index] for index in group], group))
                 for number, group in enumerate(groups)], kit)
        measured = [frequency_of(folder / f"tune_{index % WORKERS}" / f"tune_{index}.txt", vdd)
                    for index in range(len(TUNING_POINTS))]
        for (vc, vcf), value in zip(TUNING_POINTS, measured):
            print(f"tune_{round(vc * 100):03d}_{round(vcf * 100):03d}_ghz = {value:.6g}")
        params = model_fit.fit_frequency(
            [(vc, vcf, value) for (vc, vcf), value in zip(TUNING_POINTS, measured)])
        try:
            vc_carrier = model_fit.coarse_for(params)
        except FitError as error:
            # The runs go on at the end of the range nearer the carrier, so that every figure is
            # still measured; the frequency they run at is printed as f_pulses_ghz.
            vc_carrier = min((0.1, 1.1), key=lambda vc: abs(
                model_fit.frequency_ghz(params, vc, model_fit.CHECK_VCF) - model_fit.CARRIER_GHZ))
            print(f"note: {error}; the pulse runs use VC = {vc_carrier} V")

        # transistors: the pulse runs at the model's VC for the carrier, and the check point
        runs = pulse_runs()
        ngspice([(folder / f"pulses_{part}", pulse_deck(body, vc_carrier, symbols))
                 for part, symbols in enumerate(runs)]
                + [(folder / "check", tuning_deck(body, [CHECK_POINT], ["check"]))], kit)
        f_transistors = frequency_of(folder / "check" / "tune_check.txt", vdd)
        print(f"tune_{round(CHECK_POINT[0] * 100):03d}_{round(CHECK_POINT[1] * 100):03d}_ghz = "
              f"{f_transistors:.6g}")
        records = [measure.load(folder / f"pulses_{part}" / "pulses.txt", vdd, lead=LEAD)
                   for part in range(len(runs))]
        envelope, table = pulse_parameters(records)
        params.update(envelope)
        f_pulses = float(np.mean([measure.mean_frequency(record, record.measured)
                                  for record in records]))

        header_lines = [f"velkick model parameters, corner {corner}, written by the model bench "
                        "(python/velkick/model_bench.py) from the transistor runs beside it",
                        f"fit rms {params['fit_rms_pct']:.3f} %, "
                        f"pulse runs at VC = {vc_carrier:.4f} V"]
        model_fit.write_params(folder / "model.params", params, table, header_lines)

        # the model: the check point, then the PRBS run
        model_run(root, folder, vdd, *CHECK_POINT, "model_check.txt", long_pulse=True)
        f_model = frequency_of(folder / "model_check.txt", vdd)

        # the model with the parameters that the project ships, at the same check point
        shipped = folder / "shipped"
        shipped.mkdir(exist_ok=True)
        shutil.copyfile(root / SHIPPED_PARAMS, shipped / "model.params")
        model_run(root, shipped, vdd, *CHECK_POINT, "model_check.txt", long_pulse=True)
        f_shipped = frequency_of(shipped / "model_check.txt", vdd)
        model_run(root, folder, vdd, vc_carrier, model_fit.CHECK_VCF, "model_prbs.txt",
                  symbols=EVM_SYMBOLS)
        evm = measure.error_vector_magnitude(*prbs_amplitudes(folder / "model_prbs.txt", vdd))
    except (MeasureError, FitError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "freq_err_pct": 100 * abs(f_model - f_transistors) / f_transistors,
        "shipped_freq_err_pct": 100 * abs(f_shipped - f_transistors) / f_transistors,
        "evm_pct": evm,
        "fine_ratio": model_fit.fine_ratio(params),
        "f_model_ghz": f_model,
        "f_transistors_ghz": f_transistors,
        "f_shipped_ghz": f_shipped,
        "vc_carrier_v": vc_carrier,
        "f_pulses_ghz": f_pulses,
        "fit_rms_pct": params["fit_rms_pct"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
