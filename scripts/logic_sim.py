# ----------------------------------------------------------------------------
# logic_sim.py    Icarus build and run of the logic testbenches
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = [ROOT / "rtl" / "sar.sv", ROOT / "rtl" / "sar_cosim.sv"]


class SimulationError(Exception):
    pass


def run_bench(bench, sources=RTL):
    """Compiles the sources with one testbench and returns the simulation log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "bench.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
             *map(str, sources), str(bench)],
            capture_output=True, text=True)
        if build.returncode != 0:
            raise SimulationError("iverilog failed:\n" + build.stdout + build.stderr)
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=folder)
        if run.returncode != 0:
            raise SimulationError("vvp failed:\n" + run.stdout + run.stderr)
        return run.stdout


def figure(log, name):
    """Integer figure printed once as `name = N`."""
    values = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"{name} printed {len(values)} times, expected once")
    return int(values[0])


def print_failures(log):
    """The FAIL lines of a testbench log, as the bench printed them."""
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
