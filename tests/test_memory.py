# ----------------------------------------------------------------------------
# test_memory.py    sample memory figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from convert_post import parse_figures  # noqa: E402
from memory_post import NAMES, figures  # noqa: E402
from waveform import MeasurementError  # noqa: E402

SIGNS = {"first": 1, "neg_static": -1, "pos_alternate": 1, "pos_static": 1,
         "neg_alternate": -1, "later": 1, "later_static": 1}


def ideal():
    return {f"{name}_r{rng}_v": 0.4 * sign for rng in (0, 1) for name, sign in SIGNS.items()}


def log_text(values):
    return "\n".join(f"{name} = {value:.7e}" for name, value in values.items()) + "\n"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "memory_post.py")],
                          capture_output=True, text=True, cwd=folder, env=environment)


def test_ideal_values_give_zero():
    result = figures(parse_figures(log_text(ideal()), NAMES))
    for name in ("alternating_error_pct", "from_rest_error_pct", "after_ready_error_pct"):
        assert result[name] == pytest.approx(0.0, abs=1e-12)


def test_known_values():
    values = ideal()
    values["pos_alternate_r0_v"] = 0.4002      # 0.05 %
    values["later_r1_v"] = 0.3998              # 0.05 % low against its run
    values["first_r0_v"] = 0.4004              # 0.1 % above the later sample
    result = figures(parse_figures(log_text(values), NAMES))
    assert result["alternating_r0_pct"] == pytest.approx(0.05)
    assert result["alternating_error_pct"] == pytest.approx(0.05)
    assert result["from_rest_r1_pct"] == pytest.approx(-0.05)
    assert result["from_rest_error_pct"] == pytest.approx(0.05)
    assert result["after_ready_r0_pct"] == pytest.approx(0.1)
    assert result["after_ready_error_pct"] == pytest.approx(0.1)


@pytest.mark.parametrize("first0, first1, worst", [
    (0.4004, 0.3996, 0.1),
    (0.3996, 0.4008, 0.2),
    (0.4008, 0.4004, 0.2),
])
def test_after_ready_worst_of_both_ranges_in_both_orders(first0, first1, worst):
    values = dict(ideal(), first_r0_v=first0, first_r1_v=first1)
    assert figures(parse_figures(log_text(values), NAMES))["after_ready_error_pct"] == \
        pytest.approx(worst)


@pytest.mark.parametrize("positive, negative", [(0.4002, -0.4001), (0.4001, -0.4002)])
def test_alternating_takes_worst_sign_in_both_orders(positive, negative):
    values = dict(ideal(), pos_alternate_r1_v=positive, neg_alternate_r1_v=negative)
    assert figures(parse_figures(log_text(values), NAMES))["alternating_error_pct"] == \
        pytest.approx(0.05)


def test_missing_sample_fails():
    values = ideal()
    del values["later_static_r1_v"]
    with pytest.raises(MeasurementError, match="missing later_static_r1_v"):
        parse_figures(log_text(values), NAMES)


def test_post_prints_worst_figures(tmp_path):
    (tmp_path / "run.log").write_text(log_text(ideal()))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names[-3:] == ["alternating_error_pct", "from_rest_error_pct", "after_ready_error_pct"]


def test_post_fails_without_log(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "run.log" in run.stderr


def test_post_fails_on_garbled_value(tmp_path):
    text = log_text(ideal()).replace("first_r1_v = 4.0000000e-01", "first_r1_v = 4.0e-01x")
    (tmp_path / "run.log").write_text(text)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "first_r1_v" in run.stderr
