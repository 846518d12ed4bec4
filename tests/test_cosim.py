# ----------------------------------------------------------------------------
# test_cosim.py    Verilator build of the SAR run under d_cosim
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from waveform import read_vectors  # noqa: E402

DECK = ROOT / "tests" / "cases" / "cosim_smoke.cir"


def test_cosim_search_and_range_change(tmp_path):
    for tool in ("make", "ngspice", "verilator"):
        assert shutil.which(tool) is not None, f"{tool} not found"
    build = subprocess.run(["make", "-C", str(ROOT), "cosim", f"COSIM={tmp_path / 'cosim'}"],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    shutil.copy(tmp_path / "cosim" / "sar_cosim.so", tmp_path / "sar_cosim.so")
    shutil.copy(DECK, tmp_path / "smoke.cir")
    run = subprocess.run(["ngspice", "-b", "smoke.cir"], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr

    time, (clock, code, code_n, ready, calsat, range_sel, strobe) = read_vectors(
        tmp_path / "smoke.txt", 7)
    rises = time[1:][(clock[:-1] < 0.6) & (clock[1:] >= 0.6)]

    def at(vector, moment):
        return vector[np.searchsorted(time, moment)]

    # Edges counted from the reset release at 131 ns, sampled 30 ns after each.
    # The logic sees the release two edges later, through its synchroniser.
    samples = [(at(code, t + 30e-9), at(ready, t + 30e-9) > 0.6, at(strobe, t + 30e-9) > 0.6,
                at(range_sel, t + 30e-9) > 0.6, at(code_n, t + 30e-9),
                at(calsat, t + 30e-9) > 0.6) for t in rises[1:]]
    codes = [round(sample[0]) for sample in samples]
    codes_n = [round(sample[4]) for sample in samples]
    assert codes[:17] == [32] * 17 and codes_n[:17] == [32] * 17
    # A target of 37.7 rounds to 38, where a truncating search ends on 37.
    assert codes[17:24] == [32, 48, 40, 36, 38, 39, 38]
    assert codes_n[17:24] == [31, 47, 39, 35, 37, 38, 38]
    assert [sample[2] for sample in samples[:25]] == [False] * 17 + [True] * 6 + [False] * 2
    assert [sample[1] for sample in samples[:25]] == [False] * 23 + [True] * 2
    assert not any(sample[5] for sample in samples[:31])

    # RANGE rises before edge 30 and reaches range_sel on edge 32, and the
    # target moves beyond the range, so CALSAT rises with READY.
    assert [sample[3] for sample in samples[28:33]] == [False] * 3 + [True] * 2
    assert not samples[31][1]
    assert [sample[2] for sample in samples[31:40]] == [False, False] + [True] * 6 + [False]
    assert [sample[5] for sample in samples[31:40]] == [False] * 8 + [True]
    assert codes[39] == 63 and codes_n[39] == 63 and samples[39][1]
