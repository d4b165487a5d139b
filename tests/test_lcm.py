import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import lcm, wave

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6
POINTS = 200
CAPACITANCE = 2.5e-12


def synthetic(folder, peaks=(0.5,), step=0.01, gain=1.02, ripple=0.2, x_peak=0.1, cycles=(12, 16), tau=0.0,
              drift=0.0):
    """Write a table whose cycle means, step overshoot, time constant and ripple are known."""
    before, after = cycles
    total = before + after
    time = np.arange(total * POINTS + 1) * PERIOD / POINTS
    phase = (time / PERIOD) % 1
    cycle = np.floor(time / PERIOD).astype(int)

    # clock with its rising edge at the start of every cycle
    g1 = np.where(phase < 0.5, 3.0, 0.0)
    g1[0] = 0.0

    step_time = before * PERIOD + 0.3 * PERIOD
    ref2 = np.where(time < step_time, 0.3, 0.3 + step)

    ideal = lambda volts: gain * CAPACITANCE * volts / PERIOD
    first, final = ideal(0.3), ideal(0.3 + step)
    means = np.full(total, first)
    means[before:] = final
    if tau:
        settling = np.arange(1, after)
        means[before + 1:] = final - (final - first) * np.exp(-settling / tau)
    # drift: how far the means before the step still move, in steps, over those cycles
    means[:before] -= drift * (final - first) * np.linspace(1, 0, before)
    for offset, peak in enumerate(peaks):
        means[before + 1 + offset] = final + peak * (final - first)
    iadp = means[np.minimum(cycle, total - 1)] * (1 + ripple / 2 * np.sin(2 * np.pi * phase))

    x_means = np.full(total, 0.3)
    x_means[before:] = 0.3 + step
    x_means[before + 1] = 0.3 + step * (1 + x_peak)
    x = x_means[np.minimum(cycle, total - 1)]

    # one 1 V calibration triangle over the first 4 us
    cal_v = np.interp(time, [0, 2e-6, 4e-6, time[-1]], [0, 1, 0, 0])
    cal_i = CAPACITANCE * np.gradient(cal_v, time)

    names = ["time", "iadp", "g1", "ref2", "cal_v", "cal_i", "x"]
    table = np.column_stack([time, iadp, g1, ref2, cal_v, cal_i, x])
    path = Path(folder) / lcm.TABLE
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


def figures(folder):
    return lcm.measure(wave.read(Path(folder) / lcm.TABLE, lcm.COLUMNS))


def test_known_answers(tmp_path):
    synthetic(tmp_path)
    result = figures(tmp_path)
    assert result["fclk_khz"] == pytest.approx(1000, rel=1e-3)
    assert result["cl_pf"] == pytest.approx(2.5, rel=0.01)
    assert result["iadp_error_pct"] == pytest.approx(2.0, abs=0.2)
    assert result["overshoot_pct"] == pytest.approx(50, abs=3)
    assert result["x_overshoot_pct"] == pytest.approx(10, abs=1)
    assert result["iadp_ripple_pct"] == pytest.approx(20, abs=1)


def test_known_time_constant(tmp_path):
    synthetic(tmp_path, peaks=(), cycles=(12, 170), tau=10.5)
    result = figures(tmp_path)
    assert result["rise_cycles"] == 11
    assert result["settle_cycles"] == 16
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_short_run_after_a_slow_step_fails(tmp_path):
    # 16 cycles to settle need 80 after the step, and the run holds 60.
    synthetic(tmp_path, peaks=(), cycles=(12, 60), tau=10.5)
    with pytest.raises(lcm.MeasureError, match="settles in"):
        figures(tmp_path)


def test_drift_before_the_step_fails(tmp_path):
    # The last quarter of the cycles before the step still moves by about 0.15 of the step.
    synthetic(tmp_path, peaks=(), cycles=(40, 60), drift=0.6)
    with pytest.raises(lcm.MeasureError, match="before the step"):
        figures(tmp_path)


def test_small_drift_before_the_step_passes(tmp_path):
    synthetic(tmp_path, peaks=(), cycles=(40, 60), drift=0.2)
    assert figures(tmp_path)["overshoot_pct"] == pytest.approx(0, abs=1)


def test_late_peak_is_seen(tmp_path):
    synthetic(tmp_path, peaks=(0, 0, 0, 0, 0, 0, 0.4), cycles=(12, 60))
    assert figures(tmp_path)["overshoot_pct"] == pytest.approx(40, abs=3)


def test_negative_error(tmp_path):
    synthetic(tmp_path, gain=0.9)
    assert figures(tmp_path)["iadp_error_pct"] == pytest.approx(-10, abs=0.3)


def test_downward_step_overshoot(tmp_path):
    synthetic(tmp_path, step=-0.01)
    assert figures(tmp_path)["overshoot_pct"] == pytest.approx(50, abs=3)


def test_no_overshoot_is_zero(tmp_path):
    synthetic(tmp_path, peaks=(-0.4,))
    assert figures(tmp_path)["overshoot_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("peaks", [(0.3, 0.6), (0.6, 0.3)])
def test_largest_peak_wins(tmp_path, peaks):
    synthetic(tmp_path, peaks=peaks)
    assert figures(tmp_path)["overshoot_pct"] == pytest.approx(60, abs=3)


def test_main_reads_a_folder(tmp_path, capsys):
    synthetic(tmp_path)
    lcm.main(["lcm", str(tmp_path)])
    assert "iadp_error_pct = 2" in capsys.readouterr().out


def test_missing_table_raises(tmp_path):
    with pytest.raises(wave.WaveError):
        lcm.main(["lcm", str(tmp_path)])


@pytest.mark.parametrize("case", ["lcm_garbled.txt", "lcm_short_row.txt"])
def test_garbled_table_raises(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / lcm.TABLE)
    with pytest.raises(wave.WaveError):
        lcm.main(["lcm", str(tmp_path)])


def test_table_without_step_raises(tmp_path):
    synthetic(tmp_path, step=0.0)
    with pytest.raises(lcm.MeasureError):
        figures(tmp_path)
