import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import flattop

from measure.waveform import as_series, uniform

GUARD_BINS = 8
GUARD_SHARE = 0.1
MIN_PERIODS = 20


@dataclass(frozen=True)
class Spur:
    frequency: float  # Hz
    dbc: float        # dB below (negative) or above the tone


def spectrum(t, v):
    """Peak amplitude spectrum of a record, so a sine of amplitude A reads A wherever it falls.

    The flat-top window reads a line between two bins within 0.01 dB, where a Hann window can
    read it 1.4 dB low.
    """
    t, v = as_series(t, v)
    step = float(np.median(np.diff(t)))
    tu, vu = uniform(t, v, step)
    weights = flattop(vu.size, sym=False)
    lines = np.abs(np.fft.rfft((vu - np.mean(vu)) * weights)) * 2 / np.sum(weights)
    return np.fft.rfftfreq(vu.size, step), lines


def spurs(t, v, tone_freq, lowest=None, count=5):
    """Amplitude of the tone at tone_freq and the strongest other lines, strongest first.

    Lines within a tenth of the tone's frequency of it or below lowest (a quarter of the tone
    unless given) are left out, since they hold the tone's own skirt and the record's start-up.
    """
    t, v = as_series(t, v)
    if (t[-1] - t[0]) * tone_freq < MIN_PERIODS:
        raise ValueError(f"record holds {(t[-1] - t[0]) * tone_freq:.1f} periods of the tone, "
                         f"need {MIN_PERIODS}")
    freqs, lines = spectrum(t, v)
    resolution = freqs[1] - freqs[0]
    tone = float(np.max(lines[np.abs(freqs - tone_freq) <= GUARD_BINS * resolution]))
    near = np.abs(freqs - tone_freq) <= max(GUARD_BINS * resolution, GUARD_SHARE * tone_freq)
    if not tone > 0:
        raise ValueError("record holds no tone")
    lowest = tone_freq / 4 if lowest is None else lowest
    rest = lines.copy()
    rest[near | (freqs < lowest)] = 0.0
    found = []
    for _ in range(count):
        peak = int(np.argmax(rest))
        if rest[peak] <= 0:
            break
        found.append(Spur(frequency=float(freqs[peak]), dbc=20 * math.log10(rest[peak] / tone)))
        rest[max(0, peak - GUARD_BINS):peak + GUARD_BINS + 1] = 0.0
    return tone, found
