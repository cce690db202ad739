from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import as_series, uniform

MIN_CYCLES = 3
MAX_RMS_ERROR = 0.1  # of the envelope at its largest

# Peak differential tank swing over which every bench fits Q, in V.
Q_BAND = (40e-3, 20e-3)


@dataclass(frozen=True)
class Ringdown:
    f0: float         # Hz
    q: float          # negative for a growing envelope
    amplitude: float  # V at t[0]
    phase: float      # rad at t[0]
    offset: float     # V
    rms_error: float  # V
    start: float      # s, time of the record's first sample

    def value(self, t):
        """The fitted ring-down at the times t, carried on beyond the record where asked."""
        x = np.asarray(t, dtype=float) - self.start
        envelope = self.amplitude * np.exp(-np.pi * self.f0 * x / self.q)
        return self.offset + envelope * np.cos(2 * np.pi * self.f0 * x + self.phase)


def _peak_frequencies(step, v, count=3):
    padding = 8
    spectrum = np.abs(np.fft.rfft(v, padding * v.size))
    spectrum[:padding] = 0.0
    peaks = []
    for _ in range(count):
        peak = int(np.argmax(spectrum))
        if spectrum[peak] == 0:
            break
        if 0 < peak < spectrum.size - 1:
            low, mid, high = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
            peaks.append(peak + 0.5 * (low - high) / (low - 2 * mid + high))
        spectrum[max(0, peak - 4 * padding):peak + 4 * padding + 1] = 0.0
    return [peak / (padding * v.size * step) for peak in peaks]


def _analytic(step, v, frequency):
    # Only a band around the tone is kept, which drops the clock ripple and
    # any drift before the envelope is taken.
    spectrum = np.fft.fft(v)
    bins = np.fft.fftfreq(v.size, step)
    spectrum[(bins < 0.5 * frequency) | (bins > 1.5 * frequency)] = 0.0
    return 2 * np.fft.ifft(spectrum)


def _decay_rate(x, envelope, frequency):
    edge = max(1, int(np.searchsorted(x, 1 / frequency)))
    x, envelope = x[edge:-edge], envelope[edge:-edge]
    if x.size < 2:
        raise ValueError("ring-down record is too short for an envelope")
    slope, _ = np.polyfit(x, np.log(envelope + 1e-300), 1, w=envelope)
    return -slope


def _linear_terms(x, v, frequency, rate):
    decay = np.exp(-rate * x)
    basis = np.column_stack((np.ones_like(x),
                             decay * np.cos(2 * np.pi * frequency * x),
                             decay * np.sin(2 * np.pi * frequency * x)))
    (offset, a, b), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return offset, a, b


def _model(params, x):
    frequency, rate, offset, a, b = params
    decay = np.exp(-rate * x)
    phase = 2 * np.pi * frequency * x
    return offset + decay * (a * np.cos(phase) + b * np.sin(phase))


def _first_guess(step, xu, vu):
    # The strongest line can be clock ripple rather than a low Q ring-down,
    # so the few strongest lines are tried and the best match is kept.
    centered = vu - np.mean(vu)
    best = None
    for frequency in _peak_frequencies(step, centered):
        envelope = np.abs(_analytic(step, centered, frequency))
        try:
            rate = _decay_rate(xu, envelope, frequency)
        except ValueError:
            continue  # a line too slow to give an envelope in this record
        params = (frequency, rate, *_linear_terms(xu, vu, frequency, rate))
        error = np.sum((_model(params, xu) - vu) ** 2)
        if best is None or error < best[0]:
            best = (error, params)
    if best is None:
        raise ValueError("ring-down record has no spectral line")
    return best[1]


def fit_ringdown(t, v):
    """Fit a damped cosine to a tank ring-down and return its f0 and Q."""
    t, v = as_series(t, v)
    if np.ptp(v) <= 1e-9 * max(1.0, np.max(np.abs(v))):
        raise ValueError("ring-down record is flat")

    # INITIAL GUESS
    x = t - t[0]
    duration = x[-1]
    step = duration / (t.size - 1)
    xu, vu = uniform(x, v, step)
    frequency, rate, offset, a, b = _first_guess(step, xu, vu)
    if frequency * duration < MIN_CYCLES:
        raise ValueError(f"record holds {frequency * duration:.1f} cycles, "
                         f"need {MIN_CYCLES}")

    # LEAST SQUARES
    # Time is scaled to the record and voltage to the first guess of the
    # amplitude, so every parameter is of order one for the solver.
    scale = math.hypot(a, b) or np.ptp(v)
    xn = xu / duration
    start = (frequency * duration, rate * duration, offset / scale, a / scale, b / scale)
    result = least_squares(lambda p: _model(p, xn) - vu / scale, start, method="lm")
    if not result.success:
        raise ValueError(f"ring-down fit failed: {result.message}")
    frequency, rate, offset, a, b = result.x
    frequency, rate = frequency / duration, rate / duration
    offset, a, b = offset * scale, a * scale, b * scale

    # RESULT
    if frequency * duration < MIN_CYCLES:
        raise ValueError(f"ring-down fit gave {frequency * duration:.1f} cycles, "
                         f"need {MIN_CYCLES}")
    amplitude = math.hypot(a, b)

    # A growing record is judged against its final amplitude, because its
    # initial amplitude can be far below the clock ripple.
    largest = amplitude * math.exp(min(max(-rate * duration, 0.0), 50.0))
    rms_error = float(np.sqrt(np.mean(result.fun ** 2))) * scale
    if rms_error > MAX_RMS_ERROR * largest:
        raise ValueError(f"ring-down fit error {rms_error:.3g} V is over "
                         f"{MAX_RMS_ERROR:.0%} of the amplitude {largest:.3g} V")
    q = math.inf if rate == 0 else math.pi * frequency / rate
    return Ringdown(f0=float(frequency), q=float(q), amplitude=float(amplitude),
                    phase=float(math.atan2(-b, a)), offset=float(offset),
                    rms_error=rms_error, start=float(t[0]))


@dataclass(frozen=True)
class BandFit:
    ring: Ringdown    # the fit over the band
    high: float       # V, fitted envelope at the band's start
    low: float        # V, fitted envelope at the band's end
    cycles: float     # whole record's cycles in the band


def fit_band(t, v, high, low, min_cycles=MIN_CYCLES):
    """Fit a ring-down over the span where its envelope falls from high to low.

    Q of the tank moves with its swing, so benches that compare Q fit the same band of
    amplitude. The span comes from a first fit of the whole record and is narrowed twice.
    A band that holds fewer than min_cycles is widened towards low amplitude, and where the
    record ends first it is widened towards high amplitude, down to the record's start.
    The band actually fitted is returned beside the fit.
    """
    if not 0 < low < high:
        raise ValueError(f"band must run from a higher to a lower amplitude, got {high} to {low}")
    t, v = as_series(t, v)
    ring = fit_ringdown(t, v)
    if ring.q <= 0:
        raise ValueError(f"the swing grows (Q {ring.q:.3g}), so it has no band to fit")
    for _ in range(2):
        rate = np.pi * ring.f0 / ring.q

        def crossing(level):
            return ring.start + np.log(ring.amplitude / level) / rate

        start = max(t[0], crossing(high))
        stop = min(t[-1], crossing(low))
        # A tenth over min_cycles, so that the refit's first guess of the frequency, which can
        # sit a few per cent below the fit's, does not leave it short.
        wanted = 1.1 * min_cycles / ring.f0
        shortfall = wanted - (stop - start)
        if shortfall > 0:
            stop = min(t[-1], stop + shortfall)
            start = max(t[0], stop - wanted)
        if stop - start < MIN_CYCLES / ring.f0:
            raise ValueError(f"the record holds {(t[-1] - start) * ring.f0:.1f} cycles below "
                             f"{1000 * high:.3g} mV, need {MIN_CYCLES}")
        keep = (t >= start) & (t <= stop)
        ring = fit_ringdown(t[keep], v[keep])
        if ring.q <= 0:
            raise ValueError(f"the swing grows within the band (Q {ring.q:.3g})")
    envelope_end = ring.amplitude * np.exp(-np.pi * ring.f0 * (stop - start) / ring.q)
    return BandFit(ring=ring, high=float(ring.amplitude), low=float(envelope_end),
                   cycles=float((stop - start) * ring.f0))
