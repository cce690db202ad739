import argparse
import csv
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.compression import compression_point
from measure.modelfit import FIXED_UNITS, settle_time
from measure.ringdown import Q_BAND, fit_band
from measure.spectrum import spurs
from measure.tone import tone
from measure.waveform import period_average, window

REF_PERIOD = 62.5e-9
ENABLE_AT = 100e-9
KICK = {"kick_v": 0.8, "kick_us": 2.8, "kick_ns": 200.0}
SWEEP_STOP_US = 9.0
SPUR_STOP_US = 240.0
SPUR_FROM_US = 40.0
SPUR_TONE_V = 0.1
GAIN_TONES_V = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0)
GAIN_STOP_US = 60.0
GAIN_FROM_US = 40.0
SETTLE_TONE_V = 0.02
SETTLE_STOP_US = 50.0
SETTLE_CODES = (0, 8, 16, 24, 32, 48, 64, 80, 96, 112, 127)
SOURCES = [ROOT / "model" / "tbpf_model_bench.sv", ROOT / "model" / "tbpf_model.sv"]


def build(corner):
    """Verilator build of the model with the parameters that the model bench left for the corner."""
    run = ROOT / "build" / "signoff" / f"model_{corner}" / "spec" / "model" / corner
    parameters = run / "tbpf_model_params.svh"
    summary = run / "model_parameters.json"
    if not (parameters.is_file() and summary.is_file()):
        sys.exit(f"no model parameters in {run}: run signoff sim signoff/tbpf.toml model "
                 f"--corner {corner} --out build/signoff/model_{corner} first")
    folder = ROOT / "build" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, folder / parameters.name)
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                    "-Wno-ZERODLY", "--top-module", "tbpf_model_bench", "-I" + str(folder),
                    "--Mdir", str(folder / "verilator"), "-o", "model", *map(str, SOURCES)],
                   check=True, stdout=subprocess.DEVNULL)
    return folder, json.loads(summary.read_text())


def run(folder, name, settings):
    args = [f"+record={name}.txt"] + [f"+{key}={value}" for key, value in settings.items()]
    subprocess.run([str(folder / "verilator" / "model"), *args], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL)
    data = np.loadtxt(folder / f"{name}.txt", skiprows=1)
    return data[:, 0], data[:, 1] - data[:, 2]


def ringdown(t, v):
    start = KICK["kick_us"] * 1e-6 + KICK["kick_ns"] * 1e-9 + 0.1e-6
    return fit_band(*period_average(*window(t, v, start, t[-1]), REF_PERIOD), *Q_BAND).ring


def f0_at(summary, code):
    return float(summary["figures"]["f0_model_mhz"]) * 1e6 * math.sqrt(
        (FIXED_UNITS + code) / (FIXED_UNITS + summary["code_1mhz"]))


def sweep(corner, folder, summary):
    rows = []
    for code in range(128):
        t, v = run(folder, "sweep", {"code": code, "stop_us": SWEEP_STOP_US, **KICK})
        ring = ringdown(t, v)
        rows.append((code, ring.f0 / 1e6, ring.q))
    with open(ROOT / "build" / "model" / f"sweep_{corner}.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "f0_mhz", "q"])
        writer.writerows([(code, f"{f0:.5f}", f"{q:.3f}") for code, f0, q in rows])
    f0 = [row[1] for row in rows]
    q = [row[2] for row in rows]
    steps = [100 * (b / a - 1) for a, b in zip(f0, f0[1:])]
    print(f"{corner}: f0 {f0[0]:.4f} to {f0[-1]:.4f} MHz, largest step {max(steps):.2f} %, "
          f"Q {min(q):.2f} to {max(q):.2f} (CODE {q.index(min(q))} and {q.index(max(q))})")


def spur_record(corner, folder, summary):
    code = summary["code_1mhz"]
    freq = f0_at(summary, code)
    t, v = run(folder, "spurs", {"code": code, "stop_us": SPUR_STOP_US, "sample_ns": 1.0,
                                 "record_from_us": SPUR_FROM_US, "tone_v": SPUR_TONE_V,
                                 "tone_mhz": freq / 1e6})
    level, found = spurs(t, v, freq)
    lines = [f"corner {corner} code {code} tone {freq / 1e6:.4f} MHz, {SPUR_TONE_V * 1e3:.0f} mV "
             f"differential peak at the source, tank {level * 1e3:.2f} mV peak"]
    lines += [f"spur {spur.frequency / 1e6:.3f} MHz {spur.dbc:.1f} dBc" for spur in found]
    (ROOT / "build" / "model" / f"spurs_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def gain_record(corner, folder, summary):
    code = summary["code_1mhz"]
    freq = f0_at(summary, code)
    rows = []
    for amplitude in GAIN_TONES_V:
        t, v = run(folder, "gain", {"code": code, "stop_us": GAIN_STOP_US,
                                    "record_from_us": GAIN_FROM_US, "tone_v": amplitude,
                                    "tone_mhz": freq / 1e6})
        tank, _ = tone(t, v, freq)
        rows.append((amplitude, tank, tank / amplitude))
    with open(ROOT / "build" / "model" / f"gain_{corner}.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["source_mv", "tank_mv", "gain_db"])
        writer.writerows([(f"{a * 1e3:.1f}", f"{b * 1e3:.3f}", f"{20 * math.log10(g):.3f}")
                          for a, b, g in rows])
    point, reached = compression_point([row[1] for row in rows], [row[2] for row in rows])
    print(f"{corner}: gain {20 * math.log10(rows[0][2]):.2f} dB at {rows[0][0] * 1e3:.0f} mV, "
          f"1 dB compression {'at' if reached else 'beyond'} {point * 1e3:.1f} mV peak at the tank")


def settle_record(corner, folder, summary):
    sweep_file = ROOT / "build" / "model" / f"sweep_{corner}.csv"
    if not sweep_file.is_file():
        sys.exit(f"{sweep_file} is missing: run the sweep first")
    with open(sweep_file) as handle:
        f0 = {int(row["code"]): float(row["f0_mhz"]) * 1e6 for row in csv.DictReader(handle)}
    rows = []
    for code in SETTLE_CODES:
        t, v = run(folder, "settle", {"code": code, "stop_us": SETTLE_STOP_US, "sample_ns": 5.0,
                                      "tone_v": SETTLE_TONE_V, "tone_mhz": f0[code] / 1e6})
        rows.append((code, settle_time(t, v, f0[code], ENABLE_AT, 0.02, 8e-6)))
    with open(ROOT / "build" / "model" / f"settle_{corner}.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "f0_mhz", "settle_us"])
        writer.writerows([(code, f"{f0[code] / 1e6:.4f}", f"{s * 1e6:.2f}") for code, s in rows])
    worst = max(rows, key=lambda row: row[1])
    print(f"{corner}: settle {min(r[1] for r in rows) * 1e6:.2f} to {worst[1] * 1e6:.2f} us "
          f"(CODE {worst[0]})")


RECORDS = {"sweep": sweep, "spurs": spur_record, "gain": gain_record, "settle": settle_record}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    folder, summary = build(options.corner)
    RECORDS[options.record](options.corner, folder, summary)


if __name__ == "__main__":
    main()
