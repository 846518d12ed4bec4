# ----------------------------------------------------------------------------
# plot_settling.py    settling error plot of the settle bench
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle_post import (BAND, PROBE_DELAY, VECTORS, checked_edge,  # noqa: E402
                         final_value, settle_record, step_windows)
from waveform import MeasurementError, fail, read_vectors  # noqa: E402

BENCH   = "settle"
RECORD  = "settle.txt"
RANGES  = ("0.5 pF range", "2 pF range")
COLORS  = ("tab:blue", "tab:orange")
SPAN    = 80e-9
FLOOR   = 1e-4
SIZE    = (7.0, 4.5)
DPI     = 100


def record_path(folder, bench, corner, name):
    """The record in a corner folder, or in DIR/spec/BENCH/CORNER of a signoff run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    for candidate in (folder / name, folder / "spec" / bench / corner / name):
        if candidate.is_file():
            return candidate
    raise MeasurementError(f"{folder}: no {name} of bench {bench} at corner {corner}")


def netlist_note(path):
    """Which cells of the run were extracted, from the heading of its cells.spice."""
    cells = Path(path).parent / "cells.spice"
    if not cells.is_file():
        return None
    extracted = []
    for line in cells.read_text(errors="replace").splitlines():
        if not line.startswith("*"):
            break
        name, _, source = line[1:].strip().partition(",")
        if source.strip().startswith("extracted"):
            extracted.append(name.strip())
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other cells schematic"


def error_traces(path):
    """Time into phi2 and error in % of the final value, one pair per range.

    The legend's times come from settle_post, whose band is taken on the
    step. The step starts from the reset output, within microvolts of zero,
    so both bands agree to the width of the trace.
    """
    time, (clock, output, _, _) = read_vectors(path, VECTORS)
    traces = []
    for start, end in step_windows(time, clock):
        part = slice(start, end)
        edge = checked_edge(time[part], clock[part])
        final = final_value(time[part], output[part])
        if final == 0:
            raise MeasurementError(f"{path.name}: final value of zero")
        after = time[part] > edge
        traces.append((time[part][after] - edge,
                       100 * (output[part][after] - final) / abs(final)))
    return traces


def plot(traces, figures, corner, note, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for (delay, error), result, name, color in zip(traces, figures, RANGES, COLORS):
        shown = delay <= SPAN
        magnitude = np.maximum(np.abs(error[shown]), FLOOR)
        axes.semilogy(delay[shown] * 1e9, magnitude, color=color,
                      label=f"{name}, {result['ns']:.1f} ns to 0.1 %")

    axes.axhline(100 * BAND, color="black", linestyle="--", linewidth=1, label="0.1 % band")
    axes.axvline(PROBE_DELAY * 1e9, color="tab:red", linestyle=":", linewidth=1.5,
                 label=f"{PROBE_DELAY * 1e9:.0f} ns limit")
    axes.set_xlim(0, SPAN * 1e9)
    axes.set_ylim(FLOOR, 200)
    axes.set_xlabel("Time into the amplification phase (ns)")
    axes.set_ylabel("|Error| (% of final value)")
    title = f"Full-scale step settling, differential output, {corner} corner"
    axes.set_title(f"{title}\n{note}" if note else title, fontsize=10)
    axes.grid(True, which="major", alpha=0.5)
    axes.legend(loc="upper right", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="settling error of a settle bench run")
    parser.add_argument("run", help="folder given to signoff sim --out, or its corner folder")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("--corner", default="slow")
    args = parser.parse_args()

    try:
        path = record_path(args.run, BENCH, args.corner, RECORD)
        figures = settle_record(path, count=len(RANGES))
        traces = error_traces(path)
    except MeasurementError as error:
        fail(error)

    try:
        plot(traces, figures, args.corner, netlist_note(path), args.png)
    except OSError as error:
        fail(f"{args.png}: {error.strerror}")
    times = ", ".join(f"{result['ns']:.2f} ns" for result in figures)
    print(f"{args.png}: settling {times}, {Path(args.png).stat().st_size} bytes")


if __name__ == "__main__":
    main()
