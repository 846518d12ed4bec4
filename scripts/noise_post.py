# ----------------------------------------------------------------------------
# noise_post.py    integrated output noise, 1 kHz to 1 GHz
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, fail, read_vectors, run_dir  # noqa: E402

F_LOW  = 1e3
F_HIGH = 1e9


def band_rms(frequency, density, f_low=F_LOW, f_high=F_HIGH):
    """rms in V of a density in V/sqrt(Hz), trapezoid on the power density."""
    slack = 1e-6
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise MeasurementError(
            f"record covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
            f"not {f_low:.4g} Hz to {f_high:.4g} Hz")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    power = density ** 2

    # points beyond the band are cut at its edges, interpolating on log f
    inside = (frequency > f_low) & (frequency < f_high)
    log_f = np.log(frequency)
    edges = np.interp(np.log([f_low, f_high]), log_f, power)
    f = np.concatenate(([f_low], frequency[inside], [f_high]))
    p = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sqrt(np.trapezoid(p, f)))


def noise_file(path):
    frequency, (density,) = read_vectors(path, 1)
    try:
        return band_rms(frequency, density)
    except MeasurementError as error:
        raise MeasurementError(f"{Path(path).name}: {error}")


def main():
    try:
        rms = noise_file(run_dir() / "noise_spectrum.txt")
    except MeasurementError as error:
        fail(error)
    print(f"out_uv = {rms * 1e6:.2f}")


if __name__ == "__main__":
    main()
