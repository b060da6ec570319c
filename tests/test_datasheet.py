import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)

LIMITS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "tuning_high"
figure = "tune.f_hi_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "settling"
figure = "typ.settle_ns"
max = 1.0
unit = "ns"
"""
BENCHES = """
[[bench]]
name = "typ"
deck = "benches/typ.sp"
post = "measure typ"

[[bench]]
name = "tune"
deck = "benches/tune.sp"
post = "measure tune"
"""
VALUES = {
    ("tuning_high", "typ"): (6.63275, "GHz"),
    ("tuning_high", "slow"): (4.11452, "GHz"),
    ("settling", "typ"): (0.40254, "ns"),
    ("settling", "slow"): (1.2, "ns"),
}
CELLS = "* The cells of bench {bench}\n* vk_core, extracted by Magic\n* vk_bufin\n"
MISMATCH = """
[[spec]]
name = "phase_mismatch"
figure = "mc.phase_err_deg"
max = 8
unit = "deg"
samples = 3
corners = {corners}
"""


def make_records(tmp_path, values=VALUES):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n' + BENCHES)

    records = tmp_path / "records"
    (records / "spec").mkdir(parents=True)
    report = {"verdict": "FAIL", "checks": {"spec": {"status": "fail", "items": [
        {"name": "tuning_high", "status": "fail", "text": "4.11452 GHz (at least 4.5) at slow",
         "pending": "the drawn core's wiring costs the top of the range"},
        {"name": "settling", "status": "fail", "text": "1.2 ns (at most 1) at slow"},
    ]}}}
    (records / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},{unit},schematic" for (row, where), (value, unit)
              in values.items()]
    (records / "spec/values.csv").write_text("\n".join(lines) + "\n")
    for bench in ("typ", "tune"):
        for corner in ("typ", "slow"):
            folder = records / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS.format(bench=bench))
            (folder / "post.log").write_text("f_ghz = 3.98745\n")
            (folder / "run.log").write_text("vc_v = 0.555\n")
    return records, datasheet.Config(config)


def make_mismatch(tmp_path, corners, samples):
    values = dict(VALUES)
    for corner, found in samples.items():
        for index, value in enumerate(found, 1):
            values["phase_mismatch", f"{corner} sample {index}"] = (value, "deg")
    records, _ = make_records(tmp_path, values)
    with open(tmp_path / "limits.toml", "a") as handle:
        handle.write(MISMATCH.format(corners=json.dumps(corners)))
    with open(tmp_path / "config.toml", "a") as handle:
        handle.write('\n[[bench]]\nname = "mc"\ndeck = "benches/mc.sp"\npost = "measure mc"\n')

    report = json.loads((records / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "phase_mismatch", "status": "fail"})
    (records / "report.json").write_text(json.dumps(report))
    for row, where in values:
        if row == "phase_mismatch":
            folder = records / "spec/mc" / where.replace(" ", "_")
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS.format(bench="mc"))
    return records, datasheet.Config(tmp_path / "config.toml")


def rows_of(records, config):
    loaded = datasheet.Records(records, config)
    sheet = datasheet.Sheet(run="a test run", verdict=loaded.verdict,
                            corners=list(config.corners), corner_data=config.corners)
    datasheet.collect_rows(loaded, sheet, datasheet.Sources(loaded))
    return sheet


def write_readme(path):
    path.write_text(f"# Title\n\n## Results\n\n{datasheet.BEGIN}\nold results\n{datasheet.END}\n\n"
                    "## Ports\n\nunchanged text\n")


# MARGINS AND MISSES

def test_margin_and_miss_are_written(tmp_path):
    sheet = rows_of(*make_records(tmp_path))
    text = "\n".join(datasheet.results_table(sheet))

    assert ("| tuning_high | >= 4.5 GHz | 6.63 (2.13) | **4.11, miss by 0.385** | "
            "fail, open item | extracted vk_core |") in text
    assert ("| settling | <= 1 ns | 0.403 (0.597) | **1.20, miss by 0.200** | fail | "
            "extracted vk_core |") in text


def test_failed_rows_are_listed_with_their_reason(tmp_path):
    sheet = rows_of(*make_records(tmp_path))
    text = "\n".join(datasheet.open_items(sheet.rows))

    assert ("- tuning_high fails sign-off. The drawn core's wiring costs the top of the "
            "range.") in text
    assert "- settling fails sign-off. It is not an open item." in text


def test_readme_value_marks_a_miss_only_where_it_misses(tmp_path):
    sheet = rows_of(*make_records(tmp_path))
    text = "\n".join(datasheet.results_table(sheet, margins=False))

    assert "| tuning_high | >= 4.5 GHz | 6.63 | **4.11 (miss)** | extracted vk_core |" in text


# MISMATCH SAMPLES

@pytest.mark.parametrize("corners", [["typ", "slow"], ["slow", "typ"]])
def test_mismatch_corners_keep_their_own_samples(tmp_path, corners):
    samples = {"slow": [8.45, 0.71, 9.2], "typ": [2.5, 3.25, 1.5]}
    sheet = rows_of(*make_mismatch(tmp_path, corners, samples))
    result = sheet.mismatch[0]
    found = sheet.mismatch_samples["phase_mismatch"]
    spans = {"slow": "from 0.710 to 9.20 deg at slow (2 of 3 miss)",
             "typ": "from 1.50 to 3.25 deg at typ (0 of 3 miss)"}

    assert list(found) == corners
    assert datasheet.mismatch_summary(result, found) == (
        "phase_mismatch (mc.phase_err_deg) at 3 fixed-seed mismatch samples a corner runs "
        f"{spans[corners[0]]} and {spans[corners[1]]}, against <= 8 deg.")
    table = datasheet.mismatch_table(result, found)
    assert table[0] == f"| sample | {corners[0]} (deg) | {corners[1]} (deg) |"
    cells = {"slow": "**8.45, miss by 0.450**", "typ": "2.50 (5.50)"}
    assert table[2] == f"| 1 | {cells[corners[0]]} | {cells[corners[1]]} |"
    datasheet.plot_mismatch(result, found, tmp_path / "mismatch.png")
    assert (tmp_path / "mismatch.png").stat().st_size > 0


def test_mismatch_corner_short_of_a_sample_fails(tmp_path):
    samples = {"typ": [2.5, 3.25, 1.5], "slow": [8.45, 0.71]}
    with pytest.raises(datasheet.DatasheetError, match="at slow should hold samples 1 to 3, "
                       "but lacks sample 3"):
        rows_of(*make_mismatch(tmp_path, ["typ", "slow"], samples))


def test_mismatch_at_one_corner_reads_as_before(tmp_path):
    sheet = rows_of(*make_mismatch(tmp_path, ["slow"], {"slow": [8.45, 0.71, 9.2]}))
    result = sheet.mismatch[0]

    assert datasheet.mismatch_summary(result, sheet.mismatch_samples["phase_mismatch"]) == (
        "phase_mismatch (mc.phase_err_deg) at 3 fixed-seed mismatch samples at slow runs from "
        "0.710 to 9.20 deg against <= 8 deg, and 2 of 3 samples miss.")
    assert result.source == "extracted vk_core"


# MISSING AND GARBLED RECORDS

def test_missing_report_fails_clearly(tmp_path, capsys):
    records, _ = make_records(tmp_path)
    (records / "report.json").unlink()
    write_readme(tmp_path / "README.md")
    code = datasheet.main(["--records", str(records), "--run", "a test run",
                           "--config", str(tmp_path / "config.toml"), "--doc", str(tmp_path),
                           "--readme", str(tmp_path / "README.md")])

    assert code == 1
    assert "report.json" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
    assert "old results" in (tmp_path / "README.md").read_text()


def test_missing_corner_value_fails(tmp_path):
    values = {key: value for key, value in VALUES.items() if key != ("settling", "slow")}
    with pytest.raises(datasheet.DatasheetError, match="settling has no value at slow"):
        rows_of(*make_records(tmp_path, values))


def test_garbled_figure_fails(tmp_path):
    records, config = make_records(tmp_path)
    (records / "spec/typ/slow/post.log").write_text("f_ghz = 3.9x\n")
    loaded = datasheet.Records(records, config)

    assert loaded.figure("typ", "typ", "f_ghz") == pytest.approx(3.98745)
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        loaded.figure("typ", "slow", "f_ghz")
    with pytest.raises(datasheet.DatasheetError, match="printed no energy_pj"):
        loaded.figure("typ", "typ", "energy_pj")


# README

def test_readme_keeps_its_other_text(tmp_path):
    write_readme(tmp_path / "README.md")
    text = datasheet.rewrite_readme((tmp_path / "README.md").read_text(), ["new results"])

    assert text == (f"# Title\n\n## Results\n\n{datasheet.BEGIN}\nnew results\n{datasheet.END}\n\n"
                    "## Ports\n\nunchanged text\n")
    with pytest.raises(datasheet.DatasheetError, match="must hold the line"):
        datasheet.rewrite_readme(text.replace(datasheet.END, ""), ["new results"])
