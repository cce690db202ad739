import math

import numpy as np
import pytest

from measure.inductance import (error_pct, inductance_from_counts, inductance_from_ramp,
                                inductance_from_steps, kvco_from_counts, tail_from_inductance)


def test_inductance_from_ramp():
    t = np.linspace(0, 1e-6, 101)
    current = 1e-3 + (0.2 / 50e-6) * t  # 0.2 V across 50 uH
    assert inductance_from_ramp(t, current, 0.2, 0.1e-6, 0.9e-6) == pytest.approx(50e-6)
    assert inductance_from_ramp(t, -current, -0.2, 0.1e-6, 0.9e-6) == pytest.approx(50e-6)


def test_inductance_from_ramp_wrong_sign():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        inductance_from_ramp(t, 4e3 * t, -0.2, 0.1e-6, 0.9e-6)


def test_inductance_from_ramp_too_few_points():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        inductance_from_ramp(t, 4e3 * t, 0.2, 0.1e-6, 0.12e-6)


def two_steps(inductance=3e-3, offset=8e-3, step=20e-3):
    """+step for 1 us, then -step for 1 us, against an offset in series with L."""
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, step, -step)
    flux = np.where(t < 1e-6, (step - offset) * t,
                    (step - offset) * 1e-6 + (-step - offset) * (t - 1e-6))
    return t, 2e-6 + flux / inductance, v


def test_inductance_from_steps():
    t, current, v = two_steps()
    first, second = (0.1e-6, 0.95e-6), (1.1e-6, 1.95e-6)
    assert inductance_from_steps(t, current, v, first, second) == pytest.approx(3e-3)
    assert inductance_from_steps(t, current, v, second, first) == pytest.approx(3e-3)
    t, current, v = two_steps(inductance=1.5e-3, offset=-5e-3)
    assert inductance_from_steps(t, current, v, first, second) == pytest.approx(1.5e-3)


def test_inductance_from_steps_rejects():
    t, current, v = two_steps()
    first, second = (0.1e-6, 0.95e-6), (1.1e-6, 1.95e-6)
    with pytest.raises(ValueError):
        inductance_from_steps(t, -current, v, first, second)
    with pytest.raises(ValueError):
        inductance_from_steps(t, current, np.full_like(v, 0.02), first, second)
    with pytest.raises(ValueError):
        inductance_from_steps(t, current, v, first, (2.1e-6, 2.5e-6))
    with pytest.raises(ValueError):
        inductance_from_steps(t, current[:-1], v, first, second)


def test_kvco_from_counts():
    kvco = kvco_from_counts(1000, 1250, 0.1, 10e-6)
    assert kvco == pytest.approx(2 * math.pi * 250 / (5 * 10e-6 * 0.1))
    assert kvco_from_counts(1000, 1250, 0.1, 10e-6, edges_per_cycle=1) == pytest.approx(5 * kvco)


@pytest.mark.parametrize("low, high, delta_v, window_s", [
    (1250, 1000, 0.1, 10e-6),
    (1000, 1000, 0.1, 10e-6),
    (1000, 1250, 0.0, 10e-6),
    (1000, 1250, 0.1, -10e-6),
])
def test_kvco_rejects(low, high, delta_v, window_s):
    with pytest.raises(ValueError):
        kvco_from_counts(low, high, delta_v, window_s)


def test_inductance_from_counts():
    assert inductance_from_counts(2e8, 10e-6) == pytest.approx(math.pi / (2e8 * 10e-6 * 5))
    assert inductance_from_counts(2e8, 10e-6, cells=1) == pytest.approx(math.pi / 2e3)
    with pytest.raises(ValueError):
        inductance_from_counts(2e8, 0.0)
    with pytest.raises(ValueError):
        inductance_from_counts(-2e8, 10e-6)


def test_tail_from_inductance():
    inductance = inductance_from_counts(2e8, 4.85e-6)
    assert tail_from_inductance(2e8, inductance) == pytest.approx(4.85e-6)
    with pytest.raises(ValueError):
        tail_from_inductance(2e8, -inductance)
    with pytest.raises(ValueError):
        tail_from_inductance(0.0, inductance)


def test_error_pct():
    assert error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert error_pct(95.0, 100.0) == pytest.approx(5.0)
    assert error_pct(-95.0, -100.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        error_pct(1.0, 0.0)
