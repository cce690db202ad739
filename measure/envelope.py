import numpy as np

from measure.lock import rising_edges
from measure.waveform import as_series, period_average, uniform


def swing(t, v):
    """f0 from the rising zero crossings, Q from the swings of the first and last whole
    cycles, and the growth of the swing from the first cycle to the last.

    It serves where a damped sine does not fit, such as a tank whose swing grows until it
    limits. A growing swing gives a negative Q.
    """
    t, v = as_series(t, v)
    tu, vu = uniform(t, v, (t[-1] - t[0]) / 20000)
    vu = vu - np.mean(vu)
    edges = rising_edges(tu, vu, 0.0)
    if edges.size < 4:
        raise ValueError(f"{edges.size} rising crossings, need 4")
    f0 = (edges.size - 1) / (edges[-1] - edges[0])

    def cycle(start, stop):
        inside = (tu >= start) & (tu <= stop)
        return np.ptp(vu[inside])

    first = cycle(edges[0], edges[1])
    last = cycle(edges[-2], edges[-1])
    if first <= 0 or last <= 0:
        raise ValueError("a cycle has no swing")
    if first == last:
        raise ValueError("the swing neither grows nor decays")
    q = np.pi * f0 * (edges[-2] - edges[0]) / np.log(first / last)
    return f0, q, last / first


def oscillates(t, v, period, growth_limit=1.5):
    """True where the swing grows by growth_limit or more across the record and its last
    cycle stands above the ripple, with the swing's Q (negative where it grows).

    The swing is taken after an average over one ring period, and the ripple is what that
    average removed, peak to peak. A ring-down that has died into the ripple can seem to
    grow, so a last cycle below the ripple never counts as growth.
    """
    t, v = as_series(t, v)
    smooth_t, smooth_v = period_average(t, v, period)
    covered = (t >= smooth_t[0]) & (t <= smooth_t[-1])
    ripple = np.ptp(v[covered] - np.interp(t[covered], smooth_t, smooth_v))
    f0, q, growth = swing(smooth_t, smooth_v)
    tu, vu = uniform(smooth_t, smooth_v, (smooth_t[-1] - smooth_t[0]) / 20000)
    last_cycle = tu >= tu[-1] - 1 / f0
    last = np.ptp(vu[last_cycle])
    return bool(growth >= growth_limit and last > ripple), q
