# ----------------------------------------------------------------------------
# settle_post.py    settling time after the step edge, both ranges
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, fail, read_vectors, run_dir  # noqa: E402

BAND          = 1e-3
FINAL_WINDOW  = 20e-9
MIN_RECORD    = 300e-9
FALL_GUARD    = 1e-9


def last_rising_edge(time, clock):
    middle = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() <= 0:
        raise MeasurementError("clock never moves")
    below = clock[:-1] < middle
    above = clock[1:] >= middle
    crossings = np.nonzero(below & above)[0]
    if crossings.size == 0:
        raise MeasurementError("no rising clock edge")
    index = crossings[-1]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, clock, output, band=BAND):
    """Seconds from the last rising clock edge to the last exit from the band."""
    edge = last_rising_edge(time, clock)
    if time[-1] - edge < MIN_RECORD:
        raise MeasurementError(
            f"record truncated: {(time[-1] - edge) * 1e9:.1f} ns after the edge, "
            f"{MIN_RECORD * 1e9:.0f} ns needed")

    window = time >= time[-1] - FINAL_WINDOW
    final = np.trapezoid(output[window], time[window]) / (time[window][-1] - time[window][0])
    start = float(np.interp(edge, time, output))
    step = final - start
    if step == 0:
        raise MeasurementError("no step at the edge")
    limit = band * abs(step)

    after = np.nonzero(time > edge)[0]
    error = np.abs(output[after] - final)
    if error[-1] > limit:
        raise MeasurementError("output still outside the band at the end of the record")
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return float(time[after[0]] - edge)
    last = outside[-1]
    low, high = error[last], error[last + 1]
    fraction = (low - limit) / (low - high)
    t_low, t_high = time[after[last]], time[after[last + 1]]
    return float(t_low + fraction * (t_high - t_low) - edge)


def step_windows(time, clock, minimum=MIN_RECORD):
    """Index ranges of the record, one for each clock high phase of at least `minimum`.

    Each range runs from the end of the one before to 1 ns ahead of the
    falling edge that closes its long high phase, or to the end of the record.
    """
    middle = 0.5 * (clock.max() + clock.min())
    high = clock >= middle
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falling = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    windows, start = [], 0
    for edge in rising:
        later = falling[falling > edge]
        end = time.size
        if later.size:
            end = int(np.searchsorted(time, time[later[0]] - FALL_GUARD))
        if time[end - 1] - time[edge] >= minimum:
            windows.append((start, end))
            start = end
    return windows


def settle_record(path, count=2):
    """Settling time of each long high phase in a record, in order."""
    time, (clock, output) = read_vectors(path, 2)
    name = Path(path).name
    windows = step_windows(time, clock)
    if len(windows) != count:
        raise MeasurementError(
            f"{name}: {len(windows)} clock high phases of {MIN_RECORD * 1e9:.0f} ns or more, "
            f"expected {count}")
    results = []
    for index, (start, end) in enumerate(windows):
        try:
            results.append(settling_time(time[start:end], clock[start:end], output[start:end]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}, step {index}: {error}")
    return results


def main():
    try:
        results = settle_record(run_dir() / "settle.txt")
    except MeasurementError as error:
        fail(error)
    for rng, seconds in enumerate(results):
        print(f"range{rng}_ns = {seconds * 1e9:.3f}")


if __name__ == "__main__":
    main()
