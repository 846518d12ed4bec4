# ----------------------------------------------------------------------------
# logic_signoff.py    model testbench and reset test, one run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_model import model_failures  # noqa: E402
from logic_reset import reset_unknowns  # noqa: E402
from logic_sim import SimulationError, print_failures  # noqa: E402


def main():
    try:
        failures, checks, log = model_failures()
        unknowns = reset_unknowns()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print_failures(log)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
