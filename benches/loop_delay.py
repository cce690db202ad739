import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import rising_edges
from measure.waveform import read_wrdata, uniform

STEP_AT = 3e-6
STEP_DV = 20e-3
LOSS = (40e-9, 85e-9)
BEFORE = (2.4e-6, 3.0e-6)
RAMP = (3.15e-6, 3.9e-6)
GRID = 0.25e-9

record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop_delay.txt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
if t[-1] < RAMP[1] + 100e-9:
    sys.exit(f"record ends at {t[-1] * 1e6:.2f} us, before the end of the ramp")

# CURRENT OVER ONE RING PERIOD
# The ring period is taken from tap 0 before the step, and a centred box of that length
# removes the detector ripple without delaying a ramp.
edges = rising_edges(t, record["v(tapp0)"], supply / 2)
edges = edges[(edges > BEFORE[0]) & (edges < BEFORE[1])]
if edges.size < 5:
    sys.exit("ring P does not run before the step")
period = float(np.mean(np.diff(edges)))

# G_M CURRENT
# The code-scaled loss carries its share of the node current at once, so it is taken out with the
# conductance found while the G_M was off.
early = (t >= LOSS[0]) & (t <= LOSS[1])
conductance = float(np.mean(record["inductor"][early]) / np.mean(record["v(delta)"][early]))
grid, current = uniform(t, record["inductor"] - conductance * record["v(delta)"], GRID)
count = int(round(period / GRID))
smooth = np.convolve(current, np.ones(count) / count, mode="same")
inside = (grid > grid[0] + period) & (grid < grid[-1] - period)
grid, smooth = grid[inside], smooth[inside]

# RAMP AGAINST THE LEVEL BEFORE THE STEP
before = (grid >= BEFORE[0]) & (grid <= BEFORE[1])
level = float(smooth[before].mean())
ramp = (grid >= RAMP[0]) & (grid <= RAMP[1])
slope, offset = np.polyfit(grid[ramp] - STEP_AT, smooth[ramp], 1)
if slope <= 0:
    sys.exit(f"inductor current falls by {-slope:.3g} A/s after a positive step")
delay = (level - offset) / slope
rms = float(np.sqrt(np.mean((smooth[ramp] - (slope * (grid[ramp] - STEP_AT) + offset)) ** 2)))

print(f"ring_mhz = {1 / period / 1e6:.3f}")
print(f"loss_us = {conductance * 1e6:.3f}")
print(f"level_ua = {level * 1e6:.3f}")
print(f"slope_ua_per_us = {slope * 1e-6 * 1e6:.3f}")
print(f"ramp_rms_na = {rms * 1e9:.1f}")
print(f"tau_ns = {delay * 1e9:.2f}")
print(f"l_mh = {STEP_DV / slope * 1e3:.3f}")
