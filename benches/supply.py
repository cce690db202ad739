import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.response import kick_transfer
from measure.ringdown import Q_BAND, fit_band
from measure.tone import tone
from measure.waveform import period_average, read_wrdata, window

RIPPLE = (7e-6, 11e-6)
RIPPLE_HZ = 1e6
MAIN_AT = 11e-6
REF_PERIOD = 62.5e-9
SETTLE = 0.5e-6

record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "supply.txt")
t = record["time"]
source = record["v(srcp)"] - record["v(srcn)"]
output = record["v(outp)"] - record["v(outn)"]

# PASSBAND GAIN
main = kick_transfer(t, source, output, MAIN_AT, SETTLE, [])
ring = main.ring
passband = abs(main.gain(ring.f0))

# SUPPLY GAIN AT 1 MHZ
# The code change and the first kick still ring at this code's f0 and Q while the ripple runs,
# so that ringing is fitted beside the 1 MHz tone.
supply, _ = tone(*window(t, record["v(vdd)"], *RIPPLE), RIPPLE_HZ)
leak, _ = tone(*window(t, output, *RIPPLE), RIPPLE_HZ, ringing=(ring.f0, ring.q))

print(f"code = {record['v(codeval)'][-1]:.0f}")
print(f"f0_mhz = {ring.f0 / 1e6:.4f}")
band = fit_band(*period_average(*window(t, output, MAIN_AT + SETTLE, t[-1]), REF_PERIOD), *Q_BAND)
print(f"q = {band.ring.q:.3f}")
print(f"band_from_mv = {1000 * band.high:.2f}")
print(f"band_to_mv = {1000 * band.low:.2f}")
print(f"h0_db = {20 * np.log10(passband):.3f}")
print(f"supply_gain_db = {20 * np.log10(leak / supply):.3f}")
print(f"psr_db = {20 * np.log10(passband * supply / leak):.3f}")
