import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import spice
from measure.modelfit import (block_parameters, code_nearest, ring_figures, settle_time,
                              tank_capacitance, tank_figures, unit_at)
from measure.ringdown import Q_BAND, fit_band
from measure.waveform import period_average, read_wrdata, window

REF_PERIOD = 62.5e-9
ENABLE_AT = 100e-9
KICK = {"kick_v": 0.8, "kick_us": 2.8, "kick_ns": 200.0}
RINGDOWN_STOP_US = 7.4
DELAY_PASSES = 2
AFTER_KICK = 0.1e-6
TONE = {"tone_v": 0.02, "tone_mhz": 1.0, "tone_us": 0.0}
SETTLE_STOP_US = 50.0
SETTLE_BAND = 0.02
SETTLE_FINAL_US = 8.0

# Icarus and Verilator run the same source with the same arithmetic, so any difference beyond
# these is a fault of one of them.
SIMULATOR_F0_TOLERANCE = 1e-3     # relative
SIMULATOR_SETTLE_TOLERANCE = 0.1  # us

MODEL_SOURCES = [ROOT / "model" / "tbpf_model_bench.sv", ROOT / "model" / "tbpf_model.sv"]
PARAMETER_FILE = "tbpf_model_params.svh"

run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "bench"))
header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
corner = os.environ.get("SIGNOFF_CORNER", "tt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
iterations = {}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# NGSPICE
def simulate(name, deck, params=None):
    try:
        output, count, seconds = spice.simulate(name, ROOT / deck, run_dir,
                                                f"* {name} for the model bench at {corner}",
                                                header, netlist, params)
    except spice.SimulationError as error:
        fail(str(error))
    iterations[name] = (count, seconds)
    return output


# MODEL SIMULATORS
def write_parameters(parameters):
    lines = [f"    .{name}({float(value)!r})" for name, value in parameters.items()]
    (run_dir / PARAMETER_FILE).write_text(",\n".join(lines) + "\n")


def build_icarus():
    binary = run_dir / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(run_dir), "-o", str(binary),
                    *map(str, MODEL_SOURCES)], check=True)
    return ["vvp", "-n", str(binary)]


def build_verilator():
    folder = run_dir / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    with open(run_dir / "verilator.log", "w") as out:
        subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                        "-Wno-ZERODLY", "--top-module", "tbpf_model_bench", "-I" + str(run_dir),
                        "--Mdir", str(folder), "-o", "model", *map(str, MODEL_SOURCES)],
                       check=True, stdout=out, stderr=subprocess.STDOUT)
    return [str(folder / "model")]


def run_model(command, record, settings):
    args = [f"+record={record}"] + [f"+{key}={value}" for key, value in settings.items()]
    done = subprocess.run(command + args, cwd=run_dir, capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower():
        fail(f"model run {record} failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    data = np.loadtxt(run_dir / record, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        fail(f"model run {record} wrote {data.shape[0] if data.ndim == 2 else 0} samples")
    return data[:, 0], data[:, 1] - data[:, 2]


def ringdown(t, v):
    start = KICK["kick_us"] * 1e-6 + KICK["kick_ns"] * 1e-9 + AFTER_KICK
    smooth_t, smooth_v = period_average(*window(t, v, start, t[-1]), REF_PERIOD)
    return fit_band(smooth_t, smooth_v, *Q_BAND).ring


def main():
    if not (header and netlist):
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    run_dir.mkdir(parents=True, exist_ok=True)

    # BLOCK BENCHES
    simulate("model_ring", "benches/model_ring.sp")
    rings = ring_figures(read_wrdata(run_dir / "model_ring.txt"), supply)
    simulate("model_tank", "benches/model_tank.sp")
    tank = tank_figures(read_wrdata(run_dir / "model_tank.txt"))
    units = tank["units"]

    # CODE NEAREST 1 MHZ
    kvco = rings["k_vco_hz"]
    code = code_nearest(kvco, unit_at(units, 19), tank_capacitance(tank, 19), 1e6)
    code = code_nearest(kvco, unit_at(units, code), tank_capacitance(tank, code), 1e6)
    parameters = block_parameters(rings, tank, supply)

    # TRANSISTOR RING-DOWN
    simulate("model_ringdown", "benches/model_ringdown.sp", {"code": code})
    record = read_wrdata(run_dir / "model_ringdown.txt")
    transistor = ringdown(record["time"], record["v(outp)"] - record["v(outn)"])

    # LOOP DELAY FROM THE NET LOSS
    # The loop_delay bench's delay still moves with its fit window, so the delay is set here from
    # the net loss instead. Its negative conductance tau/L lowers 1/Q by omega tau, since
    # L omega C = 1/omega. The first pass has no delay, and a second pass corrects what the
    # delay does to the PWM.
    tau = 0.0
    settings_ringdown = {"code": code, "stop_us": RINGDOWN_STOP_US, "sample_ns": 2.5, **KICK}
    for attempt in range(DELAY_PASSES):
        parameters["TAU_LOOP_S"] = tau
        write_parameters(parameters)
        trial = ringdown(*run_model(build_icarus(), f"model_ringdown_pass{attempt}.txt",
                                    settings_ringdown))
        if attempt == 0:
            q_no_delay = trial.q
        tau += (1 / trial.q - 1 / transistor.q) / (2 * math.pi * trial.f0)
        # A tank that loses more than the passive model has no delay to give. The model then runs
        # without one, so its Q is the higher and its settling the longer, and f0 is still compared.
        if tau < 0:
            print(f"note: the transistors lose more than the model's passive tank (Q {transistor.q:.2f} "
                  f"against {q_no_delay:.2f}), so the model runs without loop delay", file=sys.stderr)
            tau = 0.0
            break
    parameters["TAU_LOOP_S"] = tau
    write_parameters(parameters)

    # MODEL RUNS
    settings_settle = {"code": code, "stop_us": SETTLE_STOP_US, "sample_ns": 5.0, **TONE}
    results = {}
    for simulator, command in (("icarus", build_icarus()), ("verilator", build_verilator())):
        ring = ringdown(*run_model(command, f"model_ringdown_{simulator}.txt", settings_ringdown))
        t, v = run_model(command, f"model_settle_{simulator}.txt", settings_settle)
        settle = settle_time(t, v, TONE["tone_mhz"] * 1e6, ENABLE_AT, SETTLE_BAND,
                             SETTLE_FINAL_US * 1e-6)
        results[simulator] = (ring, settle)
    (ring_i, settle_i), (ring_v, settle_v) = results["icarus"], results["verilator"]
    if abs(ring_i.f0 - ring_v.f0) > SIMULATOR_F0_TOLERANCE * ring_i.f0:
        fail(f"Icarus and Verilator disagree on f0: {ring_i.f0:.1f} and {ring_v.f0:.1f} Hz")
    if abs(settle_i - settle_v) * 1e6 > SIMULATOR_SETTLE_TOLERANCE:
        fail(f"Icarus and Verilator disagree on settle: {settle_i * 1e6:.3f} and "
             f"{settle_v * 1e6:.3f} us")

    # FIGURES
    error = abs(ring_i.f0 - transistor.f0) / transistor.f0 * 100
    figures = {
        "f0_error_pct": f"{error:.3f}",
        "settle_us": f"{settle_i * 1e6:.3f}",
        "code_1mhz": f"{code}",
        "f0_transistor_mhz": f"{transistor.f0 / 1e6:.4f}",
        "f0_model_mhz": f"{ring_i.f0 / 1e6:.4f}",
        "q_transistor": f"{transistor.q:.3f}",
        "q_model": f"{ring_i.q:.3f}",
        "q_model_no_delay": f"{q_no_delay:.3f}",
        "kvco_mhz_per_v": f"{kvco / 1e6:.4f}",
        "ring_offset_khz": f"{rings['ring_offset_hz'] / 1e3:.3f}",
        "kb_mhz_per_v": f"{rings['k_b_hz'] / 1e6:.3f}",
        "i_unit_ua": f"{unit_at(units, code) * 1e6:.5f}",
        "c_t_pf": f"{tank_capacitance(tank, code) * 1e12:.4f}",
        "tau_ns": f"{tau * 1e9:.3f}",
    }
    for name, (count, seconds) in iterations.items():
        figures[f"newton_{name.removeprefix('model_')}"] = f"{count}"
        figures[f"cpu_{name.removeprefix('model_')}_s"] = f"{seconds:.1f}"
    for name, value in figures.items():
        print(f"{name} = {value}")

    # PARAMETERS FOR THE LONG RECORDS
    (run_dir / "model_parameters.json").write_text(json.dumps(
        {"corner": corner, "code_1mhz": code, "parameters": parameters,
         "figures": figures}, indent=2) + "\n")


if __name__ == "__main__":
    main()
