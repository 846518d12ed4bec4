# ----------------------------------------------------------------------------
# test_noise.py    integrated noise on a bare RC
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

from noise_post import band_rms, noise_file  # noqa: E402
from waveform import MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
R         = 10e3
C         = 1e-12
POLE      = 1 / (2 * math.pi * R * C)

DECK = """\
bare RC output noise
V1 in 0 dc 0 ac 1
R1 in out {r}
C1 out 0 {c}
.control
set num_threads=1
noise v(out) V1 dec 100 1k 1G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
"""


def in_band_rms(f_low=1e3, f_high=1e9):
    # kT/C times the fraction of the Lorentzian between the band edges
    share = 2 / math.pi * (math.atan(f_high / POLE) - math.atan(f_low / POLE))
    return math.sqrt(BOLTZMANN * KELVIN / C * share)


def rc_density(frequency):
    return np.sqrt(4 * BOLTZMANN * KELVIN * R / (1 + (frequency / POLE) ** 2))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_post.py")],
                          capture_output=True, text=True, cwd=folder, env=environment)


def test_analytic_rc_gives_kt_over_c():
    frequency = np.logspace(3, 9, 601)
    rms = band_rms(frequency, rc_density(frequency))
    assert rms == pytest.approx(in_band_rms(), rel=1e-3)
    # the part above 1 GHz is about 1 % of the power, so the band holds 0.5 % less
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / C), rel=0.01)
    assert rms < math.sqrt(BOLTZMANN * KELVIN / C)


def test_wider_record_is_cut_at_the_band():
    frequency = np.logspace(1, 11, 1001)
    assert band_rms(frequency, rc_density(frequency)) == pytest.approx(in_band_rms(), rel=1e-3)


def test_band_not_covered_fails():
    frequency = np.logspace(4, 9, 501)
    with pytest.raises(MeasurementError, match="record covers"):
        band_rms(frequency, rc_density(frequency))
    frequency = np.logspace(3, 8, 501)
    with pytest.raises(MeasurementError, match="record covers"):
        band_rms(frequency, rc_density(frequency))


def test_missing_file_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr


@pytest.mark.parametrize("content", [
    "1e3 1e-8\n1e6 nan\n1e9 1e-10\n",
    "1e3 1e-8\n1e6\n1e9 1e-10\n",
    "1e3 1e-8\n1e6 x\n1e9 1e-10\n",
    "1e3 1e-8 1e3 1e-8\n1e9 1e-10 1e9 1e-10\n",
])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        noise_file(path)


def test_ngspice_rc_noise(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not found"
    (tmp_path / "rc.cir").write_text(DECK.format(r=R, c=C))
    run = subprocess.run([ngspice, "-b", "rc.cir"], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    post = run_post(tmp_path)
    assert post.returncode == 0, post.stderr
    name, value = post.stdout.strip().split(" = ")
    assert name == "out_uv"
    assert float(value) == pytest.approx(in_band_rms() * 1e6, rel=0.005)
