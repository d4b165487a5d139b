"""Model parameters fitted from the model bench's block runs, and the input current split."""

import numpy as np

from measure import pfm


class FitError(ValueError):
    pass


def column(table, name):
    if name not in table:
        raise FitError(f"the table has no column {name}")
    return table[name]


def first_after(times, start, stop=np.inf, what="edge"):
    found = times[(times > start) & (times < stop)]
    if len(found) == 0:
        raise FitError(f"no {what} from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(found[0])


def edges(time, value, level):
    both = np.concatenate((pfm.crossings(time, value, level), pfm.crossings(time, value, level, rising=False)))
    return np.sort(both)


# POWER STAGES

def string_time_constant(time, current, edge, stop):
    """R_sw C_fly from the charge that follows a clock edge, between 10 % and 63 % of its total,
    and the delay from the edge to the start of that exponential."""
    inside = (time >= edge) & (time <= stop)
    t, i = time[inside], current[inside]
    if len(t) < 10:
        raise FitError(f"too few points after the edge at {edge * 1e6:.3f} us")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    total = charge[-1]
    if total <= 0:
        raise FitError(f"no charge reaches V_OUT after the edge at {edge * 1e6:.3f} us")
    share = charge / total
    t10 = t[np.argmax(share >= 0.1)]
    t63 = t[np.argmax(share >= 1 - np.exp(-1))]
    tau = (t63 - t10) / (1 - np.log(1 / 0.9))
    return tau, t10 - np.log(1 / 0.9) * tau - edge


def power(table, vdd, vout, start, stop):
    """Packet, bottom-plate and gate charge a toggle, C_fly, R_sw and the clock path's delays.

    The level shift runs from the arbiter's bridge output (a_clk) through its buffer to the stage
    clock (clk), and the drive from clk to the start of the strings' exponential.
    """
    time = table["time"]
    clock = edges(time, column(table, "v(clk)"), vdd / 2)
    logic = edges(time, column(table, "v(a_clk)"), vout / 2)
    inside = clock[(clock > start) & (clock < stop)]
    if len(inside) < 2:
        raise FitError(f"only {len(inside)} clock edges from {start * 1e6:g} to {stop * 1e6:g} us")
    count = len(inside)
    q_out = pfm.integral(time, column(table, "i(vout_src)"), start, stop) / count
    q_in = -pfm.integral(time, column(table, "i(vpwr)"), start, stop) / count
    q_gate = -pfm.integral(time, column(table, "i(vdrv)"), start, stop) / count
    q_lv = -pfm.integral(time, column(table, "i(vlv)"), start, stop) / count
    if q_out <= 0 or q_in <= 0 or q_gate <= 0:
        raise FitError(f"charges a toggle must be positive: out {q_out:g}, in {q_in:g}, gate {q_gate:g} C")
    if 0.4 * vdd <= vout:
        raise FitError(f"V_OUT {vout} V is not below 2/5 of VIN {vdd} V")
    c_fly = q_out * 6 / (25 * (0.4 * vdd - vout))
    following = np.append(inside[1:], stop)
    strings = np.array([string_time_constant(time, table["i(vout_src)"], edge, nxt)
                        for edge, nxt in zip(inside, following)])
    tau, drive = np.mean(strings, axis=0)
    shift = np.mean([edge - logic[logic < edge][-1] for edge in inside if np.any(logic < edge)])
    if not 0 < shift < 1e-6 or not 0 < drive < 1e-6:
        raise FitError(f"clock path delays of {shift * 1e9:g} and {drive * 1e9:g} ns are not plausible")
    return {"q_out_pc": q_out * 1e12, "q_in_pc": q_in * 1e12, "qgate_pc": q_gate * 1e12, "q_lv_pc": q_lv * 1e12,
            "cfly_pf": c_fly * 1e12, "cbottom_pf": (q_in - 0.4 * q_out) / vdd * 1e12,
            "cgate_pf": q_gate / vdd * 1e12, "tau_ns": tau * 1e9, "rsw_ohm": tau / c_fly,
            "shift_ns": shift * 1e9, "drive_ns": drive * 1e9}


def capacitance(table, name, start, stop, slope):
    """Capacitance on a source that ramps at `slope` V/s from start to stop."""
    current = -pfm.mean(table["time"], column(table, name), start, stop)
    if current <= 0:
        raise FitError(f"{name} carries no charging current on its ramp")
    return current / slope


# COMP2

def comp2_delays(table, vout, ref, steps, outputs):
    """Decision and release delays from the tap steps of the comp2 deck.

    steps holds (fall time, overdrive, rise time, release overdrive, end) for each fall and rise
    of the tap, and outputs the comparator columns with their added tail currents.
    """
    time, tap = table["time"], column(table, "v(tap)")
    falls = pfm.crossings(time, tap, ref, rising=False)
    rises = pfm.crossings(time, tap, ref)
    decisions, releases = [], []
    for name, tail in outputs:
        out = column(table, name)
        up, down = pfm.crossings(time, out, vout / 2), pfm.crossings(time, out, vout / 2, rising=False)
        for fall, overdrive, rise, release, end in steps:
            t_in = first_after(falls, fall - 20e-9, rise, "tap fall")
            t_out = first_after(up, t_in, rise, f"{name} decision at {overdrive * 1e3:g} mV")
            decisions.append((tail, overdrive, t_out - t_in))
            t_back = first_after(rises, rise - 20e-9, end, "tap rise")
            t_rel = first_after(down, t_back, end, f"{name} release at {release * 1e3:g} mV")
            releases.append((tail, release, t_rel - t_back))
    return decisions, releases


def bridge_edges(table, vout, steps, outputs, low, high):
    """Time from COMP2's output crossing V_OUT/2 to the arbiter bridge's threshold, each edge.

    The output stage is current-limited, so its edges are slow and the bridge (in_high for a
    rise, in_low for a fall) sees them later. Returns (tail, rise delay, fall delay) a step.
    """
    time = table["time"]
    found = []
    for name, tail in outputs:
        out = column(table, name)
        half_up, high_up = pfm.crossings(time, out, vout / 2), pfm.crossings(time, out, high)
        half_down, low_down = pfm.crossings(time, out, vout / 2, rising=False), pfm.crossings(time, out, low, rising=False)
        for fall, _, rise, _, end in steps:
            up = first_after(half_up, fall, rise, f"{name} rise")
            down = first_after(half_down, rise, end, f"{name} fall")
            found.append((tail, first_after(high_up, up - 1e-12, rise, f"{name} rise past {high} V") - up,
                          first_after(low_down, down - 1e-12, end, f"{name} fall past {low} V") - down))
    return found


def edge_law(edges, floor):
    """Bridge delay = a + b / (floor + tail) for rises and for falls, b in fC."""
    tail, rise, fall = (np.array(values, float) for values in zip(*edges))
    inverse = 1 / (floor + tail)
    laws = {}
    for name, delay in (("rise", rise), ("fall", fall)):
        slope, offset = np.polyfit(inverse, delay, 1)
        laws[f"bridge_{name}_ns"] = offset * 1e9
        laws[f"bridge_{name}_fc"] = slope * 1e15
    return laws


def delay_law(points, floor=None, hysteresis=(0.0,)):
    """Fit delay = t0 + (qa + qb / (overdrive - h)) / (floor + tail) by least squares.

    The floor (COMP2's own tail) is searched on a grid unless given, and so is h, the trip's
    offset for a decision or the hysteresis for a release.
    """
    tail, overdrive, delay = (np.array(values, float) for values in zip(*points))
    if len(delay) < 4:
        raise FitError("a delay law needs four points or more")
    if np.any(delay <= 0):
        raise FitError("a delay is not positive")
    floors = np.geomspace(2e-9, 1e-6, 300) if floor is None else [floor]
    best = None
    for h in hysteresis:
        drive = overdrive - h
        if np.any(drive <= 0):
            continue
        for i_floor in floors:
            current = i_floor + tail
            design = np.column_stack((np.ones_like(delay), 1 / current, 1 / (drive * current)))
            weights = 1 / delay
            solution, *_ = np.linalg.lstsq(design * weights[:, None], delay * weights, rcond=None)
            error = np.sqrt(np.mean(((design @ solution) / delay - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, i_floor, h, solution)
    if best is None:
        raise FitError("no offset on the grid is below every overdrive")
    error, i_floor, h, (t0, qa, qb) = best
    return {"t0_ns": t0 * 1e9, "qa_fc": qa * 1e15, "qb_fc_mv": qb * 1e18, "floor_na": i_floor * 1e9,
            "hyst_mv": h * 1e3, "rms_error_pct": 100 * error}


def delay(law, tail, overdrive):
    """Delay in s of a fitted law at a tail current (A) and overdrive (V) of its own kind."""
    current = law["floor_na"] * 1e-9 + tail
    drive = overdrive - law["hyst_mv"] * 1e-3
    return law["t0_ns"] * 1e-9 + (law["qa_fc"] * 1e-15 + law["qb_fc_mv"] * 1e-18 / drive) / current


# BOOST TIMER

def boost(table, vout, lone, burst, quiet):
    """Boost current and length, both hold-offs, the burst detector's delay and the charge a toggle."""
    time = table["time"]
    half = vout / 2
    expired_up = pfm.crossings(time, column(table, "v(expired)"), half)
    boost_down = pfm.crossings(time, column(table, "v(xdut.boost)"), half, rising=False)
    warm_up = pfm.crossings(time, column(table, "v(xdut.warm)"), half)
    tail, supply = column(table, "i(vtail)"), -column(table, "i(vvout)")
    clock = edges(time, column(table, "v(clk)"), half)
    lone_edges = [first_after(clock, at - 20e-9, at + 1e-6, "clock edge") for at in lone]
    burst_edges = [first_after(clock, at - 20e-9, at + 0.2e-6, "burst edge") for at in burst]
    holds, lengths, currents, warms = [], [], [], []
    for edge in lone_edges:
        holds.append(first_after(expired_up, edge, edge + 5e-6, "expired rise") - edge)
        end = first_after(boost_down, edge, edge + 5e-6, "boost end")
        lengths.append(end - edge)
        currents.append(pfm.mean(time, tail, edge, end))
        warms.append(first_after(warm_up, edge, end, "warm rise") - edge)
    bursts = [first_after(expired_up, edge, edge + 0.3e-6, "expired rise in the burst") - edge
              for edge in burst_edges[2:]]
    standing = pfm.mean(time, supply, *quiet)
    charges = []
    for edge, nxt in zip(lone_edges, lone_edges[1:] + [burst_edges[0]]):
        start, stop = edge - 0.1e-6, nxt - 0.1e-6
        charges.append(pfm.integral(time, supply, start, stop) - standing * (stop - start))
    if min(currents) <= 0 or min(charges) <= 0:
        raise FitError("the boost carries no current or no charge a toggle")
    return {"iboost_ua": np.mean(currents) * 1e6, "boost_us": np.mean(lengths) * 1e6,
            "hold_first_us": np.mean(holds) * 1e6, "hold_burst_us": np.mean(bursts) * 1e6,
            "warm_us": np.mean(warms) * 1e6, "qboost_pc": np.mean(charges) * 1e12,
            "boost_standing_na": standing * 1e9}


# MONITOR

def cycle_means(time, value, starts):
    return np.array([pfm.mean(time, value, a, b) for a, b in zip(starts[:-1], starts[1:])])


def monitor(table, fclk, vdd, settle=40):
    """Settled I_ADP, the sense core's V_OUT current and the loop's cycles a time constant.

    The run starts with the source 25 % high. C_L takes C_L X at the end of each g1, so once X
    has settled on C_S, I_ADP V_REF2 / X is the current that the loop is heading for. The lag is
    the decay of I_ADP towards it, in cycles.
    """
    time = table["time"]
    g1 = column(table, "v(g1)")
    starts = pfm.crossings(time, g1, vdd / 2)
    ends = pfm.crossings(time, g1, vdd / 2, rising=False)
    if len(starts) < settle + 10:
        raise FitError(f"only {len(starts)} clock cycles, {settle + 10} are needed")
    iadp = cycle_means(time, column(table, "i(vamm)"), starts)
    supply = cycle_means(time, -column(table, "i(vvout)"), starts)
    sampled = np.array([np.interp(first_after(ends, a, b, "g1 fall"), time, column(table, "x"))
                        for a, b in zip(starts[:-1], starts[1:])])
    reference = cycle_means(time, column(table, "v(vref2)"), starts)
    if np.any(sampled <= 0):
        raise FitError("X is not positive at the end of g1")
    heading = iadp * reference / sampled
    final = float(np.mean(heading[settle:]))
    if final <= 0:
        raise FitError(f"I_ADP heads for {final:g} A at {fclk:g} Hz")
    excess = iadp[settle // 2:] - final
    if np.any(excess <= 0):
        raise FitError("I_ADP reaches its final value from its start 25 % high within the run")
    slope = np.polyfit(np.arange(len(excess)), np.log(excess), 1)[0]
    if slope >= 0:
        raise FitError("I_ADP does not settle")
    return {"fclk": fclk, "iadp": final, "iadp_last": float(np.mean(iadp[-10:])),
            "supply_last": float(np.mean(supply[-10:])), "cycles": -1 / slope}


def monitor_law(runs, c_l=2.5e-12, vref2=0.3):
    """I_ADP = gain f C_L V_REF2 + floor through the rates, and the V_OUT current a unit of I_ADP."""
    if len(runs) < 2:
        raise FitError("the monitor's law needs two clock rates")
    ideal = np.array([run["fclk"] * c_l * vref2 for run in runs])
    iadp = np.array([run["iadp"] for run in runs])
    gain, floor = np.polyfit(ideal, iadp, 1)
    ratio = np.polyfit([run["iadp_last"] for run in runs], [run["supply_last"] for run in runs], 1)[0]
    if gain <= 0 or ratio <= 0:
        raise FitError(f"the monitor's gain {gain:g} and V_OUT ratio {ratio:g} must be positive")
    return {"lcm_gain": gain, "lcm_floor_na": max(floor, 0.0) * 1e9, "lcm_vout_ratio": ratio,
            "lcm_cycles": float(np.mean([run["cycles"] for run in runs]))}


# STANDING CURRENTS

def quiescent(table, quiet, fast, held_iadp=0.0, vout_ratio=0.0):
    """Standing currents from VIN and V_OUT with the clock held, and the fast ring's current and rate.

    The monitor's source is held at held_iadp in this run, and the V_OUT current that it and its
    copies draw (vout_ratio times it) is taken out of the standing V_OUT current.
    """
    time = table["time"]
    iq_vin = pfm.mean(time, column(table, "i(vin_meter)"), *quiet)
    iq_vout = -pfm.mean(time, column(table, "i(vload_meter)"), *quiet) - vout_ratio * held_iadp
    ring = pfm.crossings(time, column(table, "v(xdut.clk_ring)") / np.maximum(table["v(vin)"], 0.1), 0.5)
    quiet_edges = np.count_nonzero((ring > quiet[0]) & (ring < quiet[1]))
    running = ring[(ring > fast[0]) & (ring < fast[1])]
    if len(running) < 3:
        raise FitError(f"the fast ring gave {len(running)} rising edges from {fast[0] * 1e6:g} to {fast[1] * 1e6:g} us")
    rate = (len(running) - 1) / (running[-1] - running[0])
    ring_current = pfm.mean(time, table["i(vin_meter)"], running[0], running[-1]) - iq_vin
    if iq_vin <= 0 or iq_vout <= 0 or ring_current <= 0:
        raise FitError(f"standing currents must be positive: VIN {iq_vin:g}, V_OUT {iq_vout:g}, ring {ring_current:g} A")
    return {"iq_vin_na": iq_vin * 1e9, "iq_vout_na": iq_vout * 1e9, "iring_fast_ua": ring_current * 1e6,
            "ring_fast_mhz": rate * 1e-6, "ring_edges_quiet": quiet_edges}


def slow_ring(table, vdd, start):
    """Slow ring rate, and the VIN charge of each slow edge above the ring's current between edges.

    The current between edges is taken over the middle third of every gap between two edges.
    """
    time = table["time"]
    current = -column(table, "i(vring)")
    level = column(table, "v(clk_ring)") / vdd
    edges = np.sort(np.concatenate([pfm.crossings(time, level, 0.5), pfm.crossings(time, level, 0.5, rising=False)]))
    edges = edges[edges > start]
    if len(edges) < 3:
        raise FitError(f"the slow ring gave {len(edges)} edges after {start * 1e6:g} us, 3 or more expected")
    gaps = list(zip(edges[:-1], edges[1:]))
    between = np.mean([pfm.mean(time, current, a + (b - a) / 3, b - (b - a) / 3) for a, b in gaps])
    charge = pfm.integral(time, current, edges[0], edges[-1]) - between * (edges[-1] - edges[0])
    per_edge = charge / (len(edges) - 1)
    if per_edge <= 0:
        raise FitError(f"the slow ring's charge an edge is {per_edge:g} C, not positive")
    rate = (len(edges) - 1) / (edges[-1] - edges[0]) / 2
    return {"ring_slow_khz": rate * 1e-3, "q_ring_slow_pc": per_edge * 1e12, "iring_slow_between_na": between * 1e9}


# INPUT CURRENT SPLIT

def current_split(table, skip, periods=20, settle=1e-6):
    """Standing input current and input charge a toggle over the efficiency's whole PFM periods.

    The standing current is the mean over the stretches that lie `settle` or more after a stage
    toggle, and the charge a toggle is the rest of the window's input charge over its toggles.
    """
    found = pfm.events(table, skip)
    if len(found) < 3:
        raise FitError(f"only {len(found)} COMP2 events after {skip * 1e6:.1f} us")
    start, stop = found[0], found[min(periods, len(found) - 1)]
    time, current = table["time"], table["iin"]
    toggles = edges(time, table["clk"] / np.maximum(table["vin"], 0.1), 0.5)
    inside = toggles[(toggles >= start) & (toggles < stop)]
    if len(inside) == 0:
        raise FitError("no stage toggle in the efficiency window")
    middle = (time[1:] + time[:-1]) / 2
    previous = np.searchsorted(toggles, middle, side="right") - 1
    quiet = (previous >= 0) & (middle - toggles[np.maximum(previous, 0)] >= settle)
    quiet &= (middle > start) & (middle < stop)
    width = np.diff(time)
    if not np.any(quiet):
        raise FitError(f"no stretch of the window lies {settle * 1e6:g} us after a toggle")
    standing = np.sum((width * (current[1:] + current[:-1]) / 2)[quiet]) / np.sum(width[quiet])
    charge = pfm.integral(time, current, start, stop)
    return {"iin_standing_na": standing * 1e9, "qin_toggle_pc": (charge - standing * (stop - start)) / len(inside) * 1e12,
            "toggles": len(inside), "iin_mean_ua": charge / (stop - start) * 1e6}
