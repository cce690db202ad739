import numpy as np
import pytest

from measure.ringdown import fit_band, fit_ringdown


def ringdown(f0, q, amplitude, duration=30e-6, ripple=0.03, seed=1):
    # Uneven time steps as from the simulator, with clock ripple on top.
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5e-9, 2.5e-9, int(duration / 1.5e-9)))
    x = t - t[0]
    v = (0.6 + amplitude * np.exp(-np.pi * f0 * x / q) * np.cos(2 * np.pi * f0 * x + 0.7)
         + ripple * amplitude * np.sin(2 * np.pi * 16e6 * t)
         + ripple * amplitude * np.sin(2 * np.pi * 160e6 * t))
    return t, v


def test_decaying_tank():
    fit = fit_ringdown(*ringdown(1.234e6, 10.5, 10e-3))
    assert fit.f0 == pytest.approx(1.234e6, rel=0.005)
    assert fit.q == pytest.approx(10.5, rel=0.005)
    assert fit.amplitude == pytest.approx(10e-3, rel=0.01)
    assert fit.phase == pytest.approx(0.7, abs=0.01)
    assert fit.offset == pytest.approx(0.6, abs=1e-4)
    assert fit.rms_error < 1e-3


def test_low_q_under_ripple():
    fit = fit_ringdown(*ringdown(0.6e6, 3.0, 1e-3, ripple=0.05))
    assert fit.f0 == pytest.approx(0.6e6, rel=0.005)
    assert fit.q == pytest.approx(3.0, rel=0.005)


def test_growing_envelope_gives_negative_q():
    fit = fit_ringdown(*ringdown(1.6e6, -25.0, 1e-3))
    assert fit.f0 == pytest.approx(1.6e6, rel=0.005)
    assert fit.q == pytest.approx(-25.0, rel=0.005)


def test_too_few_cycles():
    with pytest.raises(ValueError):
        fit_ringdown(*ringdown(1e6, 40.0, 10e-3, duration=2e-6))


def test_flat_record():
    t = np.linspace(0, 30e-6, 3000)
    with pytest.raises(ValueError):
        fit_ringdown(t, np.full_like(t, 0.6))


def test_noise_does_not_fit():
    t = np.linspace(0, 30e-6, 3000)
    noise = np.random.default_rng(3).normal(0.6, 1e-3, t.size)
    with pytest.raises(ValueError):
        fit_ringdown(t, noise)


def test_value_follows_the_record():
    t, v = ringdown(1.234e6, 10.5, 10e-3, duration=8e-6, ripple=0.0)
    start = len(t) // 2
    fit = fit_ringdown(t[:start], v[:start])
    assert np.max(np.abs(fit.value(t[start:]) - v[start:])) < 1e-5
    assert np.max(np.abs(fit.value(t[start:]) - 0.6)) > 1e-3



def test_short_record_with_a_slow_line():
    # An offset that settles within the record is a strong line too slow to give an envelope.
    t, v = ringdown(1.0e6, 10.5, 40e-3, duration=5.8e-6)
    v = v + 5e-3 * np.exp(-(t - t[0]) / 2e-6)
    fit = fit_ringdown(t, v)
    assert fit.f0 == pytest.approx(1.0e6, rel=0.005)
    assert fit.q == pytest.approx(10.5, rel=0.05)


def soft_ringdown(f0, q_large, q_small, knee, amplitude, duration=40e-6, step=2e-9):
    # Q is q_large while the envelope is above knee and q_small below it.
    t = np.arange(0, duration, step)
    envelope = np.empty_like(t)
    level = amplitude
    for index in range(t.size):
        envelope[index] = level
        rate = np.pi * f0 / (q_large if level > knee else q_small)
        level *= np.exp(-rate * step)
    return t, envelope * np.cos(2 * np.pi * f0 * t)


def test_band_fit_takes_q_of_its_band():
    t, v = soft_ringdown(1.1e6, 12.0, 30.0, 40e-3, 150e-3)
    small = fit_band(t, v, 30e-3, 10e-3)
    large = fit_band(t, v, 150e-3, 50e-3)
    assert small.ring.q == pytest.approx(30.0, rel=0.03)
    assert large.ring.q == pytest.approx(12.0, rel=0.05)
    assert small.high == pytest.approx(30e-3, rel=0.1)
    assert small.low == pytest.approx(10e-3, rel=0.1)
    assert small.cycles > 4


def test_band_fit_widens_a_short_band():
    t, v = ringdown(0.7e6, 4.0, 60e-3, duration=20e-6, ripple=0.0)
    fit = fit_band(t, v, 40e-3, 30e-3, min_cycles=4)
    assert fit.cycles == pytest.approx(4.4, rel=0.01)
    assert fit.ring.q == pytest.approx(4.0, rel=0.01)


def test_band_fit_refuses_bad_bands_and_growth():
    t, v = ringdown(1e6, 10.0, 20e-3)
    with pytest.raises(ValueError):
        fit_band(t, v, 10e-3, 30e-3)
    with pytest.raises(ValueError):
        fit_band(*ringdown(1e6, -20.0, 1e-3), 30e-3, 10e-3)
    with pytest.raises(ValueError):
        fit_band(*ringdown(1e6, 10.0, 20e-3, duration=2.5e-6), 30e-3, 10e-3)
