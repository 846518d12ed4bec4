# ----------------------------------------------------------------------------
# test_model_records.py    model records arithmetic and inputs
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_records as records  # noqa: E402

CASES  = ROOT / "tests" / "cases" / "model_records"
DESIGN = ROOT / "tests" / "cases" / "model" / "model_params.svh"


# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------
def test_worst_keeps_sign():
    assert records.worst([1.0, -3.0, 2.0]) == -3.0
    assert records.worst([0.5, 2.5, -1.0]) == 2.5


def test_worst_tie_in_both_orders():
    assert records.worst([3.0, -3.0]) == 3.0
    assert records.worst([-3.0, 3.0]) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_refuses_bad_values(values):
    with pytest.raises(records.RecordError):
        records.worst(values)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def bowed(range_index, bow_v=0.0, offset_v=0.0, gain=1.0):
    dc = records.ramp(range_index)
    middle = records.REST_PF
    half = records.SPAN_PF[range_index]
    bow = bow_v * (1.0 - ((dc - middle) / half) ** 2)
    return dc, gain * records.ideal_output(range_index, dc) + offset_v + bow


@pytest.mark.parametrize("range_index", [0, 1])
def test_ideal_line_has_no_error(range_index):
    result = records.linearity(range_index, *bowed(range_index))
    assert result["full_scale_v"] == pytest.approx(0.8)
    assert result["worst_ideal_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_end_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_dnl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_design_transfer():
    # 0.8 V/pF in the 0.5 pF range, 0.2 V/pF in the 2 pF range, zero at Ddac
    zero = records.dac_pf(records.HELD_CODE)
    assert zero == pytest.approx(2.0 * 31.0 * 4.71e-3)
    assert records.ideal_output(0, zero + 0.1) == pytest.approx(0.08)
    assert records.ideal_output(1, zero + 0.1) == pytest.approx(0.02)


@pytest.mark.parametrize("range_index", [0, 1])
def test_known_bow(range_index):
    bow_v, offset_v = 2e-3, 1e-3
    result = records.linearity(range_index, *bowed(range_index, bow_v, offset_v))
    assert result["worst_end_mv"] == pytest.approx(2.0, rel=1e-9)
    assert result["worst_end_pct"] == pytest.approx(2e-3 / 0.8 * 100.0, rel=1e-9)
    assert result["worst_ideal_mv"] == pytest.approx(3.0, rel=1e-9)
    assert result["worst_ideal_pct"] == pytest.approx(3e-3 / 0.8 * 100.0, rel=1e-9)

    # a parabola's step is its slope at the step's middle; the first and the
    # last step are the steepest, of equal size and opposite sign
    half = records.SPAN_PF[range_index]
    step = 2.0 * half / (records.POINTS - 1)
    slope = 2.0 * bow_v * (half - step / 2.0) / half ** 2
    expected = slope / (records.VEXC_V / records.FEEDBACK_PF[range_index]) * 100.0
    assert result["dnl_pct"][0] == pytest.approx(expected, rel=1e-6)
    assert result["dnl_pct"][-1] == pytest.approx(-expected, rel=1e-6)
    assert result["worst_dnl_pct"] == pytest.approx(expected, rel=1e-6)


def test_reversed_ramp_gives_the_same():
    dc, vout = bowed(0, -1.5e-3, 0.5e-3, gain=1.002)
    forward = records.linearity(0, dc, vout)
    backward = records.linearity(0, dc[::-1], vout[::-1])
    for name in ("worst_ideal_mv", "worst_end_mv", "worst_dnl_pct", "gain_error_pct"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-12)
    assert forward["worst_end_mv"] == pytest.approx(-1.5, rel=1e-9)
    assert forward["gain_error_pct"] == pytest.approx(0.2, rel=1e-9)


def test_gain_error_is_dnl():
    result = records.linearity(1, *bowed(1, gain=0.995))
    assert result["worst_dnl_pct"] == pytest.approx(-0.5, rel=1e-9)
    assert result["worst_end_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dc, vout", [
    ([0.0, 0.1], [0.0, 0.1]),
    ([0.0, 0.1, 0.2], [0.0, 0.1]),
    ([0.0, 0.1, 0.1], [0.0, 0.1, 0.2]),
    ([0.0, 0.1, 0.2], [0.0, float("nan"), 0.2]),
])
def test_bad_ramp_fails(dc, vout):
    with pytest.raises(records.RecordError):
        records.linearity(0, dc, vout)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
def test_ideal_code_rounds():
    # one step is 4 units of imbalance, so the code changes 2 units either
    # side of each code's level
    half = 2.0 * records.UNIT_FF * 1e-3
    level = records.dac_pf(47)
    assert list(records.ideal_code([level - 1e-6, level, level + 1e-6])) == [47, 47, 47]
    assert list(records.ideal_code([level + 0.99 * half, level + 1.01 * half])) == [47, 48]
    assert list(records.ideal_code([level - 1.01 * half, level - 0.99 * half])) == [46, 47]
    assert records.ideal_code([level + half])[0] == 48


def test_ideal_code_is_not_truncated():
    # 0.005 pF lies 0.77 of a step above the level of code 31, where a
    # truncating search stops and the rounding search goes on to 32
    assert records.ideal_code([0.005])[0] == 32
    assert records.ideal_code([-0.005])[0] == 31


def test_ideal_code_at_the_ends():
    half = 2.0 * records.UNIT_FF * 1e-3
    assert list(records.ideal_code([-1.0, 1.0])) == [0, 63]
    assert records.ideal_code([records.dac_pf(0) + 0.99 * half])[0] == 0
    assert records.ideal_code([records.dac_pf(63) - 1.01 * half])[0] == 62


def test_ideal_code_follows_the_unit():
    # 0.1 pF lies 0.81 of a step above the level of code 36 with a 4.71 fF
    # unit and 0.31 of a step above it with a 5.2 fF unit
    assert records.ideal_code([0.1])[0] == 37
    assert records.ideal_code([0.1], unit_ff=5.2)[0] == 36


def test_cases_are_fixed_by_the_seed():
    first = records.calibration_cases(-0.4, 2.0, count=50)
    second = records.calibration_cases(-0.4, 2.0, count=50)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert np.all(np.abs(first[0]) <= records.CASE_SPAN_PF)


def test_calibration_findings():
    # 0.005 pF has the ideal code 32, and 0.1 pF has 37
    imbalance = np.array([0.005, 0.005, 0.005, 0.1])
    offset = np.zeros(4)
    codes = {0: 32, 1: 34, 2: 31}
    outputs = {0: 0.0075, 1: -0.0100, 2: 0.0310}
    summary = records.calibration_summary(imbalance, offset, codes, outputs, [3])
    assert summary["difference"] == {-1: 1, 0: 1, 2: 1}
    assert summary["outside_step"] == 1
    assert summary["over_limit"] == 1
    assert summary["stuck"] == 1
    assert summary["worst_mv"] == pytest.approx(31.0)
    assert summary["greatest_mv"] == pytest.approx(31.0)
    assert summary["least_mv"] == pytest.approx(-10.0)
    assert [case[0] for case in summary["failing"]] == [1, 2, 3]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_parameters_follow_the_file(tmp_path):
    values = records.read_parameters(DESIGN)
    assert values["CF0_PF"] == 0.75 and values["VOS_CMP_MV"] == 0.0
    grown = tmp_path / "model_params.svh"
    grown.write_text(DESIGN.read_text().rstrip() + ",\n    .NEW_TERM   (1.5e-3)\n")
    assert records.read_parameters(grown)["NEW_TERM"] == 1.5e-3


@pytest.mark.parametrize("text", ["    .CF0_PF (0.75\n", "    .CF0_PF (abc)\n", "    .GAIN_VV (nan)\n",
                                  "\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model_params.svh"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_parameters(path)


def test_ramp_points_read():
    rows = records.read_ramp_points(CASES / "ramp_points.txt")
    assert len(rows) == 18
    assert rows[0][:3] == (0, 47, -0.2)


@pytest.mark.parametrize("change", [
    lambda lines: ["range code dc_pf model_v"] + lines[1:],
    lambda lines: lines[:1] + [lines[1] + " 7"] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace("-0.2000", "x")] + lines[2:],
    lambda lines: lines[:3],
])
def test_garbled_ramp_points_fail(tmp_path, change):
    lines = (CASES / "ramp_points.txt").read_text().splitlines()
    path = tmp_path / "ramp_points.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(records.RecordError):
        records.read_ramp_points(path)


def model_folder(runs, corner="typical", status="0", log=None):
    folder = runs / corner / "spec" / "model" / corner
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_params.svh", folder)
    shutil.copy(CASES / "ramp_points.txt", folder)
    (runs / f"{corner}.status").write_text(status + "\n")
    (runs / f"{corner}.time").write_text("230.95 229.33 0.94\n")
    (runs / f"{corner}.log").write_text(log or (CASES / "typical.log").read_text())
    return folder


def comparator_folder(runs, offsets, status="0"):
    for index, value in enumerate(offsets, 1):
        folder = runs / "comparator" / "spec" / "comparator" / f"typical_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"cin_ff = 51.0\noffset_mv = {value}\n")
    (runs / "comparator.status").write_text(status + "\n")
    (runs / "comparator.time").write_text("204.65 202.42 1.77\n")


def test_model_run_read(tmp_path):
    model_folder(tmp_path)
    run = records.model_run(tmp_path, "typical")
    assert run["failure"] is None
    assert run["figures"]["error_mv"] == pytest.approx(1.3387)
    assert run["minutes"] == pytest.approx((229.33 + 0.94) / 60.0)
    assert run["rows"][0].startswith("row model_agreement, met")


def test_model_run_failures(tmp_path):
    assert "has not ended" in records.model_run(tmp_path, "slow")["failure"]
    model_folder(tmp_path, "cold", "1", "model cold: ngspice failed on gain\n")
    assert records.model_run(tmp_path, "cold")["failure"] == "ngspice failed on gain"
    folder = model_folder(tmp_path, "fast", log=(CASES / "typical.log").read_text()
                          .replace("typical", "fast"))
    (folder / "model_params.svh").unlink()
    assert "model_params.svh: missing" in records.model_run(tmp_path, "fast")["failure"]


def test_comparator_offsets(tmp_path):
    offsets = [0.1025 + 0.25 * (index % 5 - 2) for index in range(16)]
    comparator_folder(tmp_path, offsets)
    run = records.comparator_run(tmp_path)
    assert run["failure"] is None
    assert list(run["offsets"].values()) == pytest.approx(offsets)


def test_comparator_missing_sample(tmp_path):
    comparator_folder(tmp_path, [0.1] * 15)
    assert "typical_sample_16" in records.comparator_run(tmp_path)["failure"]


def test_comparator_garbled_offset(tmp_path):
    comparator_folder(tmp_path, ["0.1"] * 15 + ["oops"])
    assert "unreadable" in records.comparator_run(tmp_path)["failure"]


# ----------------------------------------------------------------------------
# Whole record on the model
# ----------------------------------------------------------------------------
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@needs_icarus
def test_record_of_one_corner(tmp_path):
    runs = tmp_path / "runs"
    model_folder(runs)
    comparator_folder(runs, [0.1025 + 0.5 * (index % 7 - 3) for index in range(16)])
    output, figure = tmp_path / "model.md", tmp_path / "model_ramp.png"
    status = records.main(["--runs", str(runs), "--corners", "typical", "--output", str(output),
                           "--figure", str(figure)])
    text = output.read_text()
    assert status == 0
    assert "generated by scripts/model_records.py" in text.splitlines()[2]
    assert "NOT RUN" not in text and "FAILED" not in text
    assert "| typical | 1000 |" in text
    assert 0 < figure.stat().st_size < 80_000


@needs_icarus
def test_record_with_failed_runs(tmp_path):
    runs = tmp_path / "runs"
    model_folder(runs)
    output, figure = tmp_path / "model.md", tmp_path / "model_ramp.png"
    status = records.main(["--runs", str(runs), "--corners", "typical", "slow",
                           "--output", str(output), "--figure", str(figure)])
    text = output.read_text()
    assert status == 1
    assert "| slow | both | **NOT RUN:**" in text
    assert "the comparator's mismatch run gave no offsets" in text
