# ----------------------------------------------------------------------------
# logic_model.py    SAR testbench around the model, Verilator
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import ROOT, SimulationError, figure, print_failures  # noqa: E402

BENCH   = ROOT / "bench" / "sar_model_tb.sv"
MODEL   = ROOT / "model" / "frontend_model.sv"
SOURCES = [ROOT / "rtl" / "sar.sv", MODEL]

# The bench's delays are never zero, so Verilator may drop its #0 scheduling.
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay",
             "--timescale", "1ns/1ps", "-j", "2", "--top-module", "sar_model_tb"]


def run_model_bench(sources=SOURCES, bench=BENCH, parameters=None):
    """Builds the testbench with Verilator in a temporary folder and returns its log."""
    if shutil.which("verilator") is None:
        raise SimulationError("verilator not found")
    overrides = [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    with tempfile.TemporaryDirectory() as folder:
        build = subprocess.run(
            [*VERILATOR, *overrides, "-Mdir", str(Path(folder) / "obj"), "-o", "bench",
             *map(str, sources), str(bench)],
            capture_output=True, text=True, cwd=folder)
        executable = Path(folder) / "obj" / "bench"
        if build.returncode != 0 or not executable.exists():
            raise SimulationError("verilator failed:\n" + build.stdout + build.stderr)
        run = subprocess.run([str(executable)], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0:
            raise SimulationError("the testbench failed:\n" + run.stdout + run.stderr)
        return run.stdout


def read_figures(log):
    """Checks and failures of one run; a run without checks is an error."""
    checks = figure(log, "checks")
    if checks == 0:
        raise SimulationError("the testbench made no checks")
    return checks, figure(log, "failures")


def model_failures(sources=SOURCES, parameters=None):
    log = run_model_bench(sources, parameters=parameters)
    checks, failures = read_figures(log)
    return failures, checks, log


def main():
    try:
        failures, checks, log = model_failures()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print_failures(log)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
