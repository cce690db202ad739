import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import rising_edges
from measure.waveform import read_wrdata

RIPPLE = 1e6
# Four whole ripple periods, starting 1 us after the ripple so that vbs and the tank sources
# have followed it
WINDOW = (5.0e-6, 9.0e-6)


def phasor(t, v):
    """1 MHz phasor of v (v = Re{X exp(j w t)}) from a least-squares fit with an offset and a drift."""
    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    t, v = t[inside], v[inside]
    w = 2 * np.pi * RIPPLE
    middle = (t - WINDOW[0]) / (WINDOW[1] - WINDOW[0]) - 0.5
    basis = np.column_stack([np.ones_like(t), middle, middle**2, np.cos(w * t), np.sin(w * t)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return coefficients[3] - 1j * coefficients[4]


def ring_phasor(node):
    """1 MHz phasor of a ring's frequency, from each period between rising edges."""
    edges = rising_edges(t, record[node], supply / 2)
    inside = edges[(edges >= WINDOW[0] - 100e-9) & (edges <= WINDOW[1] + 100e-9)]
    if inside.size < 40:
        sys.exit(f"{node}: {inside.size} edges in the window")
    # Each period's frequency belongs to its middle, and a uniform grid is not needed.
    periods = np.diff(inside)
    return phasor(inside[:-1] + periods / 2, 1 / periods)


record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ringsupply.txt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
if t[-1] < WINDOW[1] - 50e-9:
    sys.exit(f"record ends at {t[-1] * 1e6:.2f} us, before the window ends")

# SENSITIVITIES
# Each is the ring's 1 MHz frequency over the 1 MHz ripple at the pin, in Hz/V.
ripple = phasor(t, record["v(vdd)"])
ring_p = ring_phasor("v(xcore.p0)") / ripple
ring_n = ring_phasor("v(xcore.n0)") / ripple
replica = ring_phasor("v(xcore.r0)") / ripple
difference = ring_p - ring_n
common = (ring_p + ring_n) / 2

inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
print(f"ripple_mv = {abs(ripple) * 1e3:.3f}")
print(f"tank_offset_mv = {record['v(offset)'][inside].mean() * 1e3:.2f}")
print(f"sf_p_mhz_per_v = {abs(ring_p) / 1e6:.3f}")
print(f"sf_n_mhz_per_v = {abs(ring_n) / 1e6:.3f}")
print(f"sf_replica_mhz_per_v = {abs(replica) / 1e6:.3f}")
print(f"sf_phase_deg = {np.degrees(np.angle(common)):.1f}")
print(f"diff_khz_per_v = {abs(difference) / 1e3:.2f}")
print(f"diff_inphase_khz_per_v = {difference.real / 1e3:.2f}")
print(f"diff_phase_deg = {np.degrees(np.angle(difference)):.1f}")
print(f"mismatch_pct = {abs(difference) / abs(common) * 100:.2f}")
