from pathlib import Path

import numpy as np

MIN_POINTS = 5


def as_series(t, v):
    """Return t and v as float arrays after checking them as one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"waveform has {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    _, names = lines[0]
    names = [name.lower() for name in names]
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # DATA ROWS
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric entry") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: NaN or inf entry")
        rows.append(row)
    data = np.array(rows)

    # TIME SCALE
    # ngspice can write a breakpoint twice, so an exact repeat of a time point
    # is dropped (the first row is kept) while a step back is an error.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = lines[1 + int(np.flatnonzero(step < 0)[0]) + 1][0]
        raise ValueError(f"{path}:{row}: time steps back")
    data = data[np.concatenate(([True], step > 0))]

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def uniform(t, v, step):
    """Interpolate v linearly onto a grid of the given step from t[0] to t[-1]."""
    t, v = as_series(t, v)
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"step must be positive, got {step}")
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(f"step {step} s is longer than the record")
    tu = t[0] + step * np.arange(count)
    return tu, np.interp(tu, t, v)


def window(t, v, start, stop):
    """Return the samples with start <= t <= stop."""
    t, v = as_series(t, v)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < MIN_POINTS:
        raise ValueError(f"window {start} s to {stop} s holds "
                         f"{np.count_nonzero(keep)} points, need {MIN_POINTS}")
    return t[keep], v[keep]


def period_average(t, v, period):
    """Centred moving average of v over one period, on a uniform grid of period/64.

    A record of a tank whose G_M switches with the rings carries ripple at multiples of the
    ring frequency, and an average over one ring period removes it while a tone far below
    that frequency keeps its phase and nearly all of its amplitude.
    """
    t, v = as_series(t, v)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    step = period / 64
    tu, vu = uniform(t, v, step)
    if tu.size <= 64:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is not longer than one period")
    # Trapezoidal weights over exactly one period.
    weights = np.ones(65)
    weights[[0, -1]] = 0.5
    weights /= weights.sum()
    return tu[32:-32], np.convolve(vu, weights, mode="valid")


def excursion(t, v, final):
    """How far v strays from final beyond the distance at which it starts.

    A node that settles straight from its starting level gives zero, and one that
    overshoots or runs away first gives the size of that detour.
    """
    t, v = as_series(t, v)
    if not np.isfinite(final):
        raise ValueError(f"final level must be finite, got {final}")
    return float(max(0.0, np.max(np.abs(v - final)) - abs(v[0] - final)))
