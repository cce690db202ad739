import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import rising_edges
from measure.waveform import read_wrdata

# WINDOWS OF THE DV STEPS
# Each ends before the next step and starts 1 us after its own. The first waits until 4 us,
# because at the slow corner the pull-up bias settles for about 3 us after EN.
ZERO = (4.0e-6, 8.95e-6)
SMALL = (10.0e-6, 15.95e-6)
HIGH = (17.0e-6, 19.95e-6)
LOW = (21.0e-6, 24.0e-6)
SMALL_DV = 1e-3
LARGE_DV = 20e-3


def inside(edges, span):
    return edges[(edges >= span[0]) & (edges <= span[1])]


def frequency(edges, span):
    """Ring frequency from a straight-line fit of the edge times over the window."""
    times = inside(edges, span)
    if times.size < 20:
        sys.exit(f"{times.size} edges between {span[0] * 1e6:.1f} and {span[1] * 1e6:.1f} us")
    slope = np.polyfit(np.arange(times.size), times, 1)[0]
    return 1 / slope


def difference(span):
    return frequency(edges_p, span) - frequency(edges_n, span)


def phase_steps(span):
    """Advance of the tap-0 phase of ring N behind ring P in each cycle of ring P, in degrees."""
    times_p = inside(edges_p, span)
    # Edges are paired by count from the first one, so the lag grows past a period without a wrap.
    first = np.searchsorted(edges_n, times_p[0])
    count = min(times_p.size, np.searchsorted(edges_n, span[1]) - first)
    lag = edges_n[first:first + count] - times_p[:count]
    return 360 * np.diff(lag) / np.diff(times_p[:count])


record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "pull.txt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
if t[-1] < LOW[1] - 50e-9:
    sys.exit(f"record ends at {t[-1] * 1e6:.2f} us, before the last window")
edges_p = rising_edges(t, record["v(xcore.p0)"], supply / 2)
edges_n = rising_edges(t, record["v(xcore.n0)"], supply / 2)

# K_VCO FROM THE LARGE STEPS
# P and N each see half of dV, so the ring-to-ring difference is K_VCO * dV.
high = difference(HIGH)
low = difference(LOW)
kvco = (high - low) / (2 * LARGE_DV)

# SMALL-SIGNAL DIFFERENCE AND OFFSET
zero = difference(ZERO)
small = difference(SMALL)
ratio = (small - zero) / (kvco * SMALL_DV)

# PHASE STEPS AT +20 MV
steps = phase_steps(HIGH)
mean = steps.mean()
spread = np.max(np.abs(steps - mean)) / abs(mean)

print(f"diff_zero_khz = {zero / 1e3:.3f}")
print(f"diff_1mv_khz = {(small - zero) / 1e3:.3f}")
print(f"diff_high_khz = {high / 1e3:.2f}")
print(f"diff_low_khz = {low / 1e3:.2f}")
print(f"step_mean_deg = {mean:.3f}")
print(f"step_min_deg = {steps.min():.3f}")
print(f"step_max_deg = {steps.max():.3f}")
print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
print(f"ratio_1mv_pct = {abs(ratio - 1) * 100:.1f}")
print(f"step_spread_pct = {spread * 100:.1f}")
print(f"offset_mv = {abs(zero / kvco) * 1e3:.3f}")
