import numpy as np
import pytest

from measure import pfm, wave

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def sawtooth(period=4e-6, periods=30, high=1.02, low=0.98, vin=3.0, iin=5e-6, iload=10e-6, points=200):
    """V_OUT falling linearly from high to low each period, COMP2 high while it is below 1.0 V."""
    phase = np.tile(np.linspace(0, 1, points, endpoint=False), periods)
    time = np.repeat(np.arange(periods) * period, points) + phase * period
    vout = high - (high - low) * phase
    event = np.where(vout < 1.0, vout, 0.0)
    clock = np.where(np.arange(len(time)) // points % 2 == 0, 0.0, vin)
    return {"time": time, "vout": vout, "pfm_event": event, "vin": np.full_like(time, vin),
            "iin": np.full_like(time, iin), "iload": np.full_like(time, iload), "clk": clock}


# EDGES

def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(pfm.crossings(time, value, 0.5), [0.5, 2.5])
    assert np.allclose(pfm.crossings(time, value, 0.5, rising=False), [1.5])


def test_integral_interpolates_ends():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 4.0])
    assert pfm.integral(time, value, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(pfm.MeasureError):
        pfm.integral(time, value, 0.5, 3.0)


# EFFICIENCY

def test_efficiency_known_answer():
    figures = pfm.efficiency(sawtooth(), skip=10e-6, periods=5)
    assert figures["vout_mean_v"] == pytest.approx(1.0, abs=2e-4)
    assert figures["eff_pct"] == pytest.approx(100 * 1.0 * 10 / (3.0 * 5), rel=1e-3)
    assert figures["pfm_periods"] == 5


def test_efficiency_sees_input_doubled():
    figures = pfm.efficiency(sawtooth(iin=10e-6), skip=10e-6, periods=5)
    assert figures["eff_pct"] == pytest.approx(33.33, rel=1e-3)


def test_efficiency_window_starts_at_comp2_event():
    table = sawtooth()
    found = pfm.events(table, 10e-6)
    # V_OUT reaches 1.0 V halfway down each ramp
    assert np.allclose(np.diff(found), 4e-6)
    assert found[0] % 4e-6 == pytest.approx(2e-6, abs=2e-8)  # one sample


def test_efficiency_without_events_fails():
    table = sawtooth()
    table["pfm_event"] = np.zeros_like(table["time"])
    with pytest.raises(pfm.MeasureError):
        pfm.efficiency(table, skip=0.0)


def test_negative_input_power_fails():
    with pytest.raises(pfm.MeasureError):
        pfm.efficiency(sawtooth(iin=-5e-6), skip=10e-6, periods=5)


# LOAD STEP

def joined(first, second, third):
    table = {key: np.concatenate([first[key], second[key] if key != "time" else second[key] + first["time"][-1] + 1e-9,
                                  third[key] if key != "time" else third[key] + first["time"][-1] + second["time"][-1] + 2e-9])
             for key in first}
    return table


@pytest.mark.parametrize("heavy_high, heavy_low", [(1.00, 0.94), (1.08, 1.02)])
def test_loadstep_picks_both_ways(heavy_high, heavy_low):
    light = sawtooth(period=4e-6, periods=10)
    heavy = sawtooth(period=1e-6, periods=40, high=heavy_high, low=heavy_low)
    heavy["pfm_event"] = np.where(heavy["vout"] < (heavy_high + heavy_low) / 2, heavy["vout"], 0.0)
    table = joined(light, heavy, sawtooth(period=4e-6, periods=10))
    step_on = light["time"][-1]
    step_off = step_on + heavy["time"][-1]
    figures = pfm.loadstep(table, step_on, step_off, settle=10e-6)
    heavy_mean = (heavy_high + heavy_low) / 2
    assert figures["vout_mean_min_v"] == pytest.approx(min(1.0, heavy_mean), abs=1e-3)
    assert figures["vout_mean_max_v"] == pytest.approx(max(1.0, heavy_mean), abs=1e-3)
    assert figures["ripple_100u_mv"] == pytest.approx(1e3 * (heavy_high - heavy_low), rel=0.02)


def test_loadstep_lowest_vout_sees_the_dip():
    light = sawtooth(period=4e-6, periods=10)
    heavy = sawtooth(period=1e-6, periods=40)
    heavy["vout"][120] = 0.85
    after = sawtooth(period=4e-6, periods=10)
    after["vout"][5] = 0.80  # a dip after the step back is not the step's
    table = joined(light, heavy, after)
    step_on = light["time"][-1]
    figures = pfm.loadstep(table, step_on, step_on + heavy["time"][-1], settle=10e-6)
    assert figures["vout_min_v"] == pytest.approx(0.85)


def test_one_toggle_per_event():
    table = joined(sawtooth(), sawtooth(period=1e-6, periods=40), sawtooth())
    step_on = 30 * 4e-6
    figures = pfm.loadstep(table, step_on, step_on + 40e-6, settle=10e-6)
    assert figures["toggles_per_event_1u"] == pytest.approx(1.0)


def test_double_toggles_counted():
    light = sawtooth()
    light["clk"] = np.where(np.arange(len(light["time"])) // 100 % 2 == 0, 0.0, 3.0)
    table = joined(light, sawtooth(period=1e-6, periods=40), sawtooth())
    step_on = 30 * 4e-6
    figures = pfm.loadstep(table, step_on, step_on + 40e-6, settle=10e-6)
    assert figures["toggles_per_event_1u"] == pytest.approx(2.0)


def test_skip_leaves_out_the_hand_over():
    light = sawtooth()
    light["vout"][:300] += 0.1  # ring edges at the start lift V_OUT
    light["clk"][:300] = np.where(np.arange(300) // 50 % 2 == 0, 0.0, 3.0)
    table = joined(light, sawtooth(period=1e-6, periods=40), sawtooth())
    step_on = 30 * 4e-6
    kept = pfm.loadstep(table, step_on, step_on + 40e-6, settle=10e-6)
    skipped = pfm.loadstep(table, step_on, step_on + 40e-6, settle=10e-6, skip=10e-6)
    assert kept["vout_mean_light_before_v"] > 1.002 and kept["toggles_per_event_1u"] > 1.05
    assert skipped["vout_mean_light_before_v"] == pytest.approx(1.0, abs=1e-3)
    assert skipped["toggles_per_event_1u"] == pytest.approx(1.0)


def test_skip_past_the_step_fails():
    table = joined(sawtooth(), sawtooth(period=1e-6, periods=40), sawtooth())
    with pytest.raises(pfm.MeasureError):
        pfm.loadstep(table, 30 * 4e-6, 30 * 4e-6 + 40e-6, settle=10e-6, skip=200e-6)


# START-UP

def startup(final=1.0, tau=20e-6):
    table = sawtooth(period=4e-6, periods=60, high=final + 0.02, low=final - 0.02)
    table["vout"] = table["vout"] * (1 - np.exp(-table["time"] / tau))
    table["pfm_event"] = np.where(table["vout"] < final, table["vout"], 0.0)
    return table


def test_settling_known_answer():
    figures = pfm.settling(startup(), ramp_start=0.0, tail=40e-6)
    # within 5 % of 1.0 V needs exp(-t/tau) below about 0.03 with the ripple on top
    assert 50 < figures["settle_us"] < 90
    assert figures["vout_final_v"] == pytest.approx(1.0, abs=5e-3)


def test_startup_peak_found_in_an_overshoot():
    table = startup()
    bump = (table["time"] > 30e-6) & (table["time"] < 31e-6)
    table["vout"] = np.where(bump, 1.25, table["vout"])
    figures = pfm.settling(table, ramp_start=0.0, tail=40e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.25)
    assert 30 <= figures["vout_peak_us"] <= 31
    assert pfm.settling(startup(), ramp_start=0.0, tail=40e-6)["vout_peak_v"] < 1.03


def with_bias(table, ibias_bump=0.0):
    time = table["time"]
    table["vin"] = np.full_like(time, 3.0)
    table["in_range"] = np.where(time > 20e-6, 3.0, 0.0)
    table["ibias"] = 0.48 + np.where((time > 25e-6) & (time < 26e-6), ibias_bump, 0.0)
    table["pb_lv"] = table["vout"] - 0.27
    return table


def test_bias_excess_known_answer():
    figures = pfm.bias_excess(with_bias(startup(), ibias_bump=0.1), tail=40e-6)
    assert figures["ibias_over_mv"] == pytest.approx(100, abs=1)
    assert figures["pb_lv_vsg_over_mv"] == pytest.approx(0, abs=1)


def test_bias_excess_ignores_the_time_before_in_range():
    table = with_bias(startup())
    table["ibias"] = np.where(table["time"] < 15e-6, 0.9, table["ibias"])
    assert pfm.bias_excess(table, tail=40e-6)["ibias_over_mv"] == pytest.approx(0, abs=1)


def test_bias_excess_needs_an_in_range_edge():
    table = with_bias(startup())
    table["in_range"] = np.zeros_like(table["time"])
    with pytest.raises(pfm.MeasureError):
        pfm.bias_excess(table, tail=40e-6)


def test_startup_command_reads_the_bias_columns(tmp_path, capsys):
    table = with_bias(startup())
    names = {"time": "time", "vout": "v(vout)", "vin": "v(vin)", "iin": "i(vin_meter)", "iload": "i(vload_meter)",
             "pfm_event": "v(xdut.pfm_event)", "clk": "v(xdut.clk)", "ibias": "v(ibias)", "pb_lv": "v(xdut.pb_lv)",
             "in_range": "v(xdut.in_range)"}
    table["clk"] = np.zeros_like(table["time"])
    rows = np.column_stack([table[short] for short in names])
    np.savetxt(tmp_path / "wave.txt", rows, header=" ".join(names.values()), comments=" ")
    pfm.main(["pfm", "startup", str(tmp_path), "ramp_start=0", "tail=40e-6"])
    printed = capsys.readouterr().out
    assert "vout_peak_v = " in printed and "ibias_over_mv = " in printed


def test_settling_refuses_an_excursion_in_the_final_window():
    table = startup()
    late = (table["time"] > 215e-6) & (table["time"] < 216e-6)
    table["vout"] = np.where(late, 0.9, table["vout"])
    with pytest.raises(pfm.MeasureError):
        pfm.settling(table, ramp_start=0.0, tail=40e-6)


def test_settling_fails_when_output_stays_low():
    with pytest.raises(pfm.MeasureError):
        pfm.settling(startup(final=0.8), ramp_start=0.0, tail=40e-6)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        pfm.load(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "garbled_wave.txt")


def test_missing_column_fails(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(vout)\n 0 1\n 1e-6 1\n")
    with pytest.raises(pfm.MeasureError):
        pfm.load(tmp_path)


def test_settings_must_be_numbers():
    assert pfm.settings(["skip=2e-5"]) == {"skip": 2e-5}
    with pytest.raises(pfm.MeasureError):
        pfm.settings(["skip=soon"])


# NO LOAD

def test_supply_current_over_whole_periods():
    figures = pfm.supply_current(sawtooth(iin=150e-9), skip=10e-6, periods=3)
    assert figures["iin_na"] == pytest.approx(150, rel=1e-3)
    assert figures["window_us"] == pytest.approx(12, abs=0.05)


def test_supply_current_needs_a_whole_period():
    table = sawtooth()
    table["pfm_event"] = np.zeros_like(table["time"])
    with pytest.raises(pfm.MeasureError):
        pfm.supply_current(table, skip=0.0)
