import numpy as np
import pytest

from measure.envelope import oscillates, swing


def ring(f0, q, stop=20e-6, points=40001):
    t = np.linspace(0, stop, points)
    return t, 0.05 * np.exp(-np.pi * f0 * t / q) * np.sin(2 * np.pi * f0 * t + 0.3)


def test_decaying_swing():
    f0, q, growth = swing(*ring(1.234e6, 10.5))
    assert f0 == pytest.approx(1.234e6, rel=0.015)
    assert q == pytest.approx(10.5, rel=0.05)
    assert growth < 1


def test_growing_swing_gives_negative_q():
    f0, q, growth = swing(*ring(0.8e6, -20.0))
    assert q == pytest.approx(-20.0, rel=0.05)
    assert growth > 1


def test_lower_q_decays_faster():
    _, low, _ = swing(*ring(1e6, 5.0))
    _, high, _ = swing(*ring(1e6, 25.0))
    assert low < high


def test_too_few_cycles_fails():
    t, v = ring(1e6, 10.0, stop=2e-6)
    with pytest.raises(ValueError):
        swing(t, v)


def test_garbled_input_fails():
    t, v = ring(1e6, 10.0)
    v[100] = np.nan
    with pytest.raises(ValueError):
        swing(t, v)
    with pytest.raises(ValueError):
        swing(t[:-1], v)


RING_PERIOD = 62.5e-9


def with_ripple(t, v, ripple):
    return v + ripple / 2 * np.sin(2 * np.pi * 160e6 * t)


def test_growing_swing_oscillates():
    t, v = ring(1.2e6, -15.0)
    grows, q = oscillates(t, with_ripple(t, v, 4e-3), RING_PERIOD)
    assert grows
    assert q == pytest.approx(-15.0, rel=0.05)


def test_decaying_swing_does_not_oscillate():
    t, v = ring(1.2e6, 15.0)
    grows, q = oscillates(t, with_ripple(t, v, 4e-3), RING_PERIOD)
    assert not grows
    assert q == pytest.approx(15.0, rel=0.05)


def test_swing_that_died_into_ripple_does_not_oscillate():
    # A slow beat 20 times below the ripple grows across the record once the ring-down is gone.
    t, v = ring(1.2e6, 3.0)
    beat = 0.2e-3 * (t / t[-1]) * np.sin(2 * np.pi * 1.2e6 * t)
    grows, _ = oscillates(t, with_ripple(t, v + beat, 4e-3), RING_PERIOD)
    assert not grows
    t2, v2 = ring(1.2e6, 1e9)
    small = 1e-3 * (t2 / t2[-1]) * np.sin(2 * np.pi * 1.2e6 * t2)
    grows, _ = oscillates(t2, with_ripple(t2, small, 4e-3), RING_PERIOD)
    assert not grows
    grows, _ = oscillates(t2, with_ripple(t2, 10 * small, 4e-3), RING_PERIOD)
    assert grows


def test_oscillation_check_refuses_garbled_input():
    t, v = ring(1e6, 10.0)
    v[10] = np.inf
    with pytest.raises(ValueError):
        oscillates(t, v, RING_PERIOD)
    with pytest.raises(ValueError):
        oscillates(t, v[:-1], RING_PERIOD)
