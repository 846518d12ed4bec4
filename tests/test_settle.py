# ----------------------------------------------------------------------------
# test_settle.py    settling time measurement
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from settle_post import kink, probe_figures, settle_record, settling_time  # noqa: E402
from waveform import MeasurementError  # noqa: E402

VDD   = 1.2
EDGE  = 250e-9
FIGURES = ("ns", "kink_pct", "error_40ns_pct", "ocm_40ns_mv", "icm_40ns_mv", "icm_strobe_mv")
DELAY = 2e-9
STEP  = 1e-11


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def clock(time, edge=EDGE, vdd=VDD):
    # 100 ns cycles up to the edge, whose high phase lasts to the end
    level = np.where((time % 100e-9) < 50e-9, vdd, 0.0)
    level[time >= edge - 100e-9] = 0.0
    level[time >= edge] = vdd
    return level


def response(time, start, final, taus, weights, edge=EDGE):
    x = np.clip(time - edge - DELAY, 0.0, None)
    tail = sum(w * np.exp(-x / tau) for tau, w in zip(taus, weights))
    return final + (start - final) * tail


def record(length=500e-9, edge=EDGE):
    return np.arange(0.0, edge + length + STEP / 2, 0.05e-9)


def write(path, time, columns):
    rows = []
    for index in range(time.size):
        fields = []
        for column in columns:
            fields += [f"{time[index]:.8e}", f"{column[index]:.8e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def last_crossing(taus, weights, band=1e-3):
    # bisection on the analytic tail, which decreases monotonically
    low, high = 0.0, 400e-9
    for _ in range(200):
        middle = 0.5 * (low + high)
        tail = sum(w * math.exp(-middle / tau) for tau, w in zip(taus, weights))
        low, high = (middle, high) if abs(tail) > band else (low, middle)
    return DELAY + 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Single pole
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start, final", [(-0.4, 0.4), (0.4, -0.4), (0.05, 0.3)])
def test_single_pole(start, final):
    tau = 5e-9
    time = record()
    measured = settling_time(time, clock(time), response(time, start, final, [tau], [1.0]))
    expected = DELAY + tau * math.log(1000)
    assert measured == pytest.approx(expected, abs=0.1e-9)


def test_edge_is_rising_not_falling():
    # the previous falling edge sits 50 ns earlier and must not be taken
    tau = 3e-9
    time = record()
    level = clock(time)
    assert np.any(np.diff(level) < 0)
    measured = settling_time(time, level, response(time, 0.0, 0.4, [tau], [1.0]))
    assert measured == pytest.approx(DELAY + tau * math.log(1000), abs=0.1e-9)


def test_edge_at_half_of_a_low_supply():
    tau = 4e-9
    time = record()
    slow_clock = np.interp(time, [0, EDGE - 5e-9, EDGE + 5e-9, time[-1]], [0, 0, 1.14, 1.14])
    measured = settling_time(time, slow_clock, response(time, 0.0, -0.4, [tau], [1.0]))
    assert measured == pytest.approx(DELAY + tau * math.log(1000), abs=0.1e-9)


def test_doublet_tail_is_late():
    taus, weights = [2e-9, 30e-9], [0.99, 0.01]
    time = record()
    measured = settling_time(time, clock(time), response(time, -0.4, 0.4, taus, weights))
    expected = last_crossing(taus, weights)
    assert measured > 40e-9
    assert measured == pytest.approx(expected, abs=0.2e-9)


# ----------------------------------------------------------------------------
# Figures 40 ns into the step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start, final, sign", [(-0.4, 0.4, -1), (0.4, -0.4, 1)])
def test_probe_error_keeps_its_sign(start, final, sign):
    tau = 10e-9
    time = record()
    output = response(time, start, final, [tau], [1.0])
    flat = np.zeros(time.size)
    figures = probe_figures(time, clock(time), output, flat, flat)
    expected = sign * 100 * math.exp(-(40e-9 - DELAY) / tau)
    assert figures["error_40ns_pct"] == pytest.approx(expected, rel=5e-3)


def test_probe_common_modes():
    # summing nodes reset to 0.31 V, dipping 20 mV and settling 0.3 mV low
    time = record()
    output = response(time, 0.0, 0.4, [2e-9], [1.0])
    output_cm = response(time, 0.605, 0.6, [20e-9], [1.0])
    input_cm = response(time, 0.31, 0.3097, [5e-9], [1.0]) - 0.02 * np.exp(
        -np.clip(time - EDGE - DELAY, 0.0, None) / 5e-9) * (time > EDGE + DELAY)
    figures = probe_figures(time, clock(time), output, output_cm, input_cm)
    assert figures["ocm_40ns_mv"] == pytest.approx(5 * math.exp(-38 / 20), rel=5e-3)
    assert figures["icm_40ns_mv"] == pytest.approx(
        -0.3 * (1 - math.exp(-38 / 5)) - 20 * math.exp(-38 / 5), rel=5e-3)
    assert figures["icm_strobe_mv"] == pytest.approx(-0.3, rel=1e-3)


def test_probe_common_mode_against_its_own_reset_level():
    # a reference that drifts does not enter: only the change since the edge
    time = record()
    output = response(time, 0.0, 0.4, [2e-9], [1.0])
    flat = np.full(time.size, 0.6)
    for level in (0.29, 0.33):
        input_cm = np.full(time.size, level) + 1e-3 * (time > EDGE + DELAY)
        figures = probe_figures(time, clock(time), output, flat, input_cm)
        assert figures["icm_40ns_mv"] == pytest.approx(1.0, rel=1e-6)
        assert figures["icm_strobe_mv"] == pytest.approx(1.0, rel=1e-6)


def test_probe_measures_from_the_edge():
    # the same tail shifted by 10 ns reads exp(-1) larger
    tau = 10e-9
    time = record()
    flat = np.zeros(time.size)
    early = probe_figures(time, clock(time), response(time, 0, 0.4, [tau], [1.0]), flat, flat)
    late = probe_figures(time, clock(time),
                         response(time, 0, 0.4, [tau], [1.0], edge=EDGE + 10e-9), flat, flat)
    assert late["error_40ns_pct"] / early["error_40ns_pct"] == pytest.approx(math.e, rel=1e-3)


# ----------------------------------------------------------------------------
# Kink after the band is entered
# ----------------------------------------------------------------------------
def with_step(time, output, at, size):
    # an abrupt step of the output `at` after the edge, as a switch would give
    return output + size * (time >= EDGE + at)


def test_clean_settling_has_no_kink():
    time = record()
    for start, final in ((-0.4, 0.4), (0.4, -0.4)):
        output = response(time, start, final, [4e-9], [1.0])
        assert kink(time, clock(time), output) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("size", [100e-6, -100e-6])
def test_kink_known_step(size):
    # 100 uV of 0.4 V is 0.025 % of full scale, whichever way it goes,
    # 60 ns into the step where the tail has long died away
    time = record()
    output = with_step(time, response(time, 0.0, 0.4, [3e-9], [1.0]), 60e-9, size)
    assert kink(time, clock(time), output) == pytest.approx(0.025, rel=1e-2)


def test_kink_during_the_tail():
    # the same step 30 ns in, inside the band, where the tail still moves
    time = record()
    output = with_step(time, response(time, 0.0, 0.4, [3e-9], [1.0]), 30e-9, 100e-6)
    assert kink(time, clock(time), output) == pytest.approx(0.025, abs=0.002)


def test_kink_against_full_scale_not_step():
    # the same 40 uV step reads 0.01 % after a half-scale step too
    time = record()
    output = with_step(time, response(time, 0.0, 0.2, [3e-9], [1.0]), 80e-9, 40e-6)
    assert kink(time, clock(time), output) == pytest.approx(0.01, rel=1e-2)


@pytest.mark.parametrize("first, second", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_kink_takes_the_larger_step(first, second):
    time = record()
    output = response(time, 0.0, 0.4, [3e-9], [1.0])
    output = with_step(time, output, 50e-9, first)
    output = with_step(time, output, 120e-9, -second)
    assert kink(time, clock(time), output) == pytest.approx(100 * 60e-6 / 0.4, rel=1e-2)


def test_kink_ignores_steps_before_the_band():
    # a 2 mV step 5 ns in lies outside the 0.1 % band and does not count
    time = record()
    output = with_step(time, response(time, 0.0, 0.4, [3e-9], [1.0]), 5e-9, 2e-3)
    assert kink(time, clock(time), output) == pytest.approx(0.0, abs=1e-9)


def test_kink_ignores_ringing_through_the_band():
    # this response crosses its final value 10 ns in, long before it stays,
    # and the overshoot of 2.7 mV after that crossing must not count
    time = record()
    x = np.clip(time - EDGE - DELAY, 0.0, None)
    output = 0.4 - 0.4 * np.exp(-x / 3e-9) * np.cos(2 * np.pi * x / 40e-9)
    assert kink(time, clock(time), output) < 1e-3


def test_kink_fails_without_a_step():
    time = record()
    with pytest.raises(MeasurementError, match="no step"):
        kink(time, clock(time), np.full(time.size, 0.1))


def test_kink_fails_on_truncated_record():
    time = record(length=200e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        kink(time, clock(time), response(time, 0.0, 0.4, [3e-9], [1.0]))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_truncated_record_fails():
    time = record(length=200e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        settling_time(time, clock(time), response(time, 0.0, 0.4, [5e-9], [1.0]))


def test_no_rising_edge_fails():
    time = record()
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        settling_time(time, np.full(time.size, VDD) - time, np.zeros(time.size) + time)


def test_drifting_output_fails():
    time = record()
    drift = response(time, 0.0, 0.4, [5e-9], [1.0]) + 1e5 * np.clip(time - EDGE, 0, None)
    with pytest.raises(MeasurementError, match="outside the band"):
        settling_time(time, clock(time), drift)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        settle_record(tmp_path / "settle.txt")


@pytest.mark.parametrize("content", [
    "0 0 0 0 0 0 0 0\n1e-9 1.2 1e-9 0.1 1e-9 0.6 1e-9 oops\n",
    "0 0 0 0 0 0 0\n1e-9 1.2 1e-9 0.1 1e-9 0.6 1e-9\n",
    "0.0 0.0 0.0 0.0\n1e-9 1.2 1e-9 0.1\n",
    "",
    "Index time v(clk)\n",
])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "settle.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        settle_record(path)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "settle_post.py")],
                          capture_output=True, text=True, cwd=folder, env=environment)


def two_steps(tau0, tau1, second_length=500e-9):
    # range 0 step at EDGE with a 500 ns high phase, then normal cycles and
    # the range 1 step 400 ns after the first high phase ends
    first = record()
    second_edge = first[-1] + 400e-9
    time = np.arange(0.0, second_edge + second_length + STEP / 2, 0.05e-9)
    level = clock(time)
    level[time > first[-1]] = 0.0
    later = time - first[-1]
    normal = (later > 100e-9) & (later < 400e-9) & ((later % 100e-9) < 50e-9)
    level[normal] = VDD
    level[time >= second_edge] = VDD
    output = np.where(time <= first[-1],
                      response(time, -0.4, 0.4, [tau0], [1.0]),
                      response(time, 0.4, -0.4, [tau1], [1.0], edge=second_edge))
    return time, level, output


@pytest.mark.parametrize("tau0, tau1", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_post_prints_both_ranges_in_order(tmp_path, tau0, tau1):
    time, level, output = two_steps(tau0, tau1)
    write(tmp_path / "settle.txt", time, [level, output, 0.6 + 0 * time, 0 * time])
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(lines) == {f"range{rng}_{name}" for rng in (0, 1) for name in FIGURES}
    assert float(lines["range0_ns"]) == pytest.approx(2 + tau0 * 1e9 * math.log(1000), abs=0.1)
    assert float(lines["range1_ns"]) == pytest.approx(2 + tau1 * 1e9 * math.log(1000), abs=0.1)


def test_post_fails_on_truncated_second_step(tmp_path):
    time, level, output = two_steps(5e-9, 3e-9, second_length=200e-9)
    write(tmp_path / "settle.txt", time, [level, output, 0 * time, 0 * time])
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "expected 2" in run.stderr
    assert "range0_ns" not in run.stdout


def test_post_fails_on_missing_record(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "settle.txt" in run.stderr


# ----------------------------------------------------------------------------
# Real wrdata layout
# ----------------------------------------------------------------------------
DECK = """\
RC step for the settling measurement
Vclk clk  0 PWL(0 0 50n 0 50.5n 1.2 100n 1.2 100.5n 0 150n 0 150.5n 1.2 200n 1.2
+ 200.5n 0 250n 0 250.5n 1.2 800n 1.2 800.5n 0 900n 0 900.5n 1.2 1400n 1.2)
R1   clk  outp 5k
C1   outp 0    1p
Vn   outn 0    0
.control
set num_threads=1
tran 0.02n 1400n 0 0.02n
let ocm = 0.5*(v(outp) + v(outn))
let icm = v(outn)
wrdata settle.txt v(clk) v(outp,outn) ocm icm
.endc
.end
"""


def test_ngspice_rc_step(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not found"
    (tmp_path / "rc.cir").write_text(DECK)
    run = subprocess.run([ngspice, "-b", "rc.cir"], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr

    # a 0.5 ns ramp into 5 ns, measured from the ramp's middle
    tau, rise = 5e-9, 0.5e-9
    expected = tau * math.log(1000 * tau / rise * math.expm1(rise / tau)) - rise / 2
    for figures in settle_record(tmp_path / "settle.txt"):
        assert figures["ns"] == pytest.approx(expected * 1e9, abs=0.1)
    post = run_post(tmp_path)
    assert post.returncode == 0, post.stderr
    lines = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert float(lines["range0_ns"]) == pytest.approx(expected * 1e9, abs=0.1)
    assert float(lines["range1_ns"]) == pytest.approx(expected * 1e9, abs=0.1)
