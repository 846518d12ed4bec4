# ----------------------------------------------------------------------------
# waveform.py    readers for ngspice wrdata files and figure logs
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def read_table(path):
    """Numeric rows of a whitespace-separated file, all of one width."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: file missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path.name}: line {number} is not numeric: {line.strip()[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name}: line {number} holds a non-finite value")
        if rows and len(values) != len(rows[0]):
            raise MeasurementError(
                f"{path.name}: line {number} has {len(values)} columns, expected {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path.name}: fewer than two data rows")
    return np.array(rows)


def read_vectors(path, count):
    """Scale and vectors from a wrdata file of `count` real vectors.

    wrdata repeats the scale before every vector (scale, v1, scale, v2, ...),
    or writes it once when wr_singlescale is set. Both layouts are accepted.
    """
    table = read_table(path)
    name = Path(path).name
    width = table.shape[1]
    if width == 2 * count:
        scale = table[:, 0]
        for index in range(1, count):
            if not np.allclose(table[:, 2 * index], scale, rtol=1e-9, atol=0.0):
                raise MeasurementError(f"{name}: scale columns disagree")
        vectors = [table[:, 2 * index + 1] for index in range(count)]
    elif width == count + 1:
        scale = table[:, 0]
        vectors = [table[:, index + 1] for index in range(count)]
    else:
        raise MeasurementError(f"{name}: {width} columns, expected {2 * count} for {count} vectors")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{name}: scale is not strictly increasing")
    return scale, vectors


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
