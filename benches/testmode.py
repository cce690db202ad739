import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.inductance import (error_pct, inductance_from_counts, inductance_from_steps,
                                kvco_from_counts, tail_from_inductance)
from measure.lock import rising_edges
from measure.waveform import read_wrdata, uniform, window

CODE = 19
IBIAS = 5e-6
UNIT = IBIAS / 34                      # nominal tail unit
CELLS = 5
REF_PERIOD = 62.5e-9
COUNT_WINDOW = 256 * REF_PERIOD
CM_READ = (3.1e-6, 3.6e-6)
RUN_END = 41.99e-6
EXIT_WINDOW = 3e-6
# The first 150 ns of each step are left out while the 100 Ohm sources take over the tank.
STEP_SKIP = 150e-9
STEP_V = 20e-3
DRAIN_LIMIT = 16 * REF_PERIOD
CONTROL_BAND = 2e-3
DUTY_RANGE = (0.1, 0.9)


def fail(reason):
    print(f"testmode: {reason}", file=sys.stderr)
    raise SystemExit(1)


# Conditions that void the measurement but leave its figures computable. They are printed
# with the figures, and the script then exits non-zero.
problems = []


def average(t, v, start, stop):
    t, v = window(t, v, start, stop)
    return np.trapezoid(v, t) / (t[-1] - t[0])


def smooth(t, v, start, stop, span):
    """Moving average over span on a 0.5 ns grid, to remove the G_M switching ripple."""
    tu, vu = uniform(*window(t, v, start, stop), 0.5e-9)
    taps = max(1, int(round(span / 0.5e-9)))
    return tu[taps - 1:], np.convolve(vu, np.ones(taps) / taps, mode="valid")


try:
    record = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "testmode.txt")
except (OSError, ValueError) as error:
    fail(f"no record: {error}")
supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
t = record["time"]
if t[-1] < RUN_END - 1e-9:
    fail(f"record ends at {t[-1] * 1e6:.2f} us, before the exit from test mode is over")

try:
    # TANK COMMON MODE, TEST LOW
    common = (record["v(outp)"] + record["v(outn)"]) / 2
    vcm = average(t, common, *CM_READ)
    vr_normal = average(t, record["v(xdut.vr)"], *CM_READ)
    halfway = sum(CM_READ) / 2
    cm_settle = average(t, common, halfway, CM_READ[1]) - average(t, common, CM_READ[0], halfway)

    # L FROM THE RAMP
    # The sources are connected for two equal steps, and the second begins half-way.
    connect = record["v(connect)"]
    connected = rising_edges(t, connect, 0.5)
    released = rising_edges(t, -connect, -0.5)
    if connected.size != 1 or released.size != 1:
        fail("the ramp sources were not connected exactly once")
    entries = rising_edges(t, record["v(test)"], supply / 2)
    if released[0] > entries[0]:
        fail(f"the ramp ends at {released[0] * 1e6:.2f} us, after TEST rises")
    middle = (connected[0] + released[0]) / 2
    ramps = ((connected[0] + STEP_SKIP, middle), (middle + STEP_SKIP, released[0]))
    # The switching ripple repeats with the ring period, so the current and voltage are averaged
    # over one period of ring P before the slopes are taken.
    edges = rising_edges(*window(t, record["v(tapp0)"], ramps[0][0], ramps[1][1]), supply / 2)
    period = float(np.mean(np.diff(edges)))
    current = (record["i(vdriven)"] - record["i(vdrivep)"]) / 2
    differential = record["v(outp)"] - record["v(outn)"]
    start, stop = ramps[0][0] - period, ramps[1][1]
    ts, current_s = smooth(t, current, start, stop, period)
    _, differential_s = smooth(t, differential, start, stop, period)
    l_ramp = inductance_from_steps(ts, current_s, differential_s, *ramps)

    # The detectors are linear only while their duty stays clear of 0 and 1.
    duty_t, duty = smooth(t, record["v(xdut.xor0)"] > supply / 2, start, stop, period)
    _, duty = window(duty_t, duty, ramps[0][0], ramps[1][1])
    if duty.min() < DUTY_RANGE[0] or duty.max() > DUTY_RANGE[1]:
        problems.append(f"detector duty spans {duty.min():.2f} to {duty.max():.2f} in the ramp, "
                        f"outside its linear range")
    # The rings pull each other's phase, so each ramp runs unevenly. The bend compares the
    # slopes of its two halves and is printed, as the fit over the whole step averages it.
    bends = []
    for begin, end in ramps:
        middle = (begin + end) / 2
        halves = [np.polyfit(*window(ts, current_s, a, b), 1)[0] for a, b in ((begin, middle), (middle, end))]
        bends.append(abs(halves[1] - halves[0]) / max(abs(halves[0]), abs(halves[1])))
    levels = [average(t, differential, *span) for span in ramps]
    if abs(abs(levels[0] - levels[1]) - 2 * STEP_V) > 0.2 * STEP_V:
        problems.append(f"tank steps are {levels[0] * 1e3:.2f} and {levels[1] * 1e3:.2f} mV, "
                        f"not +-20 mV")

    # COUNTS, TEST HIGH
    # The window opens on the fifth REF edge after START rises and lasts 256 REF cycles. DONE
    # must follow within the drain, before VTEST moves on.
    starts = rising_edges(t, record["v(start)"], supply / 2)
    done = rising_edges(t, record["v(done)"], supply / 2)
    if starts.size != 2 or done.size != 2:
        fail(f"START rose {starts.size} and DONE {done.size} times, expected once for each VTEST level")
    counts = []
    counts_n = []
    controls = []
    controls_n = []
    drifts = []
    frequencies = []
    windows = []
    for begin, finish in zip(starts, done):
        opened = (math.floor(begin / REF_PERIOD) + 5) * REF_PERIOD
        closed = opened + COUNT_WINDOW
        if not closed < finish < closed + DRAIN_LIMIT:
            fail(f"DONE at {finish * 1e6:.2f} us does not follow the window closing at "
                 f"{closed * 1e6:.2f} us within the drain")
        windows.append((opened, closed))
        _, count = window(t, record["count_p"], finish + 20e-9, finish + 0.2e-6)
        _, count_n = window(t, record["count_n"], finish + 20e-9, finish + 0.2e-6)
        if np.ptp(count) != 0 or np.ptp(count_n) != 0:
            fail(f"CNT_P or CNT_N moves after DONE at {finish * 1e6:.2f} us")
        counts.append(int(count[0]))
        counts_n.append(int(count_n[0]))
        _, test = window(t, record["v(test)"], opened, finish)
        if np.min(test) < supply / 2:
            fail(f"TEST is low within the count window ending at {closed * 1e6:.2f} us")
        _, control = window(t, record["v(outp)"], opened, closed)
        drifts.append(np.ptp(control))
        controls.append(average(t, record["v(outp)"], opened, closed))
        controls_n.append(average(t, record["v(outn)"], opened, closed))
        tap = rising_edges(*window(t, record["v(tapp0)"], opened, closed), supply / 2)
        frequencies.append((tap.size - 1) / (tap[-1] - tap[0]))
    (count_high, count_low), (control_high, control_low) = counts, controls
    step = control_high - control_low
    if max(drifts) > CONTROL_BAND:
        problems.append(f"ring P control moves by {max(drifts) * 1e3:.2f} mV within a window")
    kvco = kvco_from_counts(count_low, count_high, step, COUNT_WINDOW)
    l_count = inductance_from_counts(kvco, (14 + CODE) * UNIT, CELLS)

    # The tap 0 edges of ring P check the counter.
    counter_error = max(abs(count - CELLS * frequency * COUNT_WINDOW)
                        for count, frequency in zip(counts, frequencies))
    kvco_taps = 2 * math.pi * (frequencies[0] - frequencies[1]) / step
    l_taps = inductance_from_counts(kvco_taps, (14 + CODE) * UNIT, CELLS)
    vr_test = average(t, record["v(xdut.vr)"], windows[0][0], windows[1][1])

    # The phase of ring P against ring N in each step, from both rings' tap 0 edges, gives the
    # rings' difference frequency per volt of tank voltage with the loop closed. It is K_VCO when
    # both rings follow their controls alone.
    edges_p = rising_edges(t, record["v(tapp0)"], supply / 2)
    edges_n = rising_edges(t, record["v(tapn0)"], supply / 2)
    beats = []
    for begin, end in ramps:
        grid = np.linspace(begin, end, 400)
        phase = (np.interp(grid, edges_p, np.arange(edges_p.size))
                 - np.interp(grid, edges_n, np.arange(edges_n.size)))
        beats.append(np.polyfit(grid, phase, 1)[0])
    ring_gain = 2 * math.pi * (beats[0] - beats[1]) / (levels[0] - levels[1]) / kvco

    # The tail current that would make L from counts equal to L from the ramp.
    unit_implied = tail_from_inductance(kvco, l_ramp, CELLS) / (14 + CODE)

    # EXIT FROM TEST MODE
    exits = rising_edges(t, -record["v(test)"], -supply / 2)
    if exits.size != 1:
        fail(f"TEST fell {exits.size} times, expected once at the end")
    if t[-1] < exits[0] + EXIT_WINDOW - 1e-9:
        fail(f"record ends {(t[-1] - exits[0]) * 1e6:.2f} us after TEST falls, short of 3 us")
    _, exit_differential = window(t, differential, exits[0], exits[0] + EXIT_WINDOW)
    exit_swing = np.max(np.abs(exit_differential))
except ValueError as error:
    fail(str(error))

print(f"sim_us = {t[-1] * 1e6:.2f}")
print(f"vcm_v = {vcm:.4f}")
print(f"count_high = {count_high}")
print(f"count_low = {count_low}")
print(f"count_n_high = {counts_n[0]}")
print(f"count_n_low = {counts_n[1]}")
print(f"vtest_step_mv = {step * 1e3:.2f}")
print(f"kvco_mhz_per_v = {kvco / (2 * math.pi) / 1e6:.3f}")
print(f"kvco_taps_mhz_per_v = {kvco_taps / (2 * math.pi) / 1e6:.3f}")
print(f"counter_error = {counter_error:.1f}")
print(f"control_drift_mv = {max(drifts) * 1e3:.2f}")
print(f"cm_settle_mv = {cm_settle * 1e3:.2f}")
print(f"vr_mv = {vr_normal * 1e3:.2f}")
print(f"vr_shift_mv = {(vr_test - vr_normal) * 1e3:.2f}")
print(f"tankn_high_mv = {controls_n[0] * 1e3:.2f}")
print(f"tankn_low_mv = {controls_n[1] * 1e3:.2f}")
print(f"ramp_bend_pct = {max(bends) * 100:.1f}")
print(f"ring_gain_pct = {ring_gain * 100:.1f}")
print(f"tail_unit_implied_ua = {unit_implied * 1e6:.4f}")
print(f"l_ramp_uh = {l_ramp * 1e6:.1f}")
print(f"l_count_uh = {l_count * 1e6:.1f}")
print(f"l_taps_error_pct = {error_pct(l_taps, l_ramp):.2f}")
print(f"l_error_pct = {error_pct(l_count, l_ramp):.2f}")
print(f"exit_swing_mv = {exit_swing * 1e3:.1f}")
for problem in problems:
    print(f"testmode: {problem}", file=sys.stderr)
if problems:
    raise SystemExit(1)
