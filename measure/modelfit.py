import cmath
import math

import numpy as np

from measure.drive import envelope
from measure.lock import rising_edges
from measure.tone import tone
from measure.waveform import window

CELLS = 5
FIXED_UNITS = 7
LAST_CODE = 127
SOURCE_OHM = 500.0
LOSS_BITS = (3, 4, 5, 6)

# Windows of benches/model_ring.sp: tankp is dV above V_R in the first and third and dV below
# in the second. Each ends 50 ns before the tank offset turns or REF steps, because the phase
# at a window's end is interpolated from the next edge.
RING_DV = 20e-3
RING_WINDOWS = ((2.0e-6, 2.45e-6), (2.6e-6, 3.05e-6), (3.2e-6, 3.65e-6))
REF_BEFORE = 16e6
REF_AFTER = 17e6
AFTER_PERIODS = 4
ENABLE_AT = 100e-9
BIAS_SHARE = 0.9
MIN_EDGES = 5


def frequency(t, v, threshold, span):
    """Mean frequency over exactly span, from the phase interpolated between rising edges.

    Whole edge-to-edge periods would start up to a period apart in different windows, and a
    drifting ring then moves each window's figure by a different amount.
    """
    edges = rising_edges(t, v, threshold)
    inside = np.flatnonzero((edges >= span[0]) & (edges <= span[1]))
    if inside.size < MIN_EDGES or inside[0] == 0 or inside[-1] == edges.size - 1:
        raise ValueError(f"too few rising edges around {span[0] * 1e6:.2f} to "
                         f"{span[1] * 1e6:.2f} us")
    cycles = np.arange(edges.size, dtype=float)
    start, stop = np.interp(span, edges, cycles)
    return (stop - start) / (span[1] - span[0])


def mean(t, v, span):
    t, v = window(t, v, *span)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def ring_figures(record, supply):
    """Ring and PLL parameters from the record of benches/model_ring.sp."""
    t = record["time"]
    threshold = supply / 2
    first, second, third = RING_WINDOWS

    # RINGS
    # Only the difference of the two rings is used for K_VCO. A drift of the ring bias is common
    # to both rings and drops out of it entirely, while a single ring keeps its curvature: at
    # the slow corner that moved the single-ring figures by up to 80 % one way and the other.
    p = [frequency(t, record["v(tapp0)"], threshold, span) for span in RING_WINDOWS]
    n = [frequency(t, record["v(tapn0)"], threshold, span) for span in RING_WINDOWS]
    difference = [fp - fn for fp, fn in zip(p, n)]
    high, low = (difference[0] + difference[2]) / 2, difference[1]
    k_vco = (high - low) / (4 * RING_DV)
    if k_vco <= 0:
        raise ValueError(f"K_VCO must be positive, got {k_vco:.4g} Hz/V")

    # REPLICA AND PLL
    whole = (first[0], third[1])
    replica = frequency(t, record["v(xcore.br0)"], threshold, whole)
    vb_before = mean(t, record["v(vb)"], (third[1] - 7 / REF_BEFORE, third[1]))
    after = (t[-1] - AFTER_PERIODS / REF_AFTER, t[-1])
    vb_after = mean(t, record["v(vb)"], after)
    check = (t[-1] - 2 * AFTER_PERIODS / REF_AFTER, t[-1] - 1 / REF_AFTER)
    replica_after = frequency(t, record["v(xcore.br0)"], threshold, check)
    if abs(replica_after / REF_AFTER - 1) > 0.005:
        raise ValueError(f"replica at {replica_after / 1e6:.3f} MHz after the REF step, not locked")
    if vb_after <= vb_before:
        raise ValueError("vb fell for a rising REF")
    k_b = (REF_AFTER - REF_BEFORE) / (vb_after - vb_before)

    # BIAS START
    # A first-order start that reaches BIAS_SHARE of the replica's final frequency at the same time.
    edges = rising_edges(t, record["v(xcore.br0)"], threshold)
    rates = 1 / np.diff(edges)
    reached = np.flatnonzero(rates >= BIAS_SHARE * replica)
    if reached.size == 0:
        raise ValueError("replica never reaches its final frequency")
    start = edges[reached[0]] - ENABLE_AT
    tau_bias = start / math.log(1 / (1 - BIAS_SHARE))

    return {
        "k_vco_hz": k_vco,
        "ring_offset_hz": (high + low) / 2,
        "replica_hz": replica, "vb_lock": vb_before, "k_b_hz": k_b,
        "v_r": mean(t, record["v(vr)"], whole), "tau_bias_s": tau_bias,
    }


# Windows of benches/model_tank.sp, two whole tone periods ending just before each CODE step.
TANK_WINDOWS = {0: (6.89e-6, 8.99e-6), 8: (12.89e-6, 14.99e-6), 16: (18.89e-6, 20.99e-6),
                32: (24.89e-6, 26.99e-6), 64: (30.89e-6, 32.99e-6), 127: (33.89e-6, 35.99e-6)}
TANK_TONE_HZ = 1e6
TANK_TONE_A = 2e-6
TAIL_SETTLE = 1e-6


def phasor(t, v, span, freq):
    amplitude, phase = tone(*window(t, v, *span), freq)
    return amplitude * cmath.exp(1j * phase)


def tank_figures(record, tone_current=TANK_TONE_A):
    """Tank admittance and tail unit at each code from the record of benches/model_tank.sp.

    The differential tone is a sine of tone_current, half into tankp and half out of tankn,
    and its admittance is that current over the tank difference. The tail unit is the
    difference of the held node currents of circuit A, five tails, over FIXED_UNITS + CODE units.
    """
    t = record["time"]
    current = tone_current / 2 * cmath.exp(-0.5j * math.pi)
    omega = 2 * math.pi * TANK_TONE_HZ
    difference = record["v(tankp)"] - record["v(tankn)"]
    figures = {"c_diff_f": {}, "g_diff_s": {}, "units": {}}
    for code, span in TANK_WINDOWS.items():
        settled = (span[0] + TAIL_SETTLE, span[1])
        tails = (mean(t, record["i(etankna)"], settled) - mean(t, record["i(etankpa)"], settled))
        figures["units"][code] = tails / CELLS / (FIXED_UNITS + code)
        if code == LAST_CODE:
            continue
        admittance = current / phasor(t, difference, span, TANK_TONE_HZ)
        figures["c_diff_f"][code] = admittance.imag / omega
        figures["g_diff_s"][code] = admittance.real
        if code == 0:
            node = phasor(t, record["v(tankp)"], span, TANK_TONE_HZ)
            source = phasor(t, record["v(inp)"], span, TANK_TONE_HZ)
            figures["r_in_ohm"] = ((node - source) / (source / SOURCE_OHM)).real
    if min(figures["units"].values()) <= 0 or min(figures["c_diff_f"][0], figures["r_in_ohm"]) <= 0:
        raise ValueError("tail unit, C_T and input resistance must be positive")
    return figures


def unit_at(units, code):
    codes = np.array(sorted(units))
    return float(np.interp(code, codes, [units[c] for c in codes]))


def tank_capacitance(tank, code):
    """Differential C_T at a code, with each loss branch's own capacitance added."""
    c = tank["c_diff_f"]
    return c[0] + sum(c[1 << bit] - c[0] for bit in LOSS_BITS if code >> bit & 1)


def code_nearest(kvco_hz, unit_a, c_f, target_hz):
    """Code whose f0 = sqrt(2 K_VCO M I_tail / C_T) / (2 pi) is nearest target_hz."""
    if min(kvco_hz, unit_a, c_f, target_hz) <= 0:
        raise ValueError("K_VCO, unit current, C_T and f0 must be positive")
    units = (2 * math.pi * target_hz) ** 2 * c_f / (2 * kvco_hz * CELLS * unit_a)
    return int(min(max(round(units - FIXED_UNITS), 0), LAST_CODE))


def block_parameters(rings, tank, supply):
    """Model parameters, named as in model/tbpf_model.sv."""
    g_input = 1 / (2 * (tank["r_in_ohm"] + SOURCE_OHM))
    g = tank["g_diff_s"]
    parameters = {
        "VDD": supply,
        "V_R": rings["v_r"],
        "F_RING_HZ": rings["replica_hz"],
        "K_VCO_P_HZ": rings["k_vco_hz"],
        "K_VCO_N_HZ": rings["k_vco_hz"],
        "RING_OFFSET_HZ": rings["ring_offset_hz"],
        "K_B_HZ": rings["k_b_hz"],
        "VB_LOCK": rings["vb_lock"],
        "TAU_BIAS_S": rings["tau_bias_s"],
        "I_UNIT_A": tank["units"][0],
        "I_UNIT_TOP_A": tank["units"][LAST_CODE],
        "C_DIFF_F": tank["c_diff_f"][0],
        "R_IN_OHM": tank["r_in_ohm"],
        "G_FIXED_S": g[0] - g_input,
    }
    for bit in LOSS_BITS:
        parameters[f"G_BIT{bit}_S"] = g[1 << bit] - g[0]
        parameters[f"C_BIT{bit}_F"] = tank["c_diff_f"][1 << bit] - tank["c_diff_f"][0]
    return parameters


def settle_time(t, v, freq, enable_at, band, final_span):
    """Time from enable_at after which the envelope of v at freq stays within band of its end."""
    centre, a = envelope(t, v, freq)
    size = np.abs(a)
    final_from = centre[-1] - final_span
    final = float(np.mean(size[centre >= final_from]))
    if final <= 0:
        raise ValueError("the output holds no tone")
    outside = np.flatnonzero(np.abs(size - final) > band * final)
    if outside.size == 0:
        return float(max(centre[0] - enable_at, 0.0))
    if centre[outside[-1]] >= final_from:
        raise ValueError(f"envelope still moves by over {band:.0%} in the last "
                         f"{final_span * 1e6:.1f} us")
    return float(centre[outside[-1] + 1] - enable_at)
