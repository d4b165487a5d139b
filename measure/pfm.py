"""Figures of the whole-converter benches, taken over whole PFM periods."""

import sys
from pathlib import Path

import numpy as np

from measure import wave


class MeasureError(ValueError):
    pass


# EDGES AND WINDOWS

def crossings(time, value, level, rising=True):
    """Times at which value passes level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Trapezoidal integral of a sampled signal from start to stop, with interpolated ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def events(table, start=0.0, stop=None):
    """Rising COMP2 edges (V_OUT reported low) from start to stop."""
    time, event, supply = table["time"], table["pfm_event"], table["vout"]
    found = crossings(time, event / np.maximum(supply, 0.1), 0.5)
    stop = time[-1] if stop is None else stop
    return found[(found >= start) & (found <= stop)]


def whole_periods(table, start, stop, least=2):
    """The first and last COMP2 event in a window, which bound a whole number of PFM periods."""
    found = events(table, start, stop)
    if len(found) < least + 1:
        raise MeasureError(f"only {len(found)} COMP2 events from {start * 1e6:.1f} to {stop * 1e6:.1f} us; "
                           f"{least + 1} are needed for {least} whole PFM periods")
    return found[0], found[-1]


# FIGURES

def efficiency(table, skip, periods=20):
    """Efficiency and mean V_OUT over up to `periods` whole PFM periods after `skip` seconds."""
    found = events(table, skip)
    if len(found) < 3:
        raise MeasureError(f"only {len(found)} COMP2 events after {skip * 1e6:.1f} us, so no whole PFM periods")
    start, stop = found[0], found[min(periods, len(found) - 1)]
    time = table["time"]
    power_out = mean(time, table["vout"] * table["iload"], start, stop)
    power_in = mean(time, table["vin"] * table["iin"], start, stop)
    if power_in <= 0 or power_out <= 0:
        raise MeasureError(f"input power {power_in:g} W and output power {power_out:g} W must both be positive")
    return {"eff_pct": 100 * power_out / power_in, "vout_mean_v": mean(time, table["vout"], start, stop),
            "pfm_periods": len(found[: periods + 1]) - 1, "window_us": (stop - start) * 1e6}


def loadstep(table, step_on, step_off, settle, skip=0.0):
    """Window means around a load step, and the ripple in the settled part of the heavy window.

    The light window before the step begins `skip` seconds into the run, since the measured
    pass starts the arbiter from its reset state (RING) with the stages already at 1.0 V, and
    its first microsecond is a hand-over from the ring to PFM, which the step does not hold.
    """
    time, vout = table["time"], table["vout"]
    if not 0.0 <= skip < step_on:
        raise MeasureError(f"the skip of {skip * 1e6:g} us must end before the step at {step_on * 1e6:g} us")
    windows = {"light_before": (skip, step_on), "heavy": (step_on, step_off), "light_after": (step_off, time[-1])}
    means = {}
    for name, (start, stop) in windows.items():
        first, last = whole_periods(table, start, stop, least=1)
        means[name] = mean(time, vout, first, last)
    first, last = whole_periods(table, step_on + settle, step_off, least=1)
    inside = (time >= first) & (time <= last)
    ripple = float(np.ptp(vout[inside]))
    heavy = (time >= step_on) & (time <= step_off)
    figures = {"vout_mean_min_v": min(means.values()), "vout_mean_max_v": max(means.values()),
               "ripple_100u_mv": 1e3 * ripple, "vout_min_v": float(vout[heavy].min()),
               **{f"vout_mean_{name}_v": value for name, value in means.items()}}
    if "clk" in table:
        figures["toggles_per_event_1u"] = max(toggles_per_event(table, start, stop)
                                              for name, (start, stop) in windows.items() if name != "heavy")
    return figures


def toggles_per_event(table, start, stop):
    """Stage toggles over COMP2 events within the whole PFM periods of a window."""
    first, last = whole_periods(table, start, stop, least=1)
    clock = table["clk"] / np.maximum(table["vin"], 0.1)
    edges = np.concatenate((crossings(table["time"], clock, 0.5), crossings(table["time"], clock, 0.5, rising=False)))
    toggles = np.count_nonzero((edges >= first) & (edges < last))
    return toggles / (len(events(table, first, last)) - 1)


def settling(table, ramp_start, tail, band=0.05, low=0.96, high=1.04):
    """Time from the ramp's start until V_OUT stays within band of its final value.

    The final value is the mean over the whole PFM periods of the last `tail` seconds, and V_OUT
    must stay in its band over those seconds, or the run is too short to give a settling time.
    A final value outside low to high is a failed start-up, not a settling time. The highest
    V_OUT of the whole run is given with it.
    """
    time, vout = table["time"], table["vout"]
    first, last = whole_periods(table, time[-1] - tail, time[-1])
    final = mean(time, vout, first, last)
    if not low <= final <= high:
        raise MeasureError(f"V_OUT ends at {final:.4f} V, outside {low} to {high} V, so the converter did not start")
    peak = {"vout_peak_v": float(vout.max()), "vout_peak_us": float(time[np.argmax(vout)] * 1e6)}
    outside = np.nonzero(np.abs(vout - final) > band * final)[0]
    if len(outside) == 0:
        return {"settle_us": 0.0, "vout_final_v": final, **peak}
    last_out = outside[-1]
    if last_out + 1 >= len(time) or time[last_out + 1] > time[-1] - tail:
        raise MeasureError("V_OUT leaves its band within the run's final window, so the run is too short to show it settled")
    return {"settle_us": (time[last_out + 1] - ramp_start) * 1e6, "vout_final_v": final, **peak}


def bias_excess(table, tail):
    """Largest rise of IBIAS and of pb_lv's V_SG after the first in-range edge, over their final
    means, in mV. An e-fold of a copy's current is about 36 to 41 mV of either, so 25 mV is about
    a factor of 2."""
    time = table["time"]
    edges = crossings(time, table["in_range"] / np.maximum(table["vin"], 0.1), 0.5)
    if len(edges) == 0:
        raise MeasureError("in_range never rises, so the bias lines have no in-range edge")
    first, last = whole_periods(table, time[-1] - tail, time[-1])
    after = time >= edges[0]
    figures = {}
    for name, line in (("ibias", table["ibias"]), ("pb_lv_vsg", table["vout"] - table["pb_lv"])):
        final = mean(time, line, first, last)
        figures[f"{name}_over_mv"] = float((line[after].max() - final) * 1e3)
    return figures


def supply_current(table, skip, periods=3):
    """Mean input current over whole PFM periods after `skip`, in nA."""
    found = events(table, skip)
    if len(found) < 2:
        raise MeasureError(f"only {len(found)} COMP2 events after {skip * 1e6:.1f} us, so no whole PFM period")
    first, last = found[0], found[min(periods, len(found) - 1)]
    return {"iin_na": 1e9 * mean(table["time"], table["iin"], first, last), "window_us": (last - first) * 1e6}


# COMMAND LINE

COLUMNS = {"time": "time", "v(vout)": "vout", "v(vin)": "vin", "i(vin_meter)": "iin", "i(vload_meter)": "iload",
           "v(xdut.pfm_event)": "pfm_event", "v(xdut.clk)": "clk"}
BIAS_COLUMNS = {"v(ibias)": "ibias", "v(xdut.pb_lv)": "pb_lv", "v(xdut.in_range)": "in_range"}


def load(folder, name="wave.txt", extra=None):
    raw = wave.read(Path(folder) / name)
    columns = {**COLUMNS, **(extra or {})}
    missing = [long for long in columns if long not in raw]
    if missing:
        raise MeasureError(f"{Path(folder) / name} lacks the columns {', '.join(missing)}")
    return {short: raw[long] for long, short in columns.items()}


def settings(words):
    """Bench constants given as key=value words on the command line."""
    try:
        return {key: float(value) for key, value in (word.split("=", 1) for word in words)}
    except ValueError:
        raise MeasureError(f"settings must be key=number words, not {' '.join(words)!r}") from None


FIGURES = {
    "efficiency": lambda table, given: efficiency(table, given["skip"], int(given.get("periods", 20))),
    "loadstep": lambda table, given: loadstep(table, given["step_on"], given["step_off"], given["settle"],
                                             given.get("skip", 0.0)),
    "startup": lambda table, given: {**settling(table, given["ramp_start"], given["tail"]),
                                     **bias_excess(table, given["tail"])},
    "noload": lambda table, given: supply_current(table, given["skip"], int(given.get("periods", 3))),
}


def main(argv):
    if len(argv) < 3 or argv[1] not in FIGURES:
        raise SystemExit(f"usage: python3 -m measure.pfm {{{'|'.join(FIGURES)}}} FOLDER [key=value ...]")
    figures = FIGURES[argv[1]](load(argv[2], extra=BIAS_COLUMNS if argv[1] == "startup" else None), settings(argv[3:]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, wave.WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
