# ----------------------------------------------------------------------------
# logic_reset.py    unknown SAR outputs after reset, Icarus
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import ROOT, RTL, SimulationError, figure, run_bench  # noqa: E402

BENCH = ROOT / "bench" / "sar_reset_tb.sv"


def reset_unknowns(sources=RTL):
    return figure(run_bench(BENCH, sources), "reset_unknowns")


def main():
    try:
        count = reset_unknowns()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"reset_unknowns = {count}")


if __name__ == "__main__":
    main()
