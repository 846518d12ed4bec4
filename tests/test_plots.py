# ----------------------------------------------------------------------------
# test_plots.py    datasheet plots from small synthetic runs
# ----------------------------------------------------------------------------
import math
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

SETTLE_RECORD = Path("spec/settle/slow/settle.txt")
NOISE_RECORD  = Path("spec/noise/typical/noise_spectrum.txt")

# settle case: 0.5 ns clock ramps, so the edges sit 0.25 ns into them, and
# single-pole responses of 4 ns and 5 ns that start 1 ns after the ramp
RESPONSE_START = 0.75e-9
TAUS           = (4e-9, 5e-9)

# noise case: 10 kohm and 1 pF at 300.15 K
KT_OVER_C_UV = 1e6 * math.sqrt(1.380649e-23 * 300.15 / 1e-12)

WIDTH, HEIGHT = 700, 450
MAX_BYTES     = 80_000


def run(script, folder, png):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(folder), str(png)],
                          capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def check_png(path):
    assert png_size(path) == (WIDTH, HEIGHT)
    assert path.stat().st_size < MAX_BYTES


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_settling_plot(tmp_path):
    png = tmp_path / "settling.png"
    result = run("plot_settling.py", CASES / "settle", png)
    assert result.returncode == 0, result.stderr
    check_png(png)
    times = [float(value) for value in re.findall(r"([\d.]+) ns", result.stdout)]
    expected = [1e9 * (RESPONSE_START + tau * math.log(1000)) for tau in TAUS]
    assert times == pytest.approx(expected, abs=0.05)


def test_noise_plot(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", CASES / "noise", png)
    assert result.returncode == 0, result.stderr
    check_png(png)
    rms = float(re.search(r"([\d.]+) uV rms", result.stdout).group(1))
    assert rms == pytest.approx(KT_OVER_C_UV, rel=0.01)


def test_corner_folder_is_accepted(tmp_path):
    png = tmp_path / "noise.png"
    result = run("plot_noise.py", (CASES / "noise" / NOISE_RECORD).parent, png)
    assert result.returncode == 0, result.stderr
    assert png.is_file()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("script", ["plot_settling.py", "plot_noise.py"])
@pytest.mark.parametrize("empty", [False, True])
def test_missing_input_fails(tmp_path, script, empty):
    folder = tmp_path / "run"
    if empty:
        folder.mkdir()
    png = tmp_path / "out.png"
    result = run(script, folder, png)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert not png.exists()


def garble(source, record, tmp_path, edit):
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    path = folder / record
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return folder


EDITS = {
    "text":      lambda lines: lines[:5] + ["Index time v(clk)"] + lines[5:],
    "column":    lambda lines: lines[:5] + [lines[5].rsplit(maxsplit=1)[0]] + lines[6:],
    "truncated": lambda lines: lines[:len(lines) // 3],
    "empty":     lambda lines: [],
}


@pytest.mark.parametrize("edit", EDITS)
@pytest.mark.parametrize("script, case, record", [
    ("plot_settling.py", "settle", SETTLE_RECORD),
    ("plot_noise.py",    "noise",  NOISE_RECORD),
])
def test_garbled_input_fails(tmp_path, script, case, record, edit):
    folder = garble(CASES / case, record, tmp_path, EDITS[edit])
    png = tmp_path / "out.png"
    result = run(script, folder, png)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert not png.exists()
