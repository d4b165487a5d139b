"""Model bench: block runs at the corner, the fitted model at 10 and 1 uA, and the transistors at 10 uA."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import whole  # noqa: E402
from measure import model as fit, pfm, wave  # noqa: E402

DECKS = ROOT / "benches" / "model"
VIN = 3.0          # the comparison's VIN at every corner
VOUT = 1.0         # the block runs' V_OUT, the converter's set point
SKIP = 15e-6       # as in the efficiency bench
PERIODS = 20

# COMP2 TAP STEPS: fall, overdrive, rise, release overdrive, end (comp2.sp)
STEPS = [(1e-6, 5e-3, 5e-6, 6e-3, 9e-6), (9e-6, 10e-3, 13e-6, 12e-3, 17e-6), (17e-6, 30e-3, 21e-6, 30e-3, 25e-6)]
TAILS = [("v(out1)", 0.0), ("v(out2)", 150e-9), ("v(out3)", 1e-6)]
MONITOR_RATES = [1e5, 1e6]


def header_at(text, vdd):
    """The corner's header with VIN set to the comparison's value."""
    if not re.search(r"(?im)^\.param\s+vdd\s*=", text):
        raise SystemExit("the signoff header sets no vdd")
    return re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text)


def run_deck(name, folder, header, cells, extra=(), replace=None):
    """One block deck through ngspice in its own folder, and its wave table."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    lines = whole.inline(DECKS / f"{name.split('_')[0]}.sp")
    text = "\n".join([f"* model bench, {name}", header, cells, *extra, *lines, ".end"])
    for key, value in (replace or {}).items():
        if key not in text:
            raise SystemExit(f"the {name} deck holds no {key!r} to replace")
        text = text.replace(key, value)
    whole.ngspice(text, place, "run")
    return wave.read(place / f"{name.split('_')[0]}.txt")


def run_model(vvp, folder, name, args, vin, iload):
    """The compiled model at a steady load; its wave table in measure.pfm's columns."""
    place = folder / "model"
    schedule = place / f"{name}.schedule"
    schedule.write_text(f"0 {vin} {iload * 1e6}\n")
    stop_us = (SKIP + 24 * 42e-12 / iload) * 1e6
    command = ["vvp", "-n", str(vvp), f"+schedule={schedule}", f"+wave={place / name}.txt", f"+stop_us={stop_us}",
               "+sample_ns=20", *args]
    done = subprocess.run(command, capture_output=True, text=True)
    (place / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "toggles =" not in done.stdout:
        raise SystemExit(f"model run {name} failed: see {place / name}.log")
    return pfm.load(place, f"{name}.txt")


def monitor_start(iload):
    """The monitor's source at the start of the transistor benches, from their steady-state pass."""
    text = (ROOT / "benches" / "common" / "monitor_dc.spice").read_text()
    share = re.search(r"(?im)^Iinit_x\s+\S+\s+0\s+\{([0-9.eE+-]+)\*iload_start\}", text)
    if not share:
        raise SystemExit("benches/common/monitor_dc.spice no longer sets the monitor's start as share*iload_start")
    return float(share[1]) * iload


def plusargs(parameters):
    return [f"+{name}={value:.6g}" for name, value in parameters.items()]


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), VIN)
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    monitor_prefix = "xdut.xlcm." if re.search(r"(?im)^\.subckt\s+lcm\b", cells) else "xdut.xlcm_"
    started = time.time()

    # TRANSISTOR EFFICIENCY, IN THE BACKGROUND
    transistors = folder / "efficiency"
    transistors.mkdir(exist_ok=True)
    (transistors / "header.spice").write_text(header + "\n.param iload=10e-6\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(transistors), SIGNOFF_HEADER=str(transistors / "header.spice"))
    efficiency = subprocess.Popen([sys.executable, str(ROOT / "benches" / "whole.py"), "efficiency",
                                   f"skip={SKIP}", f"periods={PERIODS}"], cwd=ROOT, env=environment,
                                  stdout=open(transistors / "figures.txt", "w"), stderr=subprocess.STDOUT)
    try:
        parameters = blocks(folder, header, cells, monitor_prefix)
        figures = models(folder, parameters)
    except BaseException:
        efficiency.kill()
        efficiency.wait()
        raise
    block_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    efficiency.wait()
    text = (transistors / "figures.txt").read_text()
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    if efficiency.returncode or "eff_pct" not in found:
        print(text[-2000:], file=sys.stderr)
        raise SystemExit("the transistor efficiency run failed")

    # AGREEMENT
    tran_eff = float(found["eff_pct"])
    show("tran_eff_10u_pct", tran_eff)
    show("tran_vout_mean_v", float(found["vout_mean_v"]))
    show("tran_cpu_min", float(found["cpu_min"]), 3)
    split = fit.current_split(pfm.load(transistors), SKIP, PERIODS)
    show("tran_iin_standing_na", split["iin_standing_na"])
    show("tran_qin_toggle_pc", split["qin_toggle_pc"])
    show("tran_toggles", split["toggles"])
    show("eff_10u_pct", figures["eff_10u_pct"])
    show("eff_10u_delta_pts", figures["eff_10u_pct"] - tran_eff, 3)
    show("eff_1u_pct", figures["eff_1u_pct"])
    show("block_cpu_min", block_cpu, 3)
    show("bench_wall_min", (time.time() - started) / 60, 3)

    # RECORD
    # The make targets rerun the model from these values and name the run that made them.
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "none"),
              "commit": commit.stdout.strip() if commit.returncode == 0 else "unknown",
              "tran_eff_10u_pct": f"{tran_eff:.4g}", "eff_10u_pct": f"{figures['eff_10u_pct']:.4g}",
              "eff_1u_pct": f"{figures['eff_1u_pct']:.4g}"}
    (folder / "model_run.txt").write_text("".join(f"{key} {value}\n" for key, value in record.items()))
    (folder / "model_parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))


def power_stages(folder, header, cells):
    """The power deck and its fit, printed as figures; the fit and the output capacitance."""
    table = run_deck("power", folder, header, cells)
    power = fit.power(table, VIN, VOUT, 3.5e-6, 11.5e-6)
    c_decap = fit.capacitance(table, "i(vdec)", 2.5e-6, 5.5e-6, 0.04 / 4e-6)
    c_unit = fit.capacitance(table, "i(vcu)", 2.5e-6, 5.5e-6, 0.04 / 4e-6)
    c_out = c_decap + 24 * c_unit
    for name in ("rsw_ohm", "cfly_pf", "q_out_pc", "q_in_pc", "qgate_pc", "q_lv_pc", "tau_ns", "shift_ns", "drive_ns"):
        show(name, power[name])
    show("qbottom_pc", power["cbottom_pf"] * VIN)
    show("cout_pf", c_out * 1e12)
    return power, c_out


def blocks(folder, header, cells, prefix):
    """Every block deck and its fit, printed as figures; the model's plusargs."""
    parameters = {}

    # POWER STAGES
    power, c_out = power_stages(folder, header, cells)
    parameters.update(rsw_ohm=power["rsw_ohm"], cfly_pf=power["cfly_pf"], cbottom_pf=power["cbottom_pf"],
                      cgate_pf=power["cgate_pf"], cout_pf=c_out * 1e12, shift_ns=power["shift_ns"],
                      drive_ns=power["drive_ns"])

    # COMP2
    table = run_deck("comp2", folder, header, cells)
    decisions, releases = fit.comp2_delays(table, VOUT, 0.4, STEPS, TAILS)
    # The decision's offset and the release's hysteresis are both taken from the nominal trip.
    decide = fit.delay_law(decisions, hysteresis=np.arange(-2e-3, 4.51e-3, 0.25e-3))
    release = fit.delay_law(releases, floor=decide["floor_na"] * 1e-9, hysteresis=np.arange(0, 5.01e-3, 0.25e-3))
    bridge = re.search(r"adc_bridge\(in_low=(\S+) in_high=(\S+) rise_delay=(\S+)n fall_delay=(\S+)n", (ROOT / "circuits/arbiter.spice").read_text())
    if not bridge:
        raise SystemExit("circuits/arbiter.spice gives no adc_bridge thresholds")
    edges = fit.bridge_edges(table, VOUT, STEPS, TAILS, float(bridge[1]), float(bridge[2]))
    edge = fit.edge_law(edges, decide["floor_na"] * 1e-9)
    edge["bridge_rise_ns"] += float(bridge[3])
    edge["bridge_fall_ns"] += float(bridge[4])
    for name, value in edge.items():
        show(name, value)
    parameters.update(edge)
    for tail, overdrive, seconds in decisions:
        show(f"comp2_delay_{tail * 1e9:.0f}n_{overdrive * 1e3:.0f}mv_ns", seconds * 1e9)
    for tail, overdrive, seconds in releases:
        show(f"comp2_release_{tail * 1e9:.0f}n_{overdrive * 1e3:.0f}mv_ns", seconds * 1e9)
    for name in ("t0_ns", "qa_fc", "qb_fc_mv", "floor_na", "hyst_mv", "rms_error_pct"):
        show(f"comp2_{name}".replace("hyst", "offset"), decide[name])
    for name in ("t0_ns", "qa_fc", "qb_fc_mv", "hyst_mv", "rms_error_pct"):
        show(f"comp2_rel_{name}", release[name])
    parameters.update(comp2_floor_na=decide["floor_na"], comp2_t0_ns=decide["t0_ns"], comp2_qa_fc=decide["qa_fc"],
                      comp2_qb_fc_mv=decide["qb_fc_mv"], comp2_offset_mv=decide["hyst_mv"], comp2_rel_t0_ns=release["t0_ns"],
                      comp2_rel_qa_fc=release["qa_fc"], comp2_rel_qb_fc_mv=release["qb_fc_mv"],
                      comp2_hyst_mv=release["hyst_mv"])

    # BOOST TIMER
    table = run_deck("boost", folder, header, cells)
    timer = fit.boost(table, VOUT, lone=(5e-6, 15e-6), burst=(25e-6, 25.3e-6, 25.6e-6, 25.9e-6), quiet=(12e-6, 14.9e-6))
    for name, value in timer.items():
        show(name, value)
    parameters.update({name: timer[name] for name in
                       ("iboost_ua", "boost_us", "hold_first_us", "hold_burst_us", "warm_us")})
    parameters["qboost_pc"] = timer["qboost_pc"] + power["q_lv_pc"]

    # MONITOR
    runs = []
    for rate in MONITOR_RATES:
        table = run_deck(f"monitor_{rate:.0e}", folder, header, cells, extra=[f".param fclk={rate:g}"],
                         replace={"{lcm}": prefix})
        runs.append(fit.monitor(table, rate, VIN))
        show(f"lcm_iadp_{rate / 1e3:.0f}k_na", runs[-1]["iadp"] * 1e9)
        show(f"lcm_supply_{rate / 1e3:.0f}k_na", runs[-1]["supply_last"] * 1e9)
    law = fit.monitor_law(runs)
    for name, value in law.items():
        show(name, value)
    parameters.update(law)

    # SLOW RING
    # The quiescent run below is shorter than a slow ring period, so the charge of each slow edge,
    # mostly the crowbar current of its slow stages, comes from this run.
    table = run_deck("ring", folder, header, cells)
    ring = fit.slow_ring(table, VIN, 20e-6)
    for name, value in ring.items():
        show(name, value)
    parameters.update(ring_slow_khz=ring["ring_slow_khz"], q_ring_slow_pc=ring["q_ring_slow_pc"])

    # STANDING CURRENTS
    held = {"{lcm}": prefix.replace("xdut.", "xdut.xsense."), ".param vset=1.0 ": ".param vset=1.01 "}
    table = run_deck("quiescent", folder, header, cells, replace=held)
    standing = fit.quiescent(table, quiet=(6e-6, 12e-6), fast=(13e-6, 20e-6), held_iadp=monitor_start(10e-6),
                             vout_ratio=law["lcm_vout_ratio"])
    for name, value in standing.items():
        show(name, value)
    parameters.update({name: standing[name] for name in ("iq_vin_na", "iq_vout_na", "iring_fast_ua", "ring_fast_mhz")})
    return parameters


def models(folder, parameters):
    """Compile the model, run it at 10 and 1 uA and take its efficiency as the transistors' is."""
    place = folder / "model"
    place.mkdir(exist_ok=True)
    vvp = place / "saiflux_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/saiflux_model.sv"),
                           str(ROOT / "rtl/clock_arbiter.sv"), str(ROOT / "benches/model/run.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        print(done.stdout + done.stderr, file=sys.stderr)
        raise SystemExit("iverilog failed on the model")
    figures = {}
    for name, iload in (("10u", 10e-6), ("1u", 1e-6)):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        # The model's monitor starts where the transistor benches start theirs.
        start = [f"+lcm_start_na={monitor_start(iload) * 1e9:.6g}"]
        table = run_model(vvp, folder, f"eff_{name}", plusargs(parameters) + start, VIN, iload)
        result = pfm.efficiency(table, SKIP, PERIODS)
        split = fit.current_split(table, SKIP, PERIODS)
        figures[f"eff_{name}_pct"] = result["eff_pct"]
        show(f"model_vout_mean_{name}_v", result["vout_mean_v"])
        show(f"model_iin_standing_{name}_na", split["iin_standing_na"])
        show(f"model_qin_toggle_{name}_pc", split["qin_toggle_pc"])
        show(f"model_toggles_{name}", split["toggles"])
        show(f"model_cpu_{name}_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, 3)
    return figures


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, pfm.MeasureError, wave.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
