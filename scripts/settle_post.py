# ----------------------------------------------------------------------------
# settle_post.py    settling time and common modes after the step edge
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
PROBE_DELAY   = 40e-9
FULL_SCALE    = 0.4
KINK_DELTA    = 1e-9
KINK_DWELL    = 5e-9

# clock, differential output, output common mode, summing nodes' common mode
VECTORS = 4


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


def checked_edge(time, clock):
    edge = last_rising_edge(time, clock)
    if time[-1] - edge < MIN_RECORD:
        raise MeasurementError(
            f"record truncated: {(time[-1] - edge) * 1e9:.1f} ns after the edge, "
            f"{MIN_RECORD * 1e9:.0f} ns needed")
    return edge


def final_value(time, vector):
    window = time >= time[-1] - FINAL_WINDOW
    return float(np.trapezoid(vector[window], time[window]) / (time[window][-1] - time[window][0]))


def settling_time(time, clock, output, band=BAND):
    """Seconds from the last rising clock edge to the last exit from the band."""
    edge = checked_edge(time, clock)
    final = final_value(time, output)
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


def probe_figures(time, clock, output, output_cm, input_cm, delay=PROBE_DELAY):
    """Errors `delay` after the last rising clock edge.

    The differential error is in percent of the step and the output common
    mode in millivolts against its own final value. The summing nodes'
    common mode is taken against its reset level at the clock edge, where
    phi1e still holds it, in millivolts at the probe and at the end of the
    record, which the deck ends just ahead of the strobe.
    """
    edge = checked_edge(time, clock)
    probe = edge + delay
    final = final_value(time, output)
    step = final - float(np.interp(edge, time, output))
    if step == 0:
        raise MeasurementError("no step at the edge")
    error = (float(np.interp(probe, time, output)) - final) / abs(step)
    reset_level = float(np.interp(edge, time, input_cm))
    return {
        "error_40ns_pct": 100 * error,
        "ocm_40ns_mv":    1e3 * (float(np.interp(probe, time, output_cm)) - final_value(time, output_cm)),
        "icm_40ns_mv":    1e3 * (float(np.interp(probe, time, input_cm)) - reset_level),
        "icm_strobe_mv":  1e3 * (float(input_cm[-1]) - reset_level),
    }


def kink(time, clock, output, band=BAND, delta=KINK_DELTA, dwell=KINK_DWELL,
         full_scale=FULL_SCALE):
    """Largest abrupt step of the error, in percent of full scale.

    Only the part of the record after the error first enters the band counts,
    and an entry counts once the error stays inside for `dwell`, so a ringing
    output that only crosses its final value does not start it. The step at a time t is the change of the error over the next
    `delta` less the change over the `delta` before, both as magnitudes, so a
    settling tail, whose changes only shrink, gives zero, and a switching
    event of either sign gives the size of its step.
    """
    edge = checked_edge(time, clock)
    final = final_value(time, output)
    step = final - float(np.interp(edge, time, output))
    if step == 0:
        raise MeasurementError("no step at the edge")
    after = np.nonzero(time > edge)[0]
    outside = np.abs(output[after] - final) > band * abs(step)
    entry = None
    for index in np.nonzero(~outside)[0]:
        start = time[after[index]]
        span = (time[after] >= start) & (time[after] <= start + dwell)
        if not outside[span].any() and time[-1] >= start + dwell:
            entry = start
            break
    if entry is None:
        raise MeasurementError("output never enters the band")
    probes = time[(time >= entry + delta) & (time <= time[-1] - delta)]
    if probes.size == 0:
        raise MeasurementError("no record left after the output enters the band")
    now = np.interp(probes, time, output)
    forward = np.abs(np.interp(probes + delta, time, output) - now)
    backward = np.abs(now - np.interp(probes - delta, time, output))
    return 100 * max(0.0, float(np.max(forward - backward))) / full_scale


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
    """Settling time and probe figures of each long high phase, in order."""
    time, (clock, output, output_cm, input_cm) = read_vectors(path, VECTORS)
    name = Path(path).name
    windows = step_windows(time, clock)
    if len(windows) != count:
        raise MeasurementError(
            f"{name}: {len(windows)} clock high phases of {MIN_RECORD * 1e9:.0f} ns or more, "
            f"expected {count}")
    results = []
    for index, (start, end) in enumerate(windows):
        part = slice(start, end)
        try:
            figures = {"ns": 1e9 * settling_time(time[part], clock[part], output[part]),
                       "kink_pct": kink(time[part], clock[part], output[part])}
            figures.update(probe_figures(time[part], clock[part], output[part],
                                         output_cm[part], input_cm[part]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}, step {index}: {error}")
        results.append(figures)
    return results


def main():
    try:
        results = settle_record(run_dir() / "settle.txt")
    except MeasurementError as error:
        fail(error)
    for rng, figures in enumerate(results):
        for name, value in figures.items():
            print(f"range{rng}_{name} = {value:.4f}")


if __name__ == "__main__":
    main()
