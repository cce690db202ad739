import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.response import kick_transfer
from measure.ringdown import Q_BAND, fit_band
from measure.waveform import period_average, read_wrdata, window

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
REF_PERIOD = 62.5e-9
BANDPASS_MAIN_AT = 10e-6
BANDPASS_SETTLE = 0.5e-6
BANDPASS_LEFTOVER = 0.1
TUNE_MID_CODE = 1
FIGURES = Path(__file__).resolve().parent / "figures"
USAGE = """usage: python3 doc/figures.py RUN MODEL
RUN is the output folder of a sign-off run (build/signoff/tbpf after `signoff run`), and MODEL
the folder of the model's code sweeps (build/model after `make model-sweep`). The plots are
written to doc/figures. Needs matplotlib, which only this script imports."""


def save(figure, name):
    FIGURES.mkdir(exist_ok=True)
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=90)
    plt.close(figure)


def kick_spans(t, source):
    level = 0.5 * np.max(source)
    above = source > level
    starts = t[1:][above[1:] & ~above[:-1]]
    ends = t[1:][~above[1:] & above[:-1]]
    return starts, ends


# F0 AND Q OVER CODE
def tuning(run, model):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        sweep = np.genfromtxt(model / f"sweep_{corner}.csv", delimiter=",", names=True)
        top.plot(sweep["code"], sweep["f0_mhz"], color=COLOURS[corner], label=f"model, {corner}")
        bottom.plot(sweep["code"], sweep["q"], color=COLOURS[corner])
        points = tune_points(run, corner)
        top.plot(points[:, 0], points[:, 1], "o", color=COLOURS[corner], mfc="none")
        bottom.plot(points[:, 0], points[:, 2], "o", color=COLOURS[corner], mfc="none")
    top.axhspan(0.8, 1.6, color="0.9", zorder=0)
    top.set_ylabel("f0 (MHz)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("CODE")
    top.legend(fontsize=8, title="lines model, circles transistors", title_fontsize=8)
    save(figure, "tuning.png")


def tune_points(run, corner):
    """CODE, f0 in MHz and Q of each ring-down of the tune bench at one corner."""
    record = read_wrdata(run / "spec" / "tune" / corner / "tune.txt")
    t = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    starts, ends = kick_spans(t, record["v(srcp)"] - record["v(srcn)"])
    points = []
    for start, stop in zip(ends + 0.1e-6, np.append(starts[1:], t[-1])):
        code = np.interp(start, t, record["v(codeval)"])
        try:
            band = fit_band(*period_average(*window(t, differential, start, stop), REF_PERIOD), *Q_BAND)
        except ValueError:
            continue
        points.append((round(code), band.ring.f0 / 1e6, band.ring.q))
    return np.array(points)


# RING-DOWN
def ringdown(run, corner="tt"):
    record = read_wrdata(run / "spec" / "tune" / corner / "tune.txt")
    t = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    starts, ends = kick_spans(t, record["v(srcp)"] - record["v(srcn)"])
    start, stop = ends[TUNE_MID_CODE], starts[TUNE_MID_CODE + 1]
    smooth_t, smooth_v = period_average(*window(t, differential, start + 0.1e-6, stop), REF_PERIOD)
    band = fit_band(smooth_t, smooth_v, *Q_BAND)
    ring = band.ring
    span_t, span_v = window(t, differential, start - 0.5e-6, stop)
    envelope = ring.amplitude * np.exp(-np.pi * ring.f0 * (smooth_t - ring.start) / ring.q)
    code = np.interp(start + 0.1e-6, t, record["v(codeval)"])

    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot((span_t - start) * 1e6, span_v * 1e3, lw=0.6, color="tab:blue")
    fitted = (smooth_t >= ring.start) & (envelope <= 1.3 * band.high) & (envelope >= 0.7 * band.low)
    for sign in (1, -1):
        axes.plot((smooth_t[fitted] - start) * 1e6, (ring.offset + sign * envelope[fitted]) * 1e3,
                  color="tab:orange", lw=1.2)
    axes.set_xlabel("time after the kick (us)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"CODE {code:.0f}, {corner}: f0 {ring.f0 / 1e6:.3f} MHz, Q {ring.q:.1f} "
                   f"over {1e3 * band.high:.0f} to {1e3 * band.low:.0f} mV", fontsize=9)
    save(figure, "ringdown.png")


# BANDPASS RESPONSE
def bandpass(run):
    figure, axes = plt.subplots(figsize=(6, 3))
    # The 300 ns main kick has no energy near 3.3 MHz, so the plot stops at 2.5 MHz.
    freqs = np.geomspace(0.3e6, 2.5e6, 200)
    for corner in CORNERS:
        path = run / "spec" / "bandpass" / corner / "bandpass.txt"
        if not path.exists():
            continue
        record = read_wrdata(path)
        t = record["time"]
        response = kick_transfer(t, record["v(srcp)"] - record["v(srcn)"], record["v(outp)"] - record["v(outn)"],
                                 BANDPASS_MAIN_AT, BANDPASS_SETTLE, freqs)
        # As in the bandpass bench, a corner whose earlier ringing is large beside the kick is left out.
        if response.leftover > BANDPASS_LEFTOVER * response.ring.amplitude:
            continue
        gain_db = 20 * np.log10(np.abs(response.gains))
        axes.semilogx(freqs / 1e6, gain_db, color=COLOURS[corner],
                      label=f"{corner}, CODE {record['v(codeval)'][-1]:.0f}")
    axes.set_xticks([0.3, 0.5, 0.8, 1, 1.6, 2.5])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("OUTP - OUTN over source (dB)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, "bandpass.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    run, model = Path(sys.argv[1]), Path(sys.argv[2])
    ringdown(run)
    bandpass(run)
    tuning(run, model)


if __name__ == "__main__":
    main()
