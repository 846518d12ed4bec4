# ----------------------------------------------------------------------------
# test_convert.py    offset, full-scale and ratio figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from convert_post import figures, parse_figures  # noqa: E402
from waveform import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "convert_run.log"

IDEAL = {
    "vrest_before_v": 0.0,
    "vrest_r0_v":     0.0,
    "vpos_r0_v":      0.4,
    "vneg_r0_v":     -0.4,
    "vpos_r1_v":      0.4,
    "vneg_r1_v":     -0.4,
}


def log_text(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_post.py")],
                          capture_output=True, text=True, cwd=folder, env=environment)


def test_ideal_values():
    result = figures(parse_figures(log_text(IDEAL)))
    assert result["offset_before_mv"] == pytest.approx(0.0, abs=1e-12)
    assert result["fs_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_known_values_from_case():
    result = figures(parse_figures(CASE.read_text()))
    gain0 = (0.402 + 0.394) / 1e-12
    gain1 = (0.401 + 0.397) / 4e-12
    assert result["offset_before_mv"] == pytest.approx(84.123)
    assert result["offset_after_mv"] == pytest.approx(4.1)
    assert result["fs_error_pct"] == pytest.approx(0.5)
    assert result["ratio_error_pct"] == pytest.approx(abs(gain0 / gain1 / 4 - 1) * 100)
    assert result["ratio_error_pct"] == pytest.approx(0.2506, abs=1e-3)


@pytest.mark.parametrize("spread0, spread1, worst", [
    (0.792, 0.804, 1.0),
    (0.804, 0.792, 1.0),
    (0.776, 0.796, 3.0),
    (0.796, 0.776, 3.0),
])
def test_worst_range_in_both_orders(spread0, spread1, worst):
    values = dict(IDEAL, vpos_r0_v=spread0 / 2, vneg_r0_v=-spread0 / 2,
                  vpos_r1_v=spread1 / 2, vneg_r1_v=-spread1 / 2)
    assert figures(parse_figures(log_text(values)))["fs_error_pct"] == pytest.approx(worst)


def test_offsets_use_magnitude():
    values = dict(IDEAL, vrest_before_v=-0.0253, vrest_r0_v=-0.0071)
    result = figures(parse_figures(log_text(values)))
    assert result["offset_before_mv"] == pytest.approx(25.3)
    assert result["offset_after_mv"] == pytest.approx(7.1)


def test_missing_name_fails():
    values = dict(IDEAL)
    del values["vneg_r1_v"]
    with pytest.raises(MeasurementError, match="missing vneg_r1_v"):
        parse_figures(log_text(values))


def test_repeat_with_same_value_is_accepted():
    text = log_text(IDEAL) + "vpos_r0_v = 4.000000e-01\n"
    assert parse_figures(text)["vpos_r0_v"] == 0.4


def test_repeat_with_other_value_fails():
    text = log_text(IDEAL) + "vpos_r0_v = 4.100000e-01\n"
    with pytest.raises(MeasurementError, match="printed twice"):
        parse_figures(text)


@pytest.mark.parametrize("token", ["abc", "0.4.1", "", "nan", "inf"])
def test_garbled_value_fails(token):
    text = log_text(IDEAL).replace("vpos_r1_v = 4.000000e-01", f"vpos_r1_v = {token}")
    with pytest.raises(MeasurementError, match="vpos_r1_v"):
        parse_figures(text)


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["offset_before_mv", "offset_after_mv", "fs_error_pct", "ratio_error_pct"]


def test_post_fails_without_log(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "run.log" in run.stderr


def test_post_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text().replace("4.010000e-01", "4.01e-01x"))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "vpos_r1_v" in run.stderr
