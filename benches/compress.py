import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.drive import envelope, ramp_compression, ring_pole
from measure.waveform import read_wrdata, window

# Windows of the deck, in seconds
CODES = {
    "low": {"code": 0, "ring": (4.1e-6, 6.8e-6), "tone": (6.8e-6, 20.8e-6)},
    "high": {"code": 127, "ring": (21.8e-6, 23.8e-6), "tone": (23.8e-6, 30.8e-6)},
}
# A ring-down that keeps nine tenths of its amplitude across its window cannot be told
# from an oscillation.
MIN_DECAY = 0.1
# The tone must sit within an eighth of the half-power bandwidth of f0.
MAX_DETUNING = 0.25


def compression(t, source, output, tone_freq, name, code, ring, tone):
    """Return the 1 dB point in volts, or raise ValueError with the reason."""
    freq = float(np.median(window(t, tone_freq, *tone)[1]))
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"CODE {code}: the deck set no tone frequency ({freq:g} Hz)")

    # SMALL-SIGNAL TANK
    # A swing that does not decay is reported as such, whether or not a damped cosine fits it.
    ring_t, ring_v = window(t, output, *ring)
    span = ring[1] - ring[0]
    try:
        pole = ring_pole(ring_t, ring_v, freq)
    except ValueError as error:
        _, swing = envelope(ring_t, ring_v, freq, passes=1)
        kept, f0 = abs(swing[-1]) / abs(swing[0]), freq
        if kept <= 1 - MIN_DECAY:
            raise ValueError(f"CODE {code}: no ring-down to fit before the tone ({error})") from None
    else:
        kept, f0 = math.exp(pole.real * span), freq + pole.imag / (2 * math.pi)
    if kept > 1 - MIN_DECAY:
        raise ValueError(f"CODE {code}: the tank does not ring down (it keeps {kept:.0%} of its "
                         f"swing over {1e6 * span:.1f} us near {f0 / 1e6:.3f} MHz), so it "
                         f"oscillates or nearly does and has no small-signal gain")
    q = math.pi * f0 / -pole.real
    detuning = 2 * q * abs(freq - f0) / f0
    print(f"note: {name} code: f0 {f0 / 1e6:.4f} MHz, Q {q:.2f}, tone {freq / 1e6:.4f} MHz", file=sys.stderr)
    if detuning > MAX_DETUNING:
        raise ValueError(f"CODE {code}: the tone at {freq / 1e6:.4f} MHz is off f0 = {f0 / 1e6:.4f} MHz "
                         f"by {detuning:.2f} half-bandwidths")

    # GAIN AGAINST AMPLITUDE
    span_t, span_source = window(t, source, *tone)
    _, span_output = window(t, output, *tone)
    try:
        point, reached, first, gain = ramp_compression(span_t, span_source, span_output, freq, pole)
    except ValueError as error:
        raise ValueError(f"CODE {code}: {error}") from None
    print(f"note: {name} code: small-signal gain {gain:.3f} at {1000 * first:.1f} mV", file=sys.stderr)
    if not reached:
        raise ValueError(f"CODE {code}: the gain stays within 1 dB up to {1000 * point:.1f} mV, "
                         f"the largest amplitude of the tone")
    # The small-signal gain comes from the steps below half the point.
    if first > 0.5 * point:
        raise ValueError(f"CODE {code}: the first step at {1000 * first:.1f} mV is over half the "
                         f"1 dB point at {1000 * point:.1f} mV, so the small-signal gain is not found")
    return point


record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "compress.txt")
t = record["time"]
source = record["v(srcp)"] - record["v(srcn)"]
output = record["v(outp)"] - record["v(outn)"]

failures = []
for name, setting in CODES.items():
    try:
        point = compression(t, source, output, record["tone"], name, **setting)
    except ValueError as error:
        failures.append(str(error))
        continue
    print(f"p1db_{name}_mv = {1000 * point:.2f}")
if failures:
    raise SystemExit("; ".join(failures))
