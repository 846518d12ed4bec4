# ----------------------------------------------------------------------------
# test_logic.py    SAR testbenches under Icarus
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from logic_bench import bench_failures  # noqa: E402
from logic_reset import reset_unknowns  # noqa: E402
from logic_sim import SimulationError  # noqa: E402

RESET_LINE = "\n            dac        <= MIDSCALE;\n"


def test_directed_bench_passes():
    failures, log = bench_failures()
    assert failures == 0, log


def test_reset_leaves_no_unknown_output():
    assert reset_unknowns() == 0


def test_reset_bench_counts_unknowns(tmp_path):
    # A copy without the code's reset value must leave all six DAC bits unknown.
    source = (ROOT / "rtl" / "sar.sv").read_text()
    assert source.count(RESET_LINE) == 1
    broken = tmp_path / "sar.sv"
    broken.write_text(source.replace(RESET_LINE, "\n"))
    assert reset_unknowns([broken, ROOT / "rtl" / "sar_cosim.sv"]) == 6


def test_directed_bench_catches_a_short_wait(tmp_path):
    source = (ROOT / "rtl" / "sar.sv").read_text()
    assert "5'd16;" in source
    broken = tmp_path / "sar.sv"
    broken.write_text(source.replace("5'd16;", "5'd15;"))
    failures, _ = bench_failures([broken, ROOT / "rtl" / "sar_cosim.sv"])
    assert failures > 0


def test_unbuildable_source_fails(tmp_path):
    broken = tmp_path / "sar.sv"
    broken.write_text("module sar (\n")
    with pytest.raises(SimulationError):
        reset_unknowns([broken, ROOT / "rtl" / "sar_cosim.sv"])


def test_reset_script_prints_figure():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_reset.py")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "reset_unknowns = 0"
