# ----------------------------------------------------------------------------
# plot_noise.py    output noise density plot of the noise bench
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_post import F_HIGH, F_LOW, band_rms  # noqa: E402
from plot_settling import DPI, SIZE, netlist_note, record_path  # noqa: E402
from waveform import MeasurementError, fail, read_vectors  # noqa: E402

BENCH   = "noise"
RECORD  = "noise_spectrum.txt"


def spectrum(path):
    frequency, (density,) = read_vectors(path, 1)
    try:
        rms = band_rms(frequency, density)
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}")
    return frequency, density, rms


def plot(frequency, density, rms, corner, note, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    inside = (frequency >= F_LOW) & (frequency <= F_HIGH)
    label = f"{corner}, {rms * 1e6:.0f} µV rms from 1 kHz to 1 GHz"
    axes.loglog(frequency[inside], density[inside] * 1e9, color="tab:blue", label=label)
    axes.set_xlim(F_LOW, F_HIGH)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Output noise density (nV/$\sqrt{\mathrm{Hz}}$)")
    title = "Differential output noise, 0.5 pF range, amplification phase"
    source = f"estimate from .noise, {note}" if note else "estimate from .noise"
    axes.set_title(f"{title}\n{source}", fontsize=10)
    axes.grid(True, which="major", alpha=0.5)
    axes.grid(True, which="minor", alpha=0.15)
    axes.legend(loc="lower left", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="output noise density of a noise bench run")
    parser.add_argument("run", help="folder given to signoff sim --out, or its corner folder")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()

    try:
        path = record_path(args.run, BENCH, args.corner, RECORD)
        frequency, density, rms = spectrum(path)
    except MeasurementError as error:
        fail(error)

    try:
        plot(frequency, density, rms, args.corner, netlist_note(path), args.png)
    except OSError as error:
        fail(f"{args.png}: {error.strerror}")
    print(f"{args.png}: {rms * 1e6:.2f} uV rms, {Path(args.png).stat().st_size} bytes")


if __name__ == "__main__":
    main()
