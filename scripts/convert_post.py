# ----------------------------------------------------------------------------
# convert_post.py    offset, full-scale and range-ratio errors
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, fail, run_dir  # noqa: E402

NAMES = ("vrest_before_v", "vrest_r0_v", "vpos_r0_v", "vneg_r0_v", "vpos_r1_v", "vneg_r1_v")

# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------
EXCITATION = 0.6
DELTA_C    = {0: 0.5e-12, 1: 2e-12}
FEEDBACK_C = {0: 0.75e-12, 1: 3e-12}
FULL_SCALE = 0.4


def parse_figures(text, names=NAMES):
    """Values of `name = value` lines; a repeat must carry the same value."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(f"{name}: value {token!r} is not a number")
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: value {token!r} is not finite")
        if name in found and found[name] != value:
            raise MeasurementError(f"{name}: printed twice with {found[name]!r} and {value!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing " + ", ".join(missing))
    return found


def figures(values):
    gain = {}
    error = {}
    for rng in (0, 1):
        spread = values[f"vpos_r{rng}_v"] - values[f"vneg_r{rng}_v"]
        if spread == 0:
            raise MeasurementError(f"range {rng}: no output change between the full-scale points")
        gain[rng] = spread / (2 * DELTA_C[rng])
        ideal = EXCITATION / FEEDBACK_C[rng]
        error[rng] = abs(gain[rng] / ideal - 1) * 100
    return {
        "offset_before_mv": abs(values["vrest_before_v"]) * 1e3,
        "offset_after_mv":  abs(values["vrest_r0_v"]) * 1e3,
        "fs_error_pct":     max(error[0], error[1]),
        "ratio_error_pct":  abs(gain[0] / gain[1] / 4 - 1) * 100,
    }


def main(names=NAMES, reduce=figures):
    """Reads the run's log for `names` and prints what `reduce` makes of them."""
    try:
        log = run_dir() / "run.log"
        if not log.is_file():
            raise MeasurementError("run.log: file missing")
        result = reduce(parse_figures(log.read_text(errors="replace"), names))
    except MeasurementError as error:
        fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
