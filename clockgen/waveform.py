"""Reading ngspice wrdata files and finding edges in them."""
import pathlib
import warnings

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the measurement."""


def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames; return {name: (t, v)} with lowercase names.

    Both layouts are accepted: a time column before every vector, or one time
    column first (wr_singlescale).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    try:
        with open(path) as handle:
            header = handle.readline()
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file (a binary rawfile?)") from None

    # header
    names = header.split()
    if not names or _numeric(names[0]):
        raise WaveformError(f"{path}: no header line, write it with 'set wr_vecnames'")
    names = [name.lower() for name in names]
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]!r}, not time")
    paired = len(names) > 2 and names[2] == "time"
    if paired:
        vectors = names[1::2]
        if len(names) % 2 or any(name != "time" for name in names[0::2]):
            raise WaveformError(f"{path}: header does not alternate time and vector: {header.strip()}")
    else:
        vectors = names[1:]
    if not vectors:
        raise WaveformError(f"{path}: header names no vector")
    if "time" in vectors or len(set(vectors)) != len(vectors):
        raise WaveformError(f"{path}: repeated or misplaced names in header: {header.strip()}")

    # rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        _find_bad_line(path, len(names))
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1]} fields a row, header has {len(names)}")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise WaveformError(f"{path} data row {row + 1}: non-finite value")

    # time columns
    for column in range(0, len(names), 2) if paired else [0]:
        steps = np.diff(data[:, column])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0))
            hint = " (equal stamps come from rounding, set a larger 'option numdgt')" if steps[row] == 0 else ""
            raise WaveformError(f"{path} data row {row + 2}: time does not increase{hint}")

    if paired:
        return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(vectors)}
    time = data[:, 0]
    return {name: (time, data[:, k + 1]) for k, name in enumerate(vectors)}


def _find_bad_line(path, width):
    with open(path) as handle:
        next(handle)
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if fields and len(fields) != width:
                raise WaveformError(f"{path} line {number}: {len(fields)} fields, header has {width}"
                                    " (file cut short or written by another command)")
            if not all(_numeric(field) for field in fields):
                raise WaveformError(f"{path} line {number}: non-numeric field in {line.strip()!r}")


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_window(t, window):
    """Raise unless the samples t cover the window (start, stop) in seconds."""
    start, stop = window
    if not start < stop:
        raise WaveformError(f"empty window {start:.4g} to {stop:.4g} s")
    if t[0] > start:
        raise WaveformError(f"waveform starts at {t[0]:.4g} s, after the window start {start:.4g} s")
    if t[-1] < stop:
        raise WaveformError(f"waveform ends at {t[-1]:.4g} s, before the window end {stop:.4g} s"
                            " (truncated run?)")


def within(edges, window):
    """Edge times inside the window (start, stop), ends included."""
    edges = np.asarray(edges, dtype=float)
    start, stop = window
    return edges[(edges >= start) & (edges <= stop)]


def crossings(t, v, level, edge="rise", window=None):
    """Times in seconds where v crosses level, by linear interpolation.

    A sample at or above level counts as high, so rising and falling
    crossings always alternate, even where a sample sits exactly on level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise WaveformError("time and value arrays differ in shape")
    if t.size < 2:
        raise WaveformError(f"{t.size} samples, too few for an edge")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if window is not None:
        check_window(t, window)

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times if window is None else within(times, window)
