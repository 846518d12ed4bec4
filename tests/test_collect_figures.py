# ----------------------------------------------------------------------------
# test_collect_figures.py    crossing and mismatch figure tables
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from collect_figures import (CollectError, crossing_report, mismatch_report, parse_figures,  # noqa: E402
                             parse_rows, read_run, read_samples, value_text, worst)

ROWS = [{"name": "settling_range1", "figure": "settle.range1_ns", "max": 40, "unit": "ns"},
        {"name": "gain", "figure": "ota_ac.dc_gain_db", "min": 60, "unit": "dB"},
        {"name": "offset", "figure": "convert.offset_after_mv", "max": 30, "samples": 16, "unit": "mV"}]
AIMS = [{"figure": "ota_ac.ugf_hz", "min": 1e8, "unit": "Hz"}]

RUN_LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
No. of Data Rows : 201
dc_gain             =  7.629502e+01
strbmax             =  8.940392e-05 at=  2.604821e-07
qp                  =  1.78467e-13 from=  0.00000e+00 to=  2.00000e-08
qp                  =  -1.77862e-13 from=  0.00000e+00 to=  2.00000e-08
ugf_hz = 7.89341E+08
"""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def write_run(folder, bench, corner, figures, rows, status=0, failure=None):
    stem = folder / corner / bench
    (stem / "spec" / bench / corner).mkdir(parents=True)
    stem.with_suffix(".status").write_text(f"{status}\n")
    stem.with_suffix(".time").write_text("Command exited with non-zero status 1\n12.5 11.0 0.5\n"
                                         if status else "12.5 11.0 0.5\n")
    shown = failure or ", ".join(f"{name}={value}" for name, value in figures.items())
    verdicts = "".join(f"row {name}, {verdict} on the schematic: 1 ns (at most 40) at {corner}\n"
                       for name, verdict in rows.items())
    stem.with_suffix(".log").write_text(f"{bench} {corner}: {shown}\n{verdicts}Not a sign-off.\n")
    if not failure:
        (stem / "spec" / bench / corner / "run.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return stem


def test_figures_of_a_log():
    figures = parse_figures(RUN_LOG)
    assert figures["dc_gain"] == [76.29502]
    assert figures["strbmax"] == [8.940392e-05]
    assert figures["qp"] == [1.78467e-13, -1.77862e-13]
    assert figures["ugf_hz"] == [7.89341e8]
    assert "TEMP" not in figures and "Doing" not in figures


def test_nan_is_kept_as_a_figure():
    assert math.isnan(parse_figures("out_uv = nan\n")["out_uv"][0])


@pytest.mark.parametrize("line", ["out_uv = failed", "out_uv = 4.6.8", "out_uv =", "tq = 1e-9 when= 2"])
def test_garbled_figure_fails(line):
    with pytest.raises(CollectError):
        parse_figures("dc_gain = 61\n" + line + "\n")


def test_row_verdicts():
    rows = parse_rows("row gain, met on the schematic: 76 dB (at least 60) at cold\n"
                      "row settling_range1, missed on the schematic: 65.4 ns (at most 40) at fast_hot\n"
                      "row offset, not measured: all 4 samples at fast gave the same\n")
    assert rows == {"gain": "met", "settling_range1": "missed", "offset": "not measured"}


def test_garbled_row_line_fails():
    with pytest.raises(CollectError):
        parse_rows("row gain met\n")


def test_run_with_a_missed_row(tmp_path):
    stem = write_run(tmp_path, "settle", "fast_hot", {"range1_ns": 65.434}, {"settling_range1": "missed"},
                     status=1)
    run = read_run(stem, "settle", "fast_hot")
    assert run["failure"] is None
    assert run["figures"] == {"range1_ns": [65.434]}
    assert run["rows"] == {"settling_range1": "missed"}
    assert run["cpu"] == pytest.approx(11.5)


def test_failed_run_is_kept(tmp_path):
    stem = write_run(tmp_path, "settle", "cold", {}, {}, status=1,
                     failure="ngspice: timestep too small; see run.log")
    run = read_run(stem, "settle", "cold")
    assert run["failure"].startswith("ngspice: timestep too small")
    assert run["figures"] == {}


def test_run_not_ended_fails(tmp_path):
    stem = write_run(tmp_path, "settle", "cold", {"range1_ns": 30.0}, {})
    stem.with_suffix(".status").unlink()
    with pytest.raises(CollectError):
        read_run(stem, "settle", "cold")


@pytest.mark.parametrize("text", ["", "12.5 s\n", "Command terminated by signal 9\n"])
def test_garbled_time_fails(tmp_path, text):
    stem = write_run(tmp_path, "settle", "cold", {"range1_ns": 30.0}, {})
    stem.with_suffix(".time").write_text(text)
    with pytest.raises(CollectError):
        read_run(stem, "settle", "cold")


# ----------------------------------------------------------------------------
# Crossing report
# ----------------------------------------------------------------------------
def test_crossing_report_marks_misses_and_missing_figures(tmp_path):
    corners = ["cold", "fast_hot"]
    runs = {
        ("settle", "cold"):     write_run(tmp_path, "settle", "cold", {"range1_ns": 35.5},
                                          {"settling_range1": "met"}),
        ("settle", "fast_hot"): write_run(tmp_path, "settle", "fast_hot", {"range1_ns": 65.4},
                                          {"settling_range1": "missed"}, status=1),
        ("ota_ac", "cold"):     write_run(tmp_path, "ota_ac", "cold", {"dc_gain_db": 76.3, "ugf_hz": 7.9e8},
                                          {"gain": "met"}),
        ("ota_ac", "fast_hot"): write_run(tmp_path, "ota_ac", "fast_hot", {"dc_gain_db": 70.1},
                                          {"gain": "met"}),
    }
    results = {key: read_run(stem, *key) for key, stem in runs.items()}
    report = crossing_report(results, corners, ["settle", "ota_ac"], ROWS, AIMS)
    assert "| settling_range1 | settle.range1_ns | <= 40 | ns | 35.5 | **65.4 missed** |" in report["rows"]
    assert "| ota_ac | ugf_hz | 7.9e+08 | MISSING |" in report["figures"]
    assert "MISSING figure: ota_ac.ugf_hz at fast_hot" in report["problems"]
    assert any(problem.startswith("MISSED row: settling_range1 at fast_hot") for problem in report["problems"])
    assert not any("cold" in problem and "MISSED" in problem for problem in report["problems"])


def test_crossing_report_lists_a_failed_run(tmp_path):
    stem = write_run(tmp_path, "ota_ac", "cold", {}, {}, status=1, failure="ngspice: singular matrix; see run.log")
    report = crossing_report({("ota_ac", "cold"): read_run(stem, "ota_ac", "cold")}, ["cold"], ["ota_ac"],
                             ROWS, AIMS)
    assert "| gain | ota_ac.dc_gain_db | >= 60 | dB | FAILED |" in report["rows"]
    assert report["problems"][0].startswith("FAILED run: ota_ac at cold (ngspice: singular matrix")


def test_aim_outside_is_marked(tmp_path):
    stem = write_run(tmp_path, "ota_ac", "cold", {"dc_gain_db": 76.3, "ugf_hz": 5e7}, {"gain": "met"})
    report = crossing_report({("ota_ac", "cold"): read_run(stem, "ota_ac", "cold")}, ["cold"], ["ota_ac"],
                             ROWS, AIMS)
    assert "**5e+07 outside**" in report["aims"]


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [([12.0, 21.0], 1), ([21.0, 12.0], 0)])
def test_worst_against_a_max_is_the_largest(values, expected):
    assert worst({"max": 30}, values) == expected


@pytest.mark.parametrize("values, expected", [([61.0, 75.0], 0), ([75.0, 61.0], 1)])
def test_worst_against_a_min_is_the_smallest(values, expected):
    assert worst({"min": 60}, values) == expected


@pytest.mark.parametrize("values, expected", [([-5.0, 3.0], 0), ([3.0, -5.0], 1)])
def test_worst_without_a_limit_is_the_largest_magnitude(values, expected):
    assert worst({}, values) == expected


def write_samples(folder, corner, offsets, status=0):
    stem = folder / corner / "convert"
    lines = []
    for index, offset in enumerate(offsets, 1):
        sample = stem / "spec" / "convert" / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        if offset is None:
            lines.append(f"convert {corner}_sample_{index}: ngspice: timestep too small; see run.log")
        else:
            (sample / "post.log").write_text(f"offset_after_mv = {offset}\npower_mw = 1.08\n")
    nominal = stem / "spec" / "convert" / corner
    nominal.mkdir(parents=True)
    (nominal / "post.log").write_text("offset_after_mv = 6.4\npower_mw = 1.08\n")
    lines.append(f"convert {corner}: offset_after_mv=6.4, power_mw=1.08")
    lines.append(f"row offset, met on the schematic: 1 mV (at most 30) at {corner}")
    stem.with_suffix(".status").write_text(f"{status}\n")
    stem.with_suffix(".time").write_text("600 590 5\n")
    stem.with_suffix(".log").write_text("\n".join(lines) + "\n")
    return stem


def test_mismatch_worst_and_failed_sample(tmp_path):
    run = read_samples(write_samples(tmp_path, "fast", [11.6, 31.2, None, 7.0]), "convert", "fast", 4)
    report = mismatch_report(run, ROWS, "convert", "fast")
    assert "| offset_after_mv | <= 30 | **31.2 outside** | 2 | 7 | 31.2 |" in report["worst"]
    assert "| offset_after_mv | 6.4 | 11.6 | 31.2 | FAILED | 7 |" in report["samples"]
    assert "FAILED sample 3: ngspice: timestep too small; see run.log" in report["problems"]
    assert any(problem.startswith("OUTSIDE limit: offset at fast") for problem in report["problems"])


def test_mismatch_sample_without_figures_fails(tmp_path):
    stem = write_samples(tmp_path, "cold", [11.6, 12.0])
    (stem / "spec" / "convert" / "cold_sample_2" / "post.log").unlink()
    report = mismatch_report(read_samples(stem, "convert", "cold", 2), ROWS, "convert", "cold")
    assert "FAILED sample 2: no figure printed" in report["problems"]


def test_mismatch_run_that_exits_with_every_row_met_fails(tmp_path):
    stem = write_samples(tmp_path, "cold", [11.6, 12.0], status=1)
    report = mismatch_report(read_samples(stem, "convert", "cold", 2), ROWS, "convert", "cold")
    assert "FAILED run: exit status 1 with every row met" in report["problems"]


def test_mismatch_run_that_exits_on_a_missed_row_is_not_a_failed_run(tmp_path):
    stem = write_samples(tmp_path, "cold", [11.6, 12.0], status=1)
    log = stem.with_suffix(".log")
    log.write_text(log.read_text() + "row power, missed on the schematic: 1.35 mW (at most 1.3) at cold\n")
    report = mismatch_report(read_samples(stem, "convert", "cold", 2), ROWS, "convert", "cold")
    assert not any(problem.startswith("FAILED run") for problem in report["problems"])


def test_row_of_the_typical_corner_is_printed_without_a_verdict(tmp_path):
    rows = [{"name": "power", "figure": "convert.power_mw", "max": 1.3, "unit": "mW", "corners": ["typical"]}]
    stem = write_run(tmp_path, "convert", "cold", {"power_mw": 1.4}, {"power": "missed"}, status=1)
    report = crossing_report({("convert", "cold"): read_run(stem, "convert", "cold")}, ["cold"], ["convert"],
                             rows, [])
    assert "| power | convert.power_mw | <= 1.3 at typical | mW | 1.4 |" in report["rows"]
    assert report["problems"] == []


@pytest.mark.parametrize("values, text", [([0.26618, 0.266181], "0.2662"), ([1.0, 2.0], "1..2"),
                                          ([2.0, 1.0], "1..2")])
def test_repeated_figure_is_shown_as_its_range(values, text):
    assert value_text(values) == text


def test_mismatch_ignores_rows_of_other_corners_and_quoted_rows(tmp_path):
    rows = ROWS + [{"name": "power", "figure": "convert.power_mw", "max": 1.0, "corners": ["typical"]},
                   {"name": "before", "figure": "convert.offset_before_mv", "samples": 16, "stretch": True}]
    stem = write_samples(tmp_path, "fast", [11.6, 12.0])
    log = stem.with_suffix(".log")
    log.write_text(log.read_text() + "row before, measured on the schematic: 270 mV (no limit) at fast sample 1\n")
    report = mismatch_report(read_samples(stem, "convert", "fast", 2), rows, "convert", "fast")
    assert report["problems"] == []
    assert "| power_mw | - | 1.08 | 1 |" in report["worst"]


# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
BUDGETS = """
[[aim]]
figure = "memory.after_ready_error_pct"
max    = 0.05
unit   = "% of FS"

[why]
typical = "typical"
fast    = "fast"
"""


def records_arguments(tmp_path, corners):
    from argparse import Namespace
    budgets = tmp_path / "budgets.toml"
    budgets.write_text(BUDGETS)
    (tmp_path / "runs" / "started").write_text("")
    return Namespace(runs=tmp_path / "runs", corners=corners, benches=["memory"], budgets=budgets,
                     config="signoff/bobrec.toml", command="make records", output=tmp_path / "out.md")


def test_records_mark_a_figure_over_its_budget(tmp_path):
    from collect_figures import records
    write_run(tmp_path / "runs", "memory", "typical", {"after_ready_error_pct": 0.031}, {})
    write_run(tmp_path / "runs", "memory", "fast", {"after_ready_error_pct": 0.18}, {})
    text, problems = records(records_arguments(tmp_path, ["typical", "fast"]))
    assert "| memory.after_ready_error_pct | <= 0.05 | % of FS | 0.031 | **0.18 outside** |" in text
    assert problems == ["OUTSIDE aim: memory.after_ready_error_pct at fast = 0.18 % of FS (<= 0.05)"]
    assert "2 runs took 0.4 CPU minutes" in text


def test_records_need_a_reason_for_each_corner(tmp_path):
    from collect_figures import records
    write_run(tmp_path / "runs", "memory", "slow", {"after_ready_error_pct": 0.02}, {})
    with pytest.raises(CollectError, match="corner slow has no reason"):
        records(records_arguments(tmp_path, ["slow"]))
