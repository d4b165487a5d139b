import numpy as np
import pytest

from measure import model as fit
from measure import wave
from pathlib import Path

CASES = Path(__file__).parent / "cases"


# POWER STAGES

def power_table(tau=45e-9, q_out=40e-12, q_in=18e-12, q_gate=1e-12, period=4e-6, stop=12e-6):
    time = np.arange(0, stop, 0.5e-9)
    clock = np.where((time % period) >= period / 2, 3.0, 0.0)
    since = (time % (period / 2)) - 20e-9
    pulse = np.where(since >= 0, np.exp(-since / tau) / tau, 0.0)
    pulse[time < period / 2] = 0
    logic = np.where(((time + 30e-9) % period) >= period / 2, 1.0, 0.0)
    return {"time": time, "v(clk)": clock, "v(a_clk)": logic, "i(vout_src)": q_out * pulse, "i(vpwr)": -q_in * pulse,
            "i(vdrv)": -q_gate * pulse, "i(vlv)": -0.01 * q_gate * pulse}


def test_power_recovers_time_constant_and_charges():
    result = fit.power(power_table(), 3.0, 1.0, 3.5e-6, 11.5e-6)
    assert result["q_out_pc"] == pytest.approx(40, rel=0.01)
    assert result["qgate_pc"] == pytest.approx(1, rel=0.01)
    assert result["cfly_pf"] == pytest.approx(40 * 6 / (25 * 0.2), rel=0.01)
    assert result["tau_ns"] == pytest.approx(45, rel=0.03)
    assert result["rsw_ohm"] == pytest.approx(45e-9 / 48e-12, rel=0.03)
    assert result["cbottom_pf"] == pytest.approx((18 - 16) / 3, rel=0.02)
    assert result["shift_ns"] == pytest.approx(30, abs=1)
    assert result["drive_ns"] == pytest.approx(20, abs=2)


def test_power_follows_a_slower_string():
    slow = fit.power(power_table(tau=90e-9), 3.0, 1.0, 3.5e-6, 11.5e-6)
    assert slow["rsw_ohm"] == pytest.approx(2 * 45e-9 / 48e-12, rel=0.03)


def test_power_refuses_a_swapped_sign_and_a_missing_column():
    table = power_table()
    table["i(vpwr)"] = -table["i(vpwr)"]
    with pytest.raises(fit.FitError):
        fit.power(table, 3.0, 1.0, 3.5e-6, 11.5e-6)
    table = power_table()
    del table["i(vdrv)"]
    with pytest.raises(fit.FitError):
        fit.power(table, 3.0, 1.0, 3.5e-6, 11.5e-6)


# COMP2

LAW = {"t0_ns": 40.0, "qa_fc": 16.0, "qb_fc_mv": 400.0, "floor_na": 80.0, "hyst_mv": 0.0}


def law_points(law):
    return [(tail, overdrive, fit.delay(law, tail, overdrive))
            for tail in (0, 150e-9, 1e-6) for overdrive in (3e-3, 10e-3, 30e-3)]


def test_delay_law_recovers_its_constants():
    result = fit.delay_law(law_points(LAW))
    for name in ("t0_ns", "qa_fc", "qb_fc_mv", "floor_na"):
        assert result[name] == pytest.approx(LAW[name], rel=0.05)
    assert result["rms_error_pct"] < 1


def test_delay_law_finds_the_hysteresis():
    law = dict(LAW, hyst_mv=2.0)
    points = [(tail, overdrive, fit.delay(law, tail, overdrive))
              for tail in (0, 150e-9, 1e-6) for overdrive in (6e-3, 12e-3, 30e-3)]
    result = fit.delay_law(points, floor=80e-9, hysteresis=np.arange(0, 5.01e-3, 0.25e-3))
    assert result["hyst_mv"] == pytest.approx(2.0)
    assert result["qb_fc_mv"] == pytest.approx(400, rel=0.02)


def test_delay_law_finds_an_offset_of_either_sign():
    for offset in (-1.5, 3.0):
        law = dict(LAW, hyst_mv=offset)
        points = [(tail, overdrive, fit.delay(law, tail, overdrive))
                  for tail in (0, 150e-9, 1e-6) for overdrive in (5e-3, 10e-3, 30e-3)]
        result = fit.delay_law(points, hysteresis=np.arange(-2e-3, 4.51e-3, 0.25e-3))
        assert result["hyst_mv"] == pytest.approx(offset)
        assert result["floor_na"] == pytest.approx(80, rel=0.05)


def test_delay_law_refuses_too_few_or_negative_points():
    with pytest.raises(fit.FitError):
        fit.delay_law(law_points(LAW)[:3])
    points = law_points(LAW)
    points[4] = (points[4][0], points[4][1], -points[4][2])
    with pytest.raises(fit.FitError):
        fit.delay_law(points)


def test_comp2_delays_times_each_step():
    time = np.arange(0, 10e-6, 1e-9)
    tap = np.where(time < 1e-6, 0.41, np.where(time < 5e-6, 0.397, 0.406))
    out = np.where((time >= 1.3e-6) & (time < 5.5e-6), 1.0, 0.0)
    table = {"time": time, "v(tap)": tap, "v(out1)": out}
    decisions, releases = fit.comp2_delays(table, 1.0, 0.4, [(1e-6, 3e-3, 5e-6, 6e-3, 9e-6)], [("v(out1)", 0.0)])
    assert decisions[0][2] == pytest.approx(0.3e-6, abs=3e-9)
    assert releases[0][2] == pytest.approx(0.5e-6, abs=3e-9)
    table["v(out1)"] = np.zeros_like(time)
    with pytest.raises(fit.FitError):
        fit.comp2_delays(table, 1.0, 0.4, [(1e-6, 3e-3, 5e-6, 6e-3, 9e-6)], [("v(out1)", 0.0)])


# MONITOR

def monitor_table(fclk, final, cycles=100, lag=50.0, vref2=0.3):
    time = np.arange(0, cycles / fclk, 1 / fclk / 100)
    cycle = np.floor(time * fclk)
    iadp = final * (1 + 0.25 * np.exp(-cycle / lag))
    # X settles where C_L takes what the source gives: X = V_REF2 I_ADP / final
    x = vref2 * iadp / final
    g1 = np.where((time * fclk) % 1 < 0.5, 3.0, 0.0)
    g1[0] = 0.0
    return {"time": time, "i(vamm)": iadp, "i(vvout)": -(100e-9 + 3.6 * iadp), "v(g1)": g1, "x": x,
            "v(vref2)": np.full_like(time, vref2)}


def test_monitor_finds_final_current_and_lag():
    result = fit.monitor(monitor_table(1e5, 70e-9), 1e5, 3.0)
    assert result["iadp"] == pytest.approx(70e-9, rel=0.01)
    assert result["cycles"] == pytest.approx(50, rel=0.05)


def test_monitor_law_through_two_rates():
    runs = [fit.monitor(monitor_table(rate, 0.9 * rate * 2.5e-12 * 0.3), rate, 3.0) for rate in (1e5, 1e6)]
    law = fit.monitor_law(runs)
    assert law["lcm_gain"] == pytest.approx(0.9, rel=0.01)
    assert law["lcm_vout_ratio"] == pytest.approx(3.6, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.monitor_law(runs[:1])


def test_monitor_refuses_a_loop_that_does_not_settle():
    table = monitor_table(1e5, 70e-9)
    table["i(vamm)"] = table["i(vamm)"][::-1].copy()
    with pytest.raises(fit.FitError):
        fit.monitor(table, 1e5, 3.0)


# STANDING CURRENTS

def quiescent_table():
    time = np.arange(0, 20e-6, 5e-9)
    fast = time > 12e-6
    ring = np.where(fast & ((time * 2.5e6) % 1 < 0.5), 3.0, 0.0)
    return {"time": time, "i(vin_meter)": np.where(fast, 1.04e-6, 40e-9), "i(vload_meter)": np.full_like(time, -250e-9),
            "v(xdut.clk_ring)": ring, "v(vin)": np.full_like(time, 3.0)}


def test_quiescent_splits_vin_vout_and_ring():
    result = fit.quiescent(quiescent_table(), (6e-6, 12e-6), (13e-6, 20e-6), held_iadp=2e-9, vout_ratio=3.0)
    assert result["iq_vin_na"] == pytest.approx(40, rel=0.01)
    assert result["iq_vout_na"] == pytest.approx(244, rel=0.01)
    assert result["iring_fast_ua"] == pytest.approx(1.0, rel=0.01)
    assert result["ring_fast_mhz"] == pytest.approx(2.5, rel=0.01)


def test_quiescent_refuses_a_swapped_meter():
    table = quiescent_table()
    table["i(vload_meter)"] = -table["i(vload_meter)"]
    with pytest.raises(fit.FitError):
        fit.quiescent(table, (6e-6, 12e-6), (13e-6, 20e-6))


# INPUT CURRENT SPLIT

def pfm_table(standing=100e-9, packet=20e-12, period=4e-6, stop=120e-6):
    time = np.arange(0, stop, 10e-9)
    phase = time % period
    event = np.where(phase < 0.3e-6, 1.0, 0.0)
    clock = np.where(np.floor((time - 0.3e-6) / period) % 2 == 1, 3.0, 0.0)
    clock[time < 0.3e-6] = 0.0
    current = np.full_like(time, standing)
    current[(phase >= 0.3e-6) & (phase < 0.35e-6)] += packet / 50e-9
    return {"time": time, "vout": np.ones_like(time), "vin": np.full_like(time, 3.0), "iin": current,
            "iload": np.full_like(time, 10e-6), "pfm_event": event, "clk": clock}


def ring_table(rate_khz=8.0, charge_pc=10.0, between_na=20.0, sign=1.0):
    """A slow ring square wave whose every edge draws charge_pc in a 1 us pulse from VIN."""
    time = np.arange(0, 420e-6, 10e-9)
    half = 1 / (2 * rate_khz * 1e3)
    phase = np.floor(time / half)
    clock = np.where(phase % 2 == 1, 3.0, 0.0)
    since = time - phase * half
    pulse = np.where(since < 1e-6, charge_pc * 1e-12 / 1e-6, 0.0)
    return {"time": time, "v(clk_ring)": clock, "i(vring)": -sign * (between_na * 1e-9 + pulse)}


def test_slow_ring_recovers_rate_and_charge_an_edge():
    found = fit.slow_ring(ring_table(), 3.0, 20e-6)
    assert found["ring_slow_khz"] == pytest.approx(8.0, rel=1e-3)
    assert found["q_ring_slow_pc"] == pytest.approx(10.0, rel=0.02)
    assert found["iring_slow_between_na"] == pytest.approx(20.0, rel=0.02)
    slower = fit.slow_ring(ring_table(rate_khz=5.0, charge_pc=4.0), 3.0, 20e-6)
    assert slower["ring_slow_khz"] == pytest.approx(5.0, rel=1e-3)
    assert slower["q_ring_slow_pc"] == pytest.approx(4.0, rel=0.02)


def test_slow_ring_refuses_a_swapped_meter_and_a_stopped_ring():
    with pytest.raises(fit.FitError):
        fit.slow_ring(ring_table(sign=-1.0), 3.0, 20e-6)
    stopped = ring_table()
    stopped["v(clk_ring)"] = np.zeros_like(stopped["time"])
    with pytest.raises(fit.FitError):
        fit.slow_ring(stopped, 3.0, 20e-6)
    with pytest.raises(fit.FitError):
        fit.slow_ring({"time": stopped["time"], "v(clk_ring)": stopped["v(clk_ring)"]}, 3.0, 20e-6)


def test_current_split_separates_standing_and_packets():
    result = fit.current_split(pfm_table(), 15e-6, 20)
    assert result["iin_standing_na"] == pytest.approx(100, rel=0.01)
    assert result["qin_toggle_pc"] == pytest.approx(20, rel=0.02)
    assert result["toggles"] == 20


def test_current_split_refuses_a_run_without_events():
    table = pfm_table()
    table["pfm_event"] = np.zeros_like(table["time"])
    with pytest.raises(fit.FitError):
        fit.current_split(table, 15e-6, 20)


def test_garbled_wave_fails():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "garbled_wave.txt")



def test_bridge_edges_follow_a_slow_output():
    time = np.arange(0, 10e-6, 0.1e-9)
    tap = np.where(time < 1e-6, 0.41, np.where(time < 5e-6, 0.39, 0.41))
    # output ramps at 10 mV/ns up (0.5 to 0.65 V in 15 ns) and 5 mV/ns down (0.5 to 0.35 V in 30 ns)
    out = np.clip(np.where(time < 5.2e-6, (time - 1.2e-6) * 1e7, 1.0 - (time - 5.4e-6) * 5e6), 0, 1.0)
    table = {"time": time, "v(tap)": tap, "v(out1)": out}
    edges = fit.bridge_edges(table, 1.0, [(1e-6, 10e-3, 5e-6, 10e-3, 9e-6)], [("v(out1)", 0.0)], 0.35, 0.65)
    assert edges[0][1] == pytest.approx(15e-9, abs=0.3e-9)
    assert edges[0][2] == pytest.approx(30e-9, abs=0.3e-9)
    law = fit.edge_law([(0.0, 19e-9, 37e-9), (1e-6, 10.9e-9, 12.7e-9)], floor=1e-6 / 9)
    assert law["bridge_rise_fc"] == pytest.approx(1.0, rel=0.01)
    assert law["bridge_fall_ns"] == pytest.approx(10.0, rel=0.01)
    table["v(out1)"] = np.zeros_like(time)
    with pytest.raises(fit.FitError):
        fit.bridge_edges(table, 1.0, [(1e-6, 10e-3, 5e-6, 10e-3, 9e-6)], [("v(out1)", 0.0)], 0.35, 0.65)
