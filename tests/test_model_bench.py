# ----------------------------------------------------------------------------
# test_model_bench.py    model fit and agreement helpers
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

DESIGN = ROOT / "tests" / "cases" / "model" / "model_params.svh"


# ----------------------------------------------------------------------------
# Settling fit
# ----------------------------------------------------------------------------
def response(tau_ns, tail=0.0, tail_ns=20.0, final=0.4, stop=150.0):
    time_ns = np.arange(0.0, stop, 0.05)
    error = (1.0 - tail) * np.exp(-time_ns / tau_ns) + tail * np.exp(-time_ns / tail_ns)
    return time_ns, final * (1.0 - error)


def test_single_pole_constant():
    fit = bench.fit_settling(*response(3.0))
    assert fit["tau_ns"] == pytest.approx(3.0, rel=0.02)
    assert fit["tail"] == 0.0
    assert fit["final_v"] == pytest.approx(0.4, rel=1e-6)


def test_slow_tail_is_found():
    fit = bench.fit_settling(*response(1.5, tail=0.01, tail_ns=8.0))
    assert fit["tail"] == pytest.approx(0.01, rel=0.1)
    assert fit["tail_ns"] == pytest.approx(8.0, rel=0.1)


def test_negative_step():
    fit = bench.fit_settling(*response(2.0, final=-0.3))
    assert fit["tau_ns"] == pytest.approx(2.0, rel=0.02)


def test_truncated_response_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_settling(*response(3.0, stop=60.0))


def test_unsettled_response_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_settling(*response(60.0))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 1 0 2\nnot numbers\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, 4)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "missing.txt", 4)


# ----------------------------------------------------------------------------
# Offsets and agreement
# ----------------------------------------------------------------------------
def test_offsets_split_into_amplifier_and_charge():
    feedback, summing = (0.75, 3.0), 4.1
    amplifier, charge = 0.4, -1.5
    outputs = tuple(amplifier * (1.0 + summing / cf) + charge / cf for cf in feedback)
    found = bench.split_offsets(outputs, feedback, summing)
    assert found == pytest.approx((amplifier, charge))


def test_worst_error_in_either_order():
    assert bench.worst_error_mv([0.1, -0.2, 0.3], [0.1, -0.203, 0.301]) == pytest.approx(3.0)
    assert bench.worst_error_mv([0.1, -0.203, 0.301], [0.1, -0.2, 0.3]) == pytest.approx(3.0)
    with pytest.raises(bench.BenchError):
        bench.worst_error_mv([0.1], [0.1, 0.2])


def test_figures_skip_garbled_lines():
    found = bench.figures("gain_db = 72.1\ngain_db = nonsense\nnoise\nx = 2e-3\n")
    assert found == {"gain_db": 72.1, "x": 2e-3}
    with pytest.raises(bench.BenchError):
        bench.need(found, "dc_gain_db", "run")


def test_ramp_points():
    assert bench.ramp(0)[0] == pytest.approx(-0.2)
    assert bench.ramp(0)[-1] == pytest.approx(0.8)
    assert bench.ramp(1)[4] == pytest.approx(0.3)
    assert len(bench.ramp(1)) == 9


def test_source_levels_change_in_phi1():
    text = bench.pwl(["0", "0", "1"])
    assert text == "PWL(0 0 275n 0 275.5n 1)"


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def test_model_follows_its_equation(tmp_path):
    # design values, 0.5 pF range: 0.6 V x (0.5 pF - 2 units) / 0.75 pF,
    # less the finite-gain error
    points = [(0, 32, 0.5), (1, 32, 0.5), (0, 31, 0.0)]
    outputs = bench.run_model(points, DESIGN.parent, tmp_path)
    unit = 4.71e-3
    beta0 = 0.75 / (0.75 + 4.05)
    expected0 = 0.6 * (0.5 - 2 * unit) / 0.75 / (1.0 + 1.0 / (3500.0 * beta0))
    assert outputs[0] == pytest.approx(expected0, rel=2e-4)
    assert outputs[1] == pytest.approx(outputs[0] / 4.0, rel=2e-3)
    assert outputs[2] == pytest.approx(0.6 * 2 * unit / 0.75, rel=2e-3)


def test_model_without_points_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_model([], DESIGN.parent, tmp_path)


# ----------------------------------------------------------------------------
# Swing limit
# ----------------------------------------------------------------------------
def transfer(swing, gain_db=72.0, levels=(-0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45)):
    gain = 10.0 ** (gain_db / 20.0)
    return [(v, swing / gain * math.atanh(v / swing)) for v in levels]


def test_swing_limit_of_a_tanh_amplifier():
    assert bench.fit_swing(transfer(0.52), 72.0) == pytest.approx(0.52, rel=1e-3)
    assert bench.fit_swing(transfer(0.4501), 72.0) == pytest.approx(0.4501, rel=1e-3)


def test_linear_amplifier_has_no_swing_limit():
    gain = 10.0 ** (72.0 / 20.0)
    points = [(v, v / gain) for v in (-0.45, 0.0, 0.45)]
    assert bench.fit_swing(points, 72.0) == bench.NO_SWING_LIMIT_V


def test_transfer_without_span_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_swing(transfer(0.5, levels=(-0.1, 0.0, 0.1)), 72.0)


# ----------------------------------------------------------------------------
# Front-end deck
# ----------------------------------------------------------------------------
def test_frontend_deck_holds_both_dac_sides_on_the_code():
    schedule = [(0, 47, 0.3, False), (0, 47, 0.3, True), (0, 31, 0.0, True)]
    text = bench.frontend_deck("deck", "header.spice", "cells.spice", schedule)
    lines = text.splitlines()
    for bit in range(6):
        inp = [line for line in lines if line.startswith(f"Vd{bit} ldp{bit} 0 ")]
        inn = [line for line in lines if line.startswith(f"Vdn{bit} ldn{bit} 0 ")]
        assert len(inp) == 1 and len(inn) == 1
        assert inp[0].split(None, 3)[3] == inn[0].split(None, 3)[3]
    # 47 is 101111 and 31 is 011111, so bit 5 falls and bit 4 rises
    assert "Vd5 ldp5 0 PWL(0 {vdd} 275n {vdd} 275.5n 0)" in lines
    assert "Vdn4 ldn4 0 PWL(0 0 275n 0 275.5n {vdd})" in lines
    assert text.index("spice/capdac.spice") < text.index("spice/frontend.spice")


def test_frontend_deck_solver_settings():
    schedule = [(0, 47, 0.3, False), (0, 47, 0.3, True)]
    lines = bench.frontend_deck("deck", "header.spice", "cells.spice", schedule).splitlines()
    assert ".option reltol=1e-3" in lines
    assert "tran 0.2n 300n 0 0.5n" in lines
    assert lines.index(".option reltol=1e-3") < lines.index(".control")


def test_step_deck_keeps_its_tolerance_and_step():
    text = bench.STEP_DECK.format(cells="", vexc=bench.VEXC_V, stop=bench.STEP_STOP_NS)
    lines = text.splitlines()
    assert not any("reltol" in line for line in lines)
    assert "tran 0.05n 150.0n 0 0.05n" in lines


def test_schedule_keeps_its_warmup_and_balance():
    schedule, balance, points = bench.run_schedule()
    assert len(schedule) == 46
    assert balance == [[25, 26, 27, 28], [42, 43, 44, 45]]
    assert points == list(range(16, 25)) + list(range(33, 42))
    assert [entry[3] for entry in schedule[:16]] == [False] * 12 + [True] * 4
