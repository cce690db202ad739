import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import rising_edges
from measure.waveform import period_average, read_wrdata, window

REF_PERIOD = 62.5e-9
WATCH = 5e-6

record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "testexit.txt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
differential = record["v(outp)"] - record["v(outn)"]

# EXITS
# Each fall of TEST starts a watch of 5 us, or to the next rise of TEST where that comes first.
falls = rising_edges(t, -record["v(test)"], -supply / 2)
rises = rising_edges(t, record["v(test)"], supply / 2)
if falls.size != 2:
    raise SystemExit(f"TEST fell {falls.size} times, expected 2")
swings = []
for fall in falls:
    later = rises[rises > fall]
    stop = min(fall + WATCH, later[0] if later.size else t[-1], t[-1])
    code = np.interp(fall + REF_PERIOD, t, record["v(codeval)"])
    # The G_M's ripple is averaged over one ring period, and the swing is taken from the
    # difference the tank held when TEST fell.
    smooth_t, smooth_v = period_average(*window(t, differential, fall - REF_PERIOD, stop), REF_PERIOD)
    held = np.interp(fall, smooth_t, smooth_v)
    swing = np.max(np.abs(smooth_v[smooth_t >= fall] - held))
    print(f"watch_{code:.0f}_us = {1e6 * (stop - fall):.2f}")
    print(f"swing_{code:.0f}_mv = {1000 * swing:.2f}")
    swings.append(swing)
print(f"swing_mv = {1000 * max(swings):.2f}")
