import math

import numpy as np

from measure.waveform import window


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")


def inductance_from_ramp(t, i, voltage, start, stop):
    """Return L = voltage / (di/dt) from a line fit of i over [start, stop]."""
    tw, iw = window(t, i, start, stop)
    if not math.isfinite(voltage):
        raise ValueError(f"voltage must be finite, got {voltage}")
    slope, _ = np.polyfit(tw, iw, 1)
    if not slope * voltage > 0:
        raise ValueError(f"current slope {slope:.3g} A/s and voltage {voltage} V "
                         f"give no positive inductance")
    return float(voltage / slope)


def inductance_from_steps(t, i, v, first, second):
    """Return L from the current slopes under two voltage steps.

    L = (v1 - v2) / (s1 - s2), with s the slope of a line fit of i and v the mean of v over
    each window, so that a constant voltage in series with L cancels.
    """
    slopes = []
    levels = []
    for start, stop in (first, second):
        tw, iw = window(t, i, start, stop)
        _, vw = window(t, v, start, stop)
        slopes.append(np.polyfit(tw, iw, 1)[0])
        levels.append(float(np.mean(vw)))
    if levels[0] == levels[1]:
        raise ValueError(f"both windows hold the same voltage {levels[0]} V")
    inductance = (levels[0] - levels[1]) / (slopes[0] - slopes[1])
    if not (math.isfinite(inductance) and inductance > 0):
        raise ValueError(f"slopes {slopes[0]:.3g} and {slopes[1]:.3g} A/s under {levels[0]:.4g} "
                         f"and {levels[1]:.4g} V give no positive inductance")
    return float(inductance)


def kvco_from_counts(count_low, count_high, delta_v, window_s, edges_per_cycle=5):
    """Return the ring K_VCO in rad/s/V from edge counts at two control voltages."""
    _positive(delta_v=delta_v, window_s=window_s, edges_per_cycle=edges_per_cycle)
    kvco = 2 * math.pi * (count_high - count_low) / (edges_per_cycle * window_s * delta_v)
    _positive(kvco=kvco)
    return kvco


def inductance_from_counts(kvco, i_tail, cells=5):
    """Return the gyrator inductance pi / (kvco * i_tail * cells)."""
    _positive(kvco=kvco, i_tail=i_tail, cells=cells)
    return math.pi / (kvco * i_tail * cells)


def tail_from_inductance(kvco, inductance, cells=5):
    """Return the tail current per cell that gives inductance with kvco, pi / (kvco * L * cells)."""
    _positive(kvco=kvco, inductance=inductance, cells=cells)
    return math.pi / (kvco * inductance * cells)


def error_pct(measured, reference):
    """Return |measured - reference| / |reference| in percent."""
    if not (math.isfinite(measured) and math.isfinite(reference)):
        raise ValueError(f"cannot compare {measured} with {reference}")
    if reference == 0:
        raise ValueError("reference is zero")
    return abs(measured - reference) / abs(reference) * 100
