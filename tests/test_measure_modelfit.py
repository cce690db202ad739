import math
import numpy as np
import pytest

from measure.modelfit import (FIXED_UNITS, RING_DV, TANK_WINDOWS, block_parameters, code_nearest,
                              ring_figures, settle_time, tank_capacitance, tank_figures, unit_at)

STEP = 0.1e-9
END = 4.3e-6


def square(phase):
    return 1.2 * (np.mod(phase, 1.0) < 0.5)


def ring_record(k_p=9e6, k_n=7e6, drift=0.0, offset=0.0, replica_start=1.0e-6):
    """Taps that follow the windows of the ring bench, plus a bent drift common to both rings."""
    t = np.arange(0.0, END, STEP)
    swing = np.where((t >= 2.5e-6) & (t < 3.1e-6), -RING_DV, RING_DV)
    bend = drift * np.exp(-t / 1e-6)
    f_p = 16.0e6 + offset / 2 + bend + k_p * swing
    f_n = 16.0e6 - offset / 2 + bend - k_n * swing
    step_at = 3.7e-6
    f_r = np.where(t < replica_start, 8e6, np.where(t < step_at, 16e6, 17e6))
    vb = np.where(t < step_at, 0.58, 0.58 + 1e6 / 13e6)
    return {
        "time": t,
        "v(tapp0)": square(np.cumsum(f_p) * STEP),
        "v(tapn0)": square(np.cumsum(f_n) * STEP),
        "v(xcore.br0)": square(np.cumsum(f_r) * STEP),
        "v(vb)": vb,
        "v(vr)": np.full_like(t, 0.5),
    }


def test_ring_figures_known_answer():
    rings = ring_figures(ring_record(), 1.2)
    assert rings["k_vco_hz"] == pytest.approx(8e6, rel=0.01)
    assert rings["k_b_hz"] == pytest.approx(13e6, rel=0.01)
    assert rings["vb_lock"] == pytest.approx(0.58, rel=1e-3)
    assert rings["v_r"] == pytest.approx(0.5)
    assert abs(rings["ring_offset_hz"]) < 5e3
    assert ring_figures(ring_record(k_p=18e6, k_n=14e6), 1.2)["k_vco_hz"] == pytest.approx(
        16e6, rel=0.01)


@pytest.mark.parametrize("offset", [40e3, -40e3])
def test_ring_figures_offset_sign(offset):
    rings = ring_figures(ring_record(offset=offset), 1.2)
    assert rings["ring_offset_hz"] == pytest.approx(offset, abs=5e3)


def test_ring_figures_cancel_common_drift():
    rings = ring_figures(ring_record(drift=2e6), 1.2)
    assert rings["k_vco_hz"] == pytest.approx(8e6, rel=0.01)


def test_ring_figures_swapped_rings_fail():
    record = ring_record()
    record["v(tapp0)"], record["v(tapn0)"] = record["v(tapn0)"], record["v(tapp0)"]
    with pytest.raises(ValueError):
        ring_figures(record, 1.2)


def test_ring_figures_bias_start_follows_replica():
    early = ring_figures(ring_record(replica_start=0.6e-6), 1.2)["tau_bias_s"]
    late = ring_figures(ring_record(replica_start=1.2e-6), 1.2)["tau_bias_s"]
    assert late > early > 0
    assert late == pytest.approx((1.2e-6 - 0.1e-6) / math.log(10), rel=0.06)


def test_ring_figures_missing_column_fails():
    record = ring_record()
    del record["v(vb)"]
    with pytest.raises(KeyError):
        ring_figures(record, 1.2)


TANK_C = {0: 10.6e-12, 8: 10.58e-12, 16: 10.59e-12, 32: 10.62e-12, 64: 10.66e-12}
TANK_G = {0: 8.4e-6, 8: 9.0e-6, 16: 10.0e-6, 32: 12.5e-6, 64: 16.3e-6}
UNITS = {0: 0.146e-6, 8: 0.1459e-6, 16: 0.1458e-6, 32: 0.1456e-6, 64: 0.1452e-6, 127: 0.1445e-6}
R_IN = 133e3


def tank_record(tone_current=2e-6):
    """Node voltages of a tank of known admittance at each code, and the tail currents."""
    t = np.arange(0.0, 36.0e-6, 10e-9)
    omega = 2 * np.pi * 1e6
    difference = np.zeros_like(t)
    source = np.zeros_like(t)
    tails = np.zeros_like(t)
    start = 0.0
    for code, (_, stop) in TANK_WINDOWS.items():
        inside = (t > start) & (t <= stop + 10e-9)
        admittance = TANK_G.get(code, 30e-6) + 1j * omega * TANK_C.get(code, 10.7e-12)
        voltage = tone_current / 2 * np.exp(-0.5j * np.pi) / admittance
        difference[inside] = np.real(voltage * np.exp(1j * omega * t[inside]))
        source[inside] = difference[inside] / 2 * 500 / (R_IN + 500)
        tails[inside] = 5 * UNITS[code] * (FIXED_UNITS + code)
        start = stop
    return {"time": t, "v(tankp)": 0.5 + difference / 2, "v(tankn)": 0.5 - difference / 2,
            "v(inp)": 0.6 + source, "i(etankpa)": -tails / 2 + 1e-6,
            "i(etankna)": tails / 2 + 1e-6}


def test_tank_figures_known_answer():
    tank = tank_figures(tank_record())
    for code, c in TANK_C.items():
        assert tank["c_diff_f"][code] == pytest.approx(c, rel=2e-3)
        assert tank["g_diff_s"][code] == pytest.approx(TANK_G[code], rel=0.02)
    for code, unit in UNITS.items():
        assert tank["units"][code] == pytest.approx(unit, rel=1e-6)
    assert tank["r_in_ohm"] == pytest.approx(R_IN, rel=0.01)
    assert tank_capacitance(tank, 72) == pytest.approx(10.6e-12 - 0.02e-12 + 0.06e-12, rel=2e-3)
    assert unit_at(tank["units"], 48) == pytest.approx((0.1456e-6 + 0.1452e-6) / 2)


def test_tank_figures_scale_with_tone():
    half = tank_figures(tank_record(), tone_current=1e-6)
    assert half["c_diff_f"][0] == pytest.approx(TANK_C[0] / 2, rel=2e-3)


def test_tank_figures_swapped_nodes_or_tails_fail():
    record = tank_record()
    record["v(tankp)"], record["v(tankn)"] = record["v(tankn)"], record["v(tankp)"]
    with pytest.raises(ValueError):
        tank_figures(record)
    record = tank_record()
    record["i(etankpa)"], record["i(etankna)"] = record["i(etankna)"], record["i(etankpa)"]
    with pytest.raises(ValueError):
        tank_figures(record)


def test_tank_figures_missing_or_garbled_fails():
    record = tank_record()
    del record["v(inp)"]
    with pytest.raises(KeyError):
        tank_figures(record)
    record = tank_record()
    record["v(tankp)"][1000] = np.nan
    with pytest.raises(ValueError):
        tank_figures(record)


def test_block_parameters():
    tank = tank_figures(tank_record())
    rings = {"v_r": 0.5, "replica_hz": 16e6, "k_vco_hz": 8e6, "ring_offset_hz": 0.0,
             "k_b_hz": 13e6, "vb_lock": 0.58, "tau_bias_s": 0.5e-6}
    parameters = block_parameters(rings, tank, 1.2)
    assert parameters["K_VCO_P_HZ"] == parameters["K_VCO_N_HZ"] == 8e6
    assert parameters["I_UNIT_A"] == pytest.approx(0.146e-6)
    assert parameters["I_UNIT_TOP_A"] == pytest.approx(0.1445e-6)
    assert parameters["G_FIXED_S"] == pytest.approx(8.4e-6 - 1 / (2 * (R_IN + 500)), rel=0.05)
    assert parameters["G_BIT4_S"] == pytest.approx(10.0e-6 - 8.4e-6, rel=0.05)
    assert parameters["C_BIT3_F"] == pytest.approx(-0.02e-12, abs=0.01e-12)
    assert parameters["G_BIT6_S"] > parameters["G_BIT5_S"] > parameters["G_BIT3_S"] > 0


def test_code_nearest():
    # (2 pi 1 MHz)^2 10 pF / (2 8 MHz/V 5 0.2206 uA) is 22.4 units, so CODE 15
    assert code_nearest(8e6, 0.2206e-6, 10e-12, 1e6) == 15
    assert code_nearest(16e6, 0.2206e-6, 10e-12, 1e6) == 4
    assert code_nearest(8e6, 0.2206e-6, 10e-12, 3e6) == 127
    assert code_nearest(8e6, 0.2206e-6, 10e-12, 0.3e6) == 0
    with pytest.raises(ValueError):
        code_nearest(-8e6, 0.2206e-6, 10e-12, 1e6)


def tone(start, tau, t_end=40e-6):
    t = np.arange(0.0, t_end, 5e-9)
    grow = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    return t, 0.01 * grow * np.sin(2 * np.pi * 1e6 * t)


def test_settle_time_known_answer():
    t, v = tone(1e-6, 3e-6)
    expected = 1e-6 + 3e-6 * math.log(50) - 0.1e-6
    assert settle_time(t, v, 1e6, 0.1e-6, 0.02, 8e-6) == pytest.approx(expected, abs=0.3e-6)
    slow = settle_time(*tone(1e-6, 6e-6, 60e-6), 1e6, 0.1e-6, 0.02, 8e-6)
    assert slow == pytest.approx(1e-6 + 6e-6 * math.log(50) - 0.1e-6, abs=0.3e-6)


def test_settle_time_unsettled_or_garbled_fails():
    with pytest.raises(ValueError):
        settle_time(*tone(1e-6, 20e-6), 1e6, 0.1e-6, 0.02, 8e-6)
    t, v = tone(1e-6, 3e-6)
    v[100] = np.nan
    with pytest.raises(ValueError):
        settle_time(t, v, 1e6, 0.1e-6, 0.02, 8e-6)
