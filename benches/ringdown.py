import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import spice
from measure.lock import rising_edges
from measure.ringdown import Q_BAND, fit_band
from measure.waveform import period_average, read_wrdata, window

REF_PERIOD = 62.5e-9
AFTER_KICK = 0.1e-6

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
record = read_wrdata(folder / "ringdown.txt")
t = record["time"]
differential = record["v(outp)"] - record["v(outn)"]
source = record["v(srcp)"] - record["v(srcn)"]

# RING-DOWN
# The same fit as tune's, from just after the kick's end to the end of the record.
# The kick may be either sign; its end is where the source falls back through half its size.
kick = source if source.max() >= -source.min() else -source
ends = rising_edges(t, -kick, -0.5 * kick.max())
if ends.size != 1:
    raise SystemExit(f"found {ends.size} kick ends in the source, expected 1")
smooth_t, smooth_v = period_average(*window(t, differential, ends[0] + AFTER_KICK, t[-1]), REF_PERIOD)
band = fit_band(smooth_t, smooth_v, *Q_BAND)
print(f"f0_mhz = {band.ring.f0 / 1e6:.4f}")
print(f"q = {band.ring.q:.3f}")
print(f"band_from_mv = {1000 * band.high:.2f}")
print(f"band_to_mv = {1000 * band.low:.2f}")
print(f"cycles = {band.cycles:.2f}")

# COST
# From ngspice's rusage in the run's log.
counts = spice.rusage((folder / "run.log").read_text())
for name in ("Transient timepoints", "Transient iterations"):
    if name not in counts:
        raise SystemExit(f"no '{name}' in run.log")
print(f"points_per_us = {counts['Transient timepoints'] / (t[-1] * 1e6):.0f}")
print(f"iterations = {counts['Transient iterations']:.0f}")
