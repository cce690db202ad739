import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import spice
from measure.inductance import (error_pct, inductance_from_counts, inductance_from_steps,
                                kvco_from_counts, tail_from_inductance)
from measure.lock import rising_edges
from measure.modelfit import FIXED_UNITS
from measure.waveform import read_wrdata, uniform, window

CODE = 15
CELLS = 5
# The G_M's unit reference sets the tail unit from the pin current alone, 3/2 of the bias
# block's device current IBIAS/34 at every corner, and the tail is 7 + CODE units.
IBIAS = 5e-6
TAIL_UNIT = 1.5 * IBIAS / 34
REF_PERIOD = 62.5e-9
COUNT_WINDOW = 256 * REF_PERIOD
DRAIN_LIMIT = 16 * REF_PERIOD
CONTROL_BAND = 2e-3
# The first 150 ns of each step are left out while the 100 Ohm sources take over the tank.
STEP_SKIP = 150e-9
STEP_V = 20e-3
DUTY_RANGE = (0.1, 0.9)
VTEST_STEP = 0.05
COUNTER_SOURCES = [ROOT / "rtl" / "tbpf_counter_cosim.sv", ROOT / "rtl" / "tbpf_counter.sv"]

run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "testmode"))
header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
corner = os.environ.get("SIGNOFF_CORNER", "tt")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
iterations = {}
# Conditions that void the measurement but leave its figures computable. They are printed
# with the figures, and the bench then exits non-zero.
problems = []


def fail(message):
    print(f"testmode: {message}", file=sys.stderr)
    sys.exit(1)


# NGSPICE
def simulate(name, params=None):
    try:
        output, count, seconds = spice.simulate(name, ROOT / "benches" / f"{name}.sp", run_dir,
                                                f"* {name} for the testmode bench at {corner}",
                                                header, netlist, params)
    except spice.SimulationError as error:
        fail(str(error))
    iterations[name] = (count, seconds)
    return output


def measured(output, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not values:
        fail(f"the deck printed no {name}")
    return float(values[-1])


def build_counter():
    # d_cosim is given a name relative to the run folder, because ngspice lowers the case
    # of sim_args and a path to the project may hold capitals.
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tbpf_counter_cosim",
                    "-o", str(run_dir / "tbpf_counter.vvp"), *map(str, COUNTER_SOURCES)],
                   check=True)


# WAVEFORMS
def average(t, v, start, stop):
    t, v = window(t, v, start, stop)
    return np.trapezoid(v, t) / (t[-1] - t[0])


def smooth(t, v, start, stop, span):
    """Moving average over span on a 0.5 ns grid, to remove the G_M switching ripple."""
    tu, vu = uniform(*window(t, v, start, stop), 0.5e-9)
    taps = max(1, int(round(span / 0.5e-9)))
    return tu[taps - 1:], np.convolve(vu, np.ones(taps) / taps, mode="valid")


def ramp_figures(record):
    t = record["time"]
    connect = record["v(connect)"]
    connected = rising_edges(t, connect, 0.5)
    released = rising_edges(t, -connect, -0.5)
    if connected.size != 1 or released.size != 1:
        fail("the ramp sources were not connected exactly once")

    # STEPS
    # The sources are connected for two equal steps, and the second begins half-way. The
    # switching ripple repeats with the ring period, so the current and voltage are averaged
    # over one period of ring P before the slopes are taken.
    middle = (connected[0] + released[0]) / 2
    ramps = ((connected[0] + STEP_SKIP, middle), (middle + STEP_SKIP, released[0]))
    edges = rising_edges(*window(t, record["v(tapp0)"], ramps[0][0], ramps[1][1]), supply / 2)
    period = float(np.mean(np.diff(edges)))
    current = (record["i(vdriven)"] - record["i(vdrivep)"]) / 2
    differential = record["v(outp)"] - record["v(outn)"]
    start, stop = ramps[0][0] - period, ramps[1][1]
    ts, current_s = smooth(t, current, start, stop, period)
    _, differential_s = smooth(t, differential, start, stop, period)
    inductance = inductance_from_steps(ts, current_s, differential_s, *ramps)

    # CHECKS
    # The detectors are linear only while their duty stays clear of 0 and 1.
    duty_t, duty = smooth(t, record["v(xdut.xor0)"] > supply / 2, start, stop, period)
    _, duty = window(duty_t, duty, ramps[0][0], ramps[1][1])
    if duty.min() < DUTY_RANGE[0] or duty.max() > DUTY_RANGE[1]:
        problems.append(f"detector duty spans {duty.min():.2f} to {duty.max():.2f} in the ramp, "
                        f"outside its linear range")
    levels = [average(t, differential, *span) for span in ramps]
    if abs(abs(levels[0] - levels[1]) - 2 * STEP_V) > 0.2 * STEP_V:
        problems.append(f"tank steps are {levels[0] * 1e3:.2f} and {levels[1] * 1e3:.2f} mV, "
                        f"not +-20 mV")
    # The rings pull each other's phase, so a ramp can run unevenly. The bend compares the
    # slopes of the two halves of each step and is printed, as the fit over the step averages it.
    bends = []
    for begin, end in ramps:
        half = (begin + end) / 2
        slopes = [np.polyfit(*window(ts, current_s, a, b), 1)[0] for a, b in ((begin, half), (half, end))]
        bends.append(abs(slopes[1] - slopes[0]) / max(abs(slopes[0]), abs(slopes[1])))
    return {"inductance": inductance, "bend": max(bends)}


def count_figures(record):
    t = record["time"]
    if t[-1] < 36.7e-6:
        fail(f"the count record ends at {t[-1] * 1e6:.2f} us, before the second DONE")
    vtest_steps = rising_edges(t, -record["v(vtest)"], -float(np.mean(record["v(vtest)"])))

    # The window opens on the fifth REF edge after START rises and lasts 256 REF cycles. DONE
    # must follow within the drain, before VTEST moves on.
    starts = rising_edges(t, record["v(start)"], supply / 2)
    done = rising_edges(t, record["v(done)"], supply / 2)
    if starts.size != 2 or done.size != 2:
        fail(f"START rose {starts.size} and DONE {done.size} times, expected once for each VTEST level")
    if not done[0] < vtest_steps[0] < starts[1]:
        fail("VTEST does not move between the first DONE and the second START")
    figures = {"count_p": [], "count_n": [], "control": [], "drift": [], "tap_hz": []}
    for begin, finish in zip(starts, done):
        opened = (math.floor(begin / REF_PERIOD) + 5) * REF_PERIOD
        closed = opened + COUNT_WINDOW
        if not closed < finish < closed + DRAIN_LIMIT:
            fail(f"DONE at {finish * 1e6:.2f} us does not follow the window closing at "
                 f"{closed * 1e6:.2f} us within the drain")
        for name in ("count_p", "count_n"):
            _, count = window(t, record[name], finish + 20e-9, finish + 0.2e-6)
            if np.ptp(count) != 0:
                fail(f"{name} moves after DONE at {finish * 1e6:.2f} us")
            figures[name].append(int(count[0]))
        # The control is read at OUTP, because the test switch carries the tank's DC load.
        _, control = window(t, record["v(outp)"], opened, closed)
        figures["drift"].append(np.ptp(control))
        figures["control"].append(average(t, record["v(outp)"], opened, closed))
        tap = rising_edges(*window(t, record["v(tapp0)"], opened, closed), supply / 2)
        figures["tap_hz"].append((tap.size - 1) / (tap[-1] - tap[0]))
    figures["vtest"] = [average(t, record["v(vtest)"], done[0] - 1e-6, done[0]),
                        average(t, record["v(vtest)"], done[1] - 1e-6, done[1])]
    figures["vrt_shift"] = (average(t, record["v(vrt)"], starts[1], done[1])
                            - average(t, record["v(vrt)"], starts[0], done[0]))
    figures["vr"] = average(t, record["v(vr)"], starts[0], done[1])
    return figures


def main():
    if not (header and netlist):
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    run_dir.mkdir(parents=True, exist_ok=True)

    # TANK COMMON MODE AND L FROM THE RAMP, WHOLE CIRCUIT
    output = simulate("testmode_ramp", {"code": CODE})
    vcm = measured(output, "vcm")
    try:
        ramp = ramp_figures(read_wrdata(run_dir / "testmode_ramp.txt"))
    except ValueError as error:
        fail(f"ramp: {error}")

    # COUNTS ON THE CORE
    build_counter()
    simulate("testmode_count", {"vcm": f"{vcm:.5f}"})
    try:
        counts = count_figures(read_wrdata(run_dir / "testmode_count.txt"))
    except ValueError as error:
        fail(f"counts: {error}")
    (count_high, count_low) = counts["count_p"]
    step = counts["control"][0] - counts["control"][1]
    if max(counts["drift"]) > CONTROL_BAND:
        problems.append(f"ring P control moves by {max(counts['drift']) * 1e3:.2f} mV within a window")

    # L FROM THE COUNTS AND THE TAIL CODE
    try:
        kvco = kvco_from_counts(count_low, count_high, step, COUNT_WINDOW)
        l_count = inductance_from_counts(kvco, (FIXED_UNITS + CODE) * TAIL_UNIT, CELLS)
        unit_implied = tail_from_inductance(kvco, ramp["inductance"], CELLS) / (FIXED_UNITS + CODE)
        error = error_pct(l_count, ramp["inductance"])
    except ValueError as failure:
        fail(str(failure))

    # The tap 0 edges of ring P check the counter.
    counter_error = max(abs(count - CELLS * frequency * COUNT_WINDOW)
                        for count, frequency in zip(counts["count_p"], counts["tap_hz"]))

    figures = {
        "vcm_v": f"{vcm:.4f}",
        "count_high": f"{count_high}",
        "count_low": f"{count_low}",
        "count_n_high": f"{counts['count_n'][0]}",
        "count_n_low": f"{counts['count_n'][1]}",
        "vtest_step_mv": f"{(counts['vtest'][0] - counts['vtest'][1]) * 1e3:.2f}",
        "control_step_mv": f"{step * 1e3:.2f}",
        "control_drift_mv": f"{max(counts['drift']) * 1e3:.3f}",
        "vrt_shift_mv": f"{counts['vrt_shift'] * 1e3:.3f}",
        "kvco_mhz_per_v": f"{kvco / (2 * math.pi) / 1e6:.3f}",
        "counter_error": f"{counter_error:.1f}",
        "tail_unit_ua": f"{TAIL_UNIT * 1e6:.3f}",
        "tail_unit_implied_ua": f"{unit_implied * 1e6:.4f}",
        "ramp_bend_pct": f"{ramp['bend'] * 100:.1f}",
        "l_ramp_uh": f"{ramp['inductance'] * 1e6:.1f}",
        "l_count_uh": f"{l_count * 1e6:.1f}",
        "l_error_pct": f"{error:.2f}",
    }
    for name, (count, seconds) in iterations.items():
        figures[f"newton_{name.removeprefix('testmode_')}"] = f"{count}"
        figures[f"cpu_{name.removeprefix('testmode_')}_s"] = f"{seconds:.1f}"
    for name, value in figures.items():
        print(f"{name} = {value}")
    for problem in problems:
        print(f"testmode: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
