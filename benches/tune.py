import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.envelope import oscillates
from measure.lock import LockError, lock_time, rising_edges
from measure.ringdown import Q_BAND, fit_band
from measure.waveform import excursion, period_average, read_wrdata, window


def average(t, v, start, stop):
    t, v = window(t, v, start, stop)
    return np.trapezoid(v, t) / (t[-1] - t[0])


ENABLE_AT = 100e-9
REF_PERIOD = 62.5e-9
CODES = ("low", "mid", "high")
AFTER_KICK = 0.1e-6
SETTLED_SPAN = 0.4e-6
CM_BAND = 5e-3

record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "tune.txt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
differential = record["v(outp)"] - record["v(outn)"]
common = (record["v(outp)"] + record["v(outn)"]) / 2
source = record["v(srcp)"] - record["v(srcn)"]

# KICKS
# Each kick's ring-down runs from just after its end to the start of the next kick.
kick_level = 0.5 * np.max(source)
kick_starts = rising_edges(t, source, kick_level)
kick_ends = rising_edges(t, -source, -kick_level)
if kick_starts.size != len(CODES) or kick_ends.size != len(CODES):
    raise SystemExit(f"found {kick_starts.size} kicks in the source, expected {len(CODES)}")
spans = dict(zip(CODES, zip(kick_ends + AFTER_KICK, np.append(kick_starts[1:], t[-1]))))

# RING-DOWNS
# The G_M's ripple is averaged out over one ring period, and every Q is fitted over the same
# band of tank swing. A figure is printed only where the fit holds, except that a swing that
# grows above the ripple is printed as the negative Q of an oscillating tank.
rings = {}
growing = []
for name, span in spans.items():
    smooth_t, smooth_v = period_average(*window(t, differential, *span), REF_PERIOD)
    try:
        band = fit_band(smooth_t, smooth_v, *Q_BAND)
        rings[name] = band.ring
        print(f"f0_{name}_mhz = {band.ring.f0 / 1e6:.4f}")
        print(f"q_{name} = {band.ring.q:.3f}")
        print(f"band_{name}_from_mv = {1000 * band.high:.2f}")
        print(f"band_{name}_to_mv = {1000 * band.low:.2f}")
        print(f"cycles_{name} = {band.cycles:.2f}")
    except ValueError as error:
        print(f"note: {name} code: {error}", file=sys.stderr)
    try:
        grows, q = oscillates(*window(t, differential, *span), REF_PERIOD)
    except ValueError as error:
        print(f"note: {name} code swing: {error}", file=sys.stderr)
        continue
    if grows:
        growing.append(q)
print(f"code_1mhz = {np.interp(spans['mid'][0], t, record['v(codeval)']):.0f}")
if "mid" in rings:
    print(f"q_1mhz = {rings['mid'].q:.3f}")
if growing:
    print(f"q_max = {min(growing):.3f}")
elif len(rings) == len(CODES):
    print(f"q_max = {max(ring.q for ring in rings.values()):.3f}")

# START-UP
# Both rings must run, the replica must lock, and the tank common mode must stay within 5 mV
# of its level just before the first kick.
first_kick = kick_starts[0]
settled = (first_kick - SETTLED_SPAN, first_kick)
for tap in ("v(tapp0)", "v(tapn0)"):
    if rising_edges(*window(t, record[tap], *settled), supply / 2).size < 5:
        raise SystemExit(f"{tap} is not running before the first kick")
# Lock is judged before the first kick. A replica that has not locked by then prints the whole
# run, which fails the start-up row.
replica = rising_edges(*window(t, record["v(xdut.xcore.br0)"], 0.0, first_kick), supply / 2)
try:
    locked = lock_time(replica, REF_PERIOD, start=ENABLE_AT)
except LockError:
    locked = t[-1] - ENABLE_AT
settled_cm = average(t, common, *settled)
early_t, early_cm = window(t, common, ENABLE_AT, first_kick)
outside = np.flatnonzero(np.abs(early_cm - settled_cm) > CM_BAND)
# A common mode still outside the band at the first kick has not settled, and prints the whole span.
cm_time = (early_t[min(outside[-1] + 1, early_t.size - 1)] if outside.size else early_t[0]) - ENABLE_AT
print(f"lock_us = {locked * 1e6:.3f}")
print(f"cm_settle_us = {cm_time * 1e6:.3f}")
print(f"cm_excursion_mv = {1000 * excursion(early_t, early_cm, settled_cm):.2f}")
print(f"start_us = {max(locked, cm_time) * 1e6:.3f}")

# POWER AT THE HIGHEST CODE
current = -average(t, record["i(vdd)"], *spans["high"])
print(f"power_uw = {current * supply * 1e6:.2f}")
