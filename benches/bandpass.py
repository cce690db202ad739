import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.response import kick_transfer
from measure.ringdown import Q_BAND, fit_band
from measure.waveform import period_average, read_wrdata, window

MAIN_AT = 10e-6
REF_PERIOD = 62.5e-9
SETTLE = 0.5e-6
LEFTOVER = 0.1

record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "bandpass.txt")
t = record["time"]
source = record["v(srcp)"] - record["v(srcn)"]
output = record["v(outp)"] - record["v(outn)"]

# The first ring-down must be small beside the main one, since its removal rests on its fit.
first = kick_transfer(t, source, output, MAIN_AT, SETTLE, [])
ring = first.ring
print(f"leftover_mv = {1000 * first.leftover:.3f}")
if first.leftover > LEFTOVER * ring.amplitude:
    raise SystemExit(f"the tank still rings at {1000 * first.leftover:.1f} mV before the main kick, against "
                     f"{1000 * ring.amplitude:.1f} mV after it, so the gain is not measured")
at_f0, at_2f0 = abs(first.gain(ring.f0)), abs(first.gain(2 * ring.f0))

print(f"code = {record['v(codeval)'][-1]:.0f}")
print(f"f0_mhz = {ring.f0 / 1e6:.4f}")
# Q over the same band of tank swing as the tune bench, after the G_M ripple is averaged out
band = fit_band(*period_average(*window(t, output, MAIN_AT + SETTLE, t[-1]), REF_PERIOD), *Q_BAND)
print(f"q = {band.ring.q:.3f}")
print(f"band_from_mv = {1000 * band.high:.2f}")
print(f"band_to_mv = {1000 * band.low:.2f}")
print(f"h0_db = {20 * np.log10(at_f0):.3f}")
print(f"selectivity_db = {20 * np.log10(at_f0 / at_2f0):.3f}")
