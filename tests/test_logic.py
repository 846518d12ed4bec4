# ----------------------------------------------------------------------------
# test_logic.py    SAR testbenches under Icarus and Verilator
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from logic_bench import bench_failures  # noqa: E402
from logic_model import MODEL, model_failures, read_figures  # noqa: E402
from logic_reset import reset_unknowns  # noqa: E402
from logic_sim import SimulationError  # noqa: E402

RESET_LINE = "\n            dac        <= MIDSCALE;\n"
FAULT      = ROOT / "tests" / "faults" / "sar_short_wait.patch"
COSIM      = ROOT / "rtl" / "sar_cosim.sv"


# ----------------------------------------------------------------------------
# Directed testbench and reset test, Icarus
# ----------------------------------------------------------------------------
# The directed testbench counts edges from the release at the pin, so every
# calibration after reset waits the two edges of the reset synchroniser on
# top of the 16-cycle wait.
def test_directed_bench_passes():
    failures, log = bench_failures()
    assert failures == 0, log


def test_reset_leaves_no_unknown_output():
    assert reset_unknowns() == 0


def test_reset_bench_counts_unknowns(tmp_path):
    # A copy without the code's reset value must leave the six DAC bits of
    # each side unknown, since the INN side's trials follow the INP code.
    source = (ROOT / "rtl" / "sar.sv").read_text()
    assert source.count(RESET_LINE) == 1
    broken = tmp_path / "sar.sv"
    broken.write_text(source.replace(RESET_LINE, "\n"))
    assert reset_unknowns([broken, COSIM]) == 12


def test_reset_bench_counts_an_unreset_calsat(tmp_path):
    source = (ROOT / "rtl" / "sar.sv").read_text()
    line = "\n            calsat     <= 1'b0;\n"
    assert source.count(line) == 1
    broken = tmp_path / "sar.sv"
    broken.write_text(source.replace(line, "\n"))
    assert reset_unknowns([broken, COSIM]) == 1


def test_reset_bench_counts_unknowns_of_an_unreset_synchroniser(tmp_path):
    source = (ROOT / "rtl" / "sar.sv").read_text()
    line = "            reset_stages <= 2'b00;\n"
    assert source.count(line) == 1
    broken = tmp_path / "sar.sv"
    broken.write_text(source.replace(line, "            ;\n"))
    assert reset_unknowns([broken, COSIM]) > 0


# A search that truncates, with the INN side equal to the INP side in every
# trial, and a CALSAT that sees one end of the range only.
MUTANTS = {
    "truncating": [("dac_n     <= decided - 6'd1;", "dac_n     <= decided;"),
                   ("dac_n     <= MIDSCALE - 6'd1;", "dac_n     <= MIDSCALE;")],
    "calsat_top_only": [("(decided == LOWEST) || (decided == HIGHEST)",
                         "(decided == HIGHEST)")],
}


def mutant(tmp_path, name):
    source = (ROOT / "rtl" / "sar.sv").read_text()
    for old, new in MUTANTS[name]:
        assert source.count(old) == 1, old
        source = source.replace(old, new)
    broken = tmp_path / "sar.sv"
    broken.write_text(source)
    return broken


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_directed_bench_catches_a_search_mutant(tmp_path, name):
    failures, _ = bench_failures([mutant(tmp_path, name), COSIM])
    assert failures > 0


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_model_bench_catches_a_search_mutant(tmp_path, name):
    failures, checks, log = model_failures([mutant(tmp_path, name), MODEL])
    assert checks > 0 and failures > 0
    expected = "CALSAT against the code" if name.startswith("calsat") else ": code "
    assert expected in log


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


# ----------------------------------------------------------------------------
# Testbench around the model, Verilator
# ----------------------------------------------------------------------------
def test_signoff_script_passes_on_the_design():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_signoff.py")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert not [line for line in lines if line.startswith("FAIL")], run.stdout
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    checks = [int(line.split("=")[1]) for line in lines if line.startswith("checks = ")]
    assert len(checks) == 1 and checks[0] > 1000


def test_model_bench_catches_the_planted_fault(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "sar.sv", tmp_path / "rtl" / "sar.sv")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    failures, checks, log = model_failures([tmp_path / "rtl" / "sar.sv", MODEL])
    assert checks > 0
    assert failures > 0
    assert "READY early" in log


def test_model_bench_unbuildable_source_fails(tmp_path):
    broken = tmp_path / "sar.sv"
    broken.write_text("module sar (\n")
    with pytest.raises(SimulationError):
        model_failures([broken, MODEL])


@pytest.mark.parametrize("log", [
    "checks = 120\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 120\nfailures = 0\nfailures = 0\n",
])
def test_model_bench_log_without_its_figures_fails(log):
    with pytest.raises(SimulationError):
        read_figures(log)
