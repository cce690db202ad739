import numpy as np
import pytest

from measure.spectrum import spurs

STEP = 1e-9


def record(lines, duration=100e-6):
    t = np.arange(0.0, duration, STEP)
    v = sum(amplitude * np.sin(2 * np.pi * freq * t) for freq, amplitude in lines)
    return t, v


def test_tone_and_spur_known_answer():
    tone, found = spurs(*record([(1e6, 0.05), (32e6, 0.0005)]), 1e6)
    assert tone == pytest.approx(0.05, rel=0.002)
    assert found[0].frequency == pytest.approx(32e6, abs=20e3)
    assert found[0].dbc == pytest.approx(-40.0, abs=0.3)


@pytest.mark.parametrize("first, second", [((3e6, 0.001), (17e6, 0.0001)),
                                           ((3e6, 0.0001), (17e6, 0.001))])
def test_strongest_spur_first_in_either_order(first, second):
    _, found = spurs(*record([(1e6, 0.05), first, second]), 1e6)
    strongest = max(first, second, key=lambda line: line[1])
    assert found[0].frequency == pytest.approx(strongest[0], abs=20e3)
    assert found[0].dbc == pytest.approx(20 * np.log10(strongest[1] / 0.05), abs=0.3)
    assert found[1].dbc < found[0].dbc - 15


def test_line_between_bins_reads_its_amplitude():
    tone, found = spurs(*record([(1.0127e6, 0.05), (31.9937e6, 0.0005)]), 1.0127e6)
    assert tone == pytest.approx(0.05, rel=0.002)
    assert found[0].dbc == pytest.approx(-40.0, abs=0.05)


def test_spur_below_lowest_is_left_out():
    _, found = spurs(*record([(1e6, 0.05), (0.1e6, 0.01), (5e6, 0.0001)]), 1e6)
    assert found[0].frequency == pytest.approx(5e6, abs=20e3)


def test_garbled_or_short_record_fails():
    t, v = record([(1e6, 0.05)])
    v[10] = np.nan
    with pytest.raises(ValueError):
        spurs(t, v, 1e6)
    with pytest.raises(ValueError):
        spurs(*record([(1e6, 0.05)], duration=5e-6), 1e6)
    with pytest.raises(ValueError):
        spurs(*record([(1e6, 0.0)]), 1e6)


def test_lines_beside_the_tone_are_left_out():
    _, found = spurs(*record([(1e6, 0.05), (1.05e6, 0.005), (5e6, 0.0001)]), 1e6)
    assert found[0].frequency == pytest.approx(5e6, abs=20e3)
