import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import rising_edges
from measure.waveform import read_wrdata, uniform

STEP_AT = 5e-6
LOSS = (40e-9, 85e-9)
BEFORE = (4.2e-6, 5.0e-6)
RAMP = (5.15e-6, 5.9e-6)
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
conductance = float(np.mean(record["inductor"][early]) / np.mean(record["across"][early]))
grid, current = uniform(t, record["inductor"] - conductance * record["across"], GRID)
count = int(round(period / GRID))
smooth = np.convolve(current, np.ones(count) / count, mode="same")
inside = (grid > grid[0] + period) & (grid < grid[-1] - period)
grid, smooth = grid[inside], smooth[inside]

# DELAY AND INDUCTANCE
# The G_M current drops part of the step on the 100 Ohm, so the voltage across the tank sags as the
# current grows and the ramp bends. The current is therefore fitted to the flux of the voltage
# across the tank, delayed by tau and averaged like the current, plus the drift that the tank offset
# gives before the step. Tau is where the fit is best, and L is the flux over the current.
times, across = uniform(t, record["across"], GRID)
flux = np.cumsum(across) * GRID
flux = np.convolve(flux, np.ones(count) / count, mode="same")
fit = (grid >= BEFORE[0]) & (grid <= RAMP[1])
best = None
for delay in np.arange(-20e-9, 60e-9, 0.25e-9):
    delayed = np.interp(grid[fit] - delay, times, flux)
    basis = np.column_stack([np.ones(delayed.size), grid[fit] - STEP_AT, delayed])
    weights, residual = np.linalg.lstsq(basis, smooth[fit], rcond=None)[:2]
    if best is None or residual[0] < best[0]:
        best = (float(residual[0]), delay, weights)
residual, delay, weights = best
if weights[2] <= 0:
    sys.exit(f"inductor current falls with the flux ({weights[2]:.3g} A/Vs)")
rms = np.sqrt(residual / np.count_nonzero(fit))
during = (times >= RAMP[0]) & (times <= RAMP[1])

print(f"ring_mhz = {1 / period / 1e6:.3f}")
print(f"loss_us = {conductance * 1e6:.3f}")
print(f"across_mv = {float(np.mean(across[during])) * 1e3:.2f}")
print(f"fit_rms_na = {rms * 1e9:.1f}")
print(f"tau_ns = {delay * 1e9:.2f}")
print(f"l_mh = {1 / weights[2] * 1e3:.3f}")
