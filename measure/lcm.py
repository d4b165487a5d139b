"""Monitor accuracy, ripple and step response from the lcm bench's table."""

import os
import sys

import numpy as np

from measure import wave

TABLE = "lcm.txt"
COLUMNS = ("iadp", "g1", "ref2", "cal_v", "cal_i", "x")
SETTLED_FRACTION = 0.25
MIN_CYCLES = 4
BAND = 0.2  # of the step, for the settling time, as wide as the overshoot limit
RUNS_PER_SETTLING = 5  # cycles after the step, in settling times
DRIFT = 0.1  # of the step, over the settled cycles before it


class MeasureError(ValueError):
    pass


def rising_edges(time, signal):
    threshold = (np.max(signal) + np.min(signal)) / 2
    below = signal < threshold
    index = np.where(below[:-1] & ~below[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def cycle_means(time, values, edges):
    return np.array([window_mean(time, values, a, b) for a, b in zip(edges[:-1], edges[1:])])


def capacitance(time, volts, amps):
    # charge moved over the whole voltage travelled by the calibration triangle
    travel = np.sum(np.abs(np.diff(volts)))
    if travel < 0.1:
        raise MeasureError("the calibration ramp did not move")
    charge = np.trapezoid(np.abs(amps), time)
    return charge / travel


def step_time(time, reference):
    start = reference[0]
    moved = np.where(np.abs(reference - start) > 0.005)[0]
    if moved.size == 0:
        raise MeasureError("no V_REF2 step in the table")
    return time[moved[0]]


def settled(values):
    count = max(2, int(len(values) * SETTLED_FRACTION))
    return values[-count:]


def first_crossing(response, level):
    reached = np.where(response >= level)[0]
    if reached.size == 0:
        raise MeasureError("I_ADP never reached its final value after the step")
    return int(reached[0]) + 1


def settling_cycles(response):
    outside = np.where(np.abs(response - 1) > BAND)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def measure(columns):
    time = columns["time"]
    edges = rising_edges(time, columns["g1"])
    if len(edges) < 2 * MIN_CYCLES:
        raise MeasureError(f"only {len(edges)} clock edges")
    step = step_time(time, columns["ref2"])
    before = edges[edges <= step]
    after = edges[edges >= step]
    if len(before) < MIN_CYCLES + 1 or len(after) < MIN_CYCLES + 1:
        raise MeasureError("too few whole cycles on one side of the step")

    # ACCURACY BEFORE THE STEP
    means_before = cycle_means(time, columns["iadp"], before)
    settled_before = settled(means_before)
    start = before[-len(settled_before) - 1]
    frequency = (len(settled_before)) / (before[-1] - start)
    reference = window_mean(time, columns["ref2"], start, before[-1])
    load = capacitance(time, columns["cal_v"], columns["cal_i"])
    ideal = frequency * load * reference
    current = np.mean(settled_before)
    error = 100 * (current / ideal - 1)

    # RIPPLE IN THE LAST SETTLED CYCLE
    last = (time >= before[-2]) & (time <= before[-1])
    ripple = 100 * np.ptp(columns["iadp"][last]) / abs(means_before[-1])

    # STEP RESPONSE
    # The final value comes from the last quarter, so that quarter must lie beyond five settling
    # times of the step. A run that ends sooner cannot tell an overshoot from the approach.
    means_after = cycle_means(time, columns["iadp"], after)
    final = np.mean(settled(means_after))
    change = final - current
    if abs(change) < 1e-3 * abs(current):
        raise MeasureError("I_ADP did not follow the V_REF2 step")

    # A loop still settling from its start moves I_ADP on its own, and the step response read
    # against that start is meaningless.
    drift = settled_before[-1] - settled_before[0]
    if abs(drift) > DRIFT * abs(change):
        raise MeasureError(f"I_ADP moved {drift * 1e9:.3g} nA in the settled cycles before the step, "
                           f"against a step of {change * 1e9:.3g} nA")
    response = (means_after - current) / change
    overshoot = max(0.0, 100 * np.max(response - 1))
    rise = first_crossing(response, 1 - np.exp(-1))
    settle = settling_cycles(response)
    if RUNS_PER_SETTLING * settle > len(means_after):
        raise MeasureError(f"I_ADP settles in {settle} cycles, and the run holds only {len(means_after)} after the step")

    x_before = window_mean(time, columns["x"], start, before[-1])
    x_after = cycle_means(time, columns["x"], after)
    x_final = np.mean(settled(x_after))
    x_overshoot = max(0.0, 100 * np.max((x_after - x_final) / (x_final - x_before)))

    return {
        "fclk_khz": frequency / 1e3,
        "cl_pf": load * 1e12,
        "iadp_na": current * 1e9,
        "iadp_error_pct": error,
        "iadp_ripple_pct": ripple,
        "overshoot_pct": overshoot,
        "rise_cycles": rise,
        "settle_cycles": settle,
        "x_overshoot_pct": x_overshoot,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    columns = wave.read(os.path.join(folder, TABLE), COLUMNS)
    for name, value in measure(columns).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
