# ----------------------------------------------------------------------------
# logic_bench.py    directed SAR testbench, Icarus
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import ROOT, RTL, SimulationError, figure, print_failures, run_bench  # noqa: E402

BENCH = ROOT / "bench" / "sar_tb.sv"


def bench_failures(sources=RTL):
    log = run_bench(BENCH, sources)
    checks = figure(log, "checks")
    if checks == 0:
        raise SimulationError("the testbench made no checks")
    return figure(log, "failures"), log


def main():
    try:
        failures, log = bench_failures()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print_failures(log)
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
