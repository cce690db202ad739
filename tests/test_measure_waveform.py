from pathlib import Path

import numpy as np
import pytest

from measure.waveform import excursion, period_average, read_wrdata, uniform, window

CASES = Path(__file__).parent / "cases"


def test_read_wrdata_keeps_names_and_drops_repeated_time():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(outp)", "i(vdd)"]
    np.testing.assert_allclose(data["time"], [0.0, 1e-9, 2.5e-9, 4e-9])
    np.testing.assert_allclose(data["v(outp)"], [0.6, 0.601, 0.602, 0.603])
    np.testing.assert_allclose(data["i(vdd)"][-1], -1.23e-4)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_header_only.txt",
                                  "wrdata_no_header.txt", "wrdata_short_row.txt",
                                  "wrdata_text_entry.txt", "wrdata_nan.txt",
                                  "wrdata_time_back.txt"])
def test_read_wrdata_rejects_garbled_file(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "wrdata_missing.txt")


def test_uniform_interpolates_on_grid():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    tu, vu = uniform(t, 2 * t + 1, 0.5)
    np.testing.assert_allclose(tu, np.arange(0.0, 4.01, 0.5))
    np.testing.assert_allclose(vu, 2 * tu + 1)


def test_uniform_rejects_bad_step():
    with pytest.raises(ValueError):
        uniform([0.0, 1.0], [0.0, 1.0], 0.0)


def test_window_includes_both_ends():
    t = np.arange(10.0)
    tw, vw = window(t, -t, 2.0, 7.0)
    np.testing.assert_array_equal(tw, [2, 3, 4, 5, 6, 7])
    np.testing.assert_array_equal(vw, -tw)


def test_window_too_few_points():
    with pytest.raises(ValueError):
        window(np.arange(10.0), np.zeros(10), 2.0, 4.0)


def test_excursion_of_a_straight_settle_is_zero():
    t = np.linspace(0, 5e-6, 501)
    v = 0.5 + 0.1 * np.exp(-t / 1e-6)
    assert excursion(t, v, 0.5) == pytest.approx(0.0, abs=1e-12)


def test_excursion_of_a_runaway():
    t = np.linspace(0, 5e-6, 501)
    v = 0.5 + 0.1 * np.exp(-t / 1e-6) + 0.4 * np.sin(np.pi * t / 5e-6) ** 2
    start = 0.1
    peak = np.max(np.abs(v - 0.5))
    assert excursion(t, v, 0.5) == pytest.approx(peak - start, rel=1e-9)
    assert excursion(t, 1.0 - v, 0.5) == pytest.approx(peak - start, rel=1e-9)
    assert excursion(t, v, 0.5) > 0.3


def test_excursion_refuses_garbled_input():
    t = np.linspace(0, 5e-6, 501)
    with pytest.raises(ValueError):
        excursion(t, np.full(500, 0.5), 0.5)
    with pytest.raises(ValueError):
        excursion(t, np.full(501, 0.5), float("nan"))


def test_period_average_removes_ring_ripple_and_keeps_the_tone():
    t = np.linspace(0, 10e-6, 100001)
    tone = np.sin(2 * np.pi * 1e6 * t)
    ripple = 0.1 * np.sin(2 * np.pi * 160e6 * t) + 0.05 * np.sin(2 * np.pi * 16e6 * t)
    smooth_t, smooth_v = period_average(t, tone + ripple, 62.5e-9)
    expected = np.sinc(1e6 * 62.5e-9) * np.sin(2 * np.pi * 1e6 * smooth_t)
    assert np.max(np.abs(smooth_v - expected)) < 1e-4
    assert smooth_t[0] == pytest.approx(31.25e-9, rel=1e-6)


def test_period_average_refuses_a_short_record():
    t = np.linspace(0, 50e-9, 51)
    with pytest.raises(ValueError):
        period_average(t, np.sin(t), 62.5e-9)
    with pytest.raises(ValueError):
        period_average(t, np.sin(t), -1.0)
