"""Long model runs from the parameters of `signoff sim ... model` runs: efficiency curve and load steps."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import pfm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
BUILD = ROOT / "build" / "model_sweep"
SKIP = 15e-6

# SPECIFICATION LIMITS
VOUT_LOW, VOUT_HIGH = 0.96, 1.04
EFFICIENCY_LEAST = 50.0
EFFICIENCY_LOADS = {1e-6: "model_efficiency_1u", 10e-6: "efficiency_10u", 100e-6: "efficiency_100u"}
RIPPLE_MOST = 0.150
VOUT_LEAST = 0.88  # COMP1's release, the project's load-step row


def read_pairs(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `signoff sim signoff/saiflux.toml model --corner "
                         f"{path.parent.name}` first")
    pairs = {}
    for line in path.read_text().split("\n"):
        if line.strip():
            key, value = line.split(None, 1)
            pairs[key] = value.strip()
    return pairs


def corner_run(runs, corner):
    folder = runs / corner
    return read_pairs(folder / "model_run.txt"), read_pairs(folder / "model_parameters.txt"), folder


def compile_model():
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / "saiflux_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/saiflux_model.sv"),
                    str(ROOT / "rtl/clock_arbiter.sv"), str(ROOT / "benches/model/run.sv")], check=True)
    return vvp


def run(vvp, name, parameters, schedule, stop, sample_ns=20):
    """One model run through a schedule of (time s, VIN V, load A); its wave table."""
    place = BUILD / name
    place.parent.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{name}.schedule").write_text("".join(f"{t * 1e6:.6g} {v:.6g} {i * 1e6:.6g}\n" for t, v, i in schedule))
    command = ["vvp", "-n", str(vvp), f"+schedule={BUILD / name}.schedule", f"+wave={BUILD / name}.txt",
               f"+stop_us={stop * 1e6:.6g}", f"+sample_ns={sample_ns}",
               *[f"+{key}={value}" for key, value in parameters.items()]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or "toggles =" not in done.stdout:
        raise SystemExit(f"model run {name} failed:\n{done.stdout}{done.stderr}")
    return pfm.load(BUILD, f"{name}.txt")


def provenance(records, target):
    lines = [f"# made by `make {target}` (tools/model_sweep.py) with rtl/saiflux_model.sv at {git_commit()}"]
    for corner, (record, _, folder) in records.items():
        where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        lines.append(f"# {corner}: parameters of the model bench at {corner} at commit "
                     f"{record.get('commit', 'unknown')} ({where}), transistor efficiency at 10 uA "
                     f"{record['tran_eff_10u_pct']} %, model {record['eff_10u_pct']} %")
    return lines


def git_commit():
    """The commit, marked dirty only where the model, its benches or this tool differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        return "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "rtl", "benches", "measure", "tools"], cwd=ROOT)
    return done.stdout.strip() + ("-dirty" if changed.returncode else "")


# EFFICIENCY CURVE

LOADS = [0.5e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6, 7e-6, 10e-6, 15e-6, 20e-6, 30e-6, 50e-6, 70e-6, 100e-6]
SUPPLIES = [2.9, 3.0, 3.3]


def curve_point(vvp, corner, parameters, vin, iload):
    stop = SKIP + 24 * 42e-12 / iload
    table = run(vvp, f"curve_{corner}_{vin}_{iload * 1e6:g}u", parameters, [(0, vin, iload)], stop)
    try:
        result = pfm.efficiency(table, SKIP, 20)
    except pfm.MeasureError:
        # COMP2 never released, so the loop retriggered throughout and V_OUT did not regulate
        mean = pfm.mean(table["time"], table["vout"], SKIP, table["time"][-1])
        return corner, vin, iload, float("nan"), mean, "miss (no whole PFM period, COMP2 held high)"
    verdict = "met"
    if not VOUT_LOW <= result["vout_mean_v"] <= VOUT_HIGH:
        verdict = "miss (mean V_OUT)"
    if iload in EFFICIENCY_LOADS and vin == 3.0 and result["eff_pct"] < EFFICIENCY_LEAST:
        verdict = f"miss ({EFFICIENCY_LOADS[iload]})"
    return corner, vin, iload, result["eff_pct"], result["vout_mean_v"], verdict


def curve(runs, out):
    records = {corner: corner_run(runs, corner) for corner in CORNERS}
    vvp = compile_model()
    jobs = [(corner, vin, iload) for corner in CORNERS for vin in SUPPLIES for iload in LOADS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda job: curve_point(vvp, job[0], records[job[0]][1], job[1], job[2]), jobs))
    lines = provenance(records, "model-curve") + ["corner,vin_v,iload_ua,eff_pct,vout_mean_v,verdict"]
    lines += [f"{c},{v},{i * 1e6:g},{'' if np.isnan(e) else f'{e:.2f}'},{m:.4f},{verdict}"
              for c, v, i, e, m, verdict in rows]
    (out / "model_curve.csv").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 4.5))
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    styles = {2.9: ":", 3.0: "-", 3.3: "--"}
    for corner in CORNERS:
        for vin in SUPPLIES:
            points = [(i, e) for c, v, i, e, _, _ in rows if c == corner and v == vin]
            axes.plot([i * 1e6 for i, _ in points], [e for _, e in points], styles[vin], color=colours[corner],
                      label=f"{corner}, {vin} V")
        axes.plot(10, float(records[corner][0]["tran_eff_10u_pct"]), "o", color=colours[corner], markersize=7,
                  markerfacecolor="none")
    axes.plot([], [], "o", color="k", markerfacecolor="none", label="transistors, 10 uA, 3.0 V")
    axes.axhline(EFFICIENCY_LEAST, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title(f"Model efficiency, parameters of the model bench ({git_commit()})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "model_curve.png", dpi=120)
    print(f"wrote {out / 'model_curve.csv'} and {out / 'model_curve.png'}")


# LOAD STEPS

LIGHT, HEAVY, CYCLES, SETTLE = 400e-6, 100e-6, 5, 10e-6


def load_schedule(vin):
    schedule, t = [], 0.0
    for _ in range(CYCLES):
        schedule += [(t, vin, 1e-6), (t + LIGHT, vin, 100e-6)]
        t += LIGHT + HEAVY
    schedule.append((t, vin, 1e-6))
    windows = [(k * (LIGHT + HEAVY), k * (LIGHT + HEAVY) + LIGHT, "light") for k in range(CYCLES)]
    windows += [(k * (LIGHT + HEAVY) + LIGHT, (k + 1) * (LIGHT + HEAVY), "heavy") for k in range(CYCLES)]
    return schedule, t + LIGHT, sorted(windows)


def supply_schedule():
    """VIN from 2.9 to 3.3 V and back at 100 uA, each edge over 10 us in 1 us steps."""
    schedule = [(0.0, 2.9, 100e-6)]
    for start, low, high in ((300e-6, 2.9, 3.3), (900e-6, 3.3, 2.9)):
        schedule += [(start + k * 1e-6, low + (high - low) * k / 10, 100e-6) for k in range(1, 11)]
    windows = [(20e-6, 300e-6, "heavy"), (300e-6, 900e-6, "heavy"), (900e-6, 1500e-6, "heavy")]
    return schedule, 1500e-6, windows


def periods_or_window(table, start, stop):
    """Whole PFM periods of a window, or the window itself when COMP2 stays high through it."""
    try:
        return (*pfm.whole_periods(table, start, stop, least=1), True)
    except pfm.MeasureError:
        return start, stop, False


def step_figures(table, windows):
    time, vout = table["time"], table["vout"]
    means, ripples, whole = [], [], True
    for start, stop, kind in windows:
        start = max(start, SKIP)
        first, last, found = periods_or_window(table, start, stop)
        whole &= found
        means.append(pfm.mean(time, vout, first, last))
        if kind == "heavy":
            first, last, found = periods_or_window(table, start + SETTLE, stop)
            whole &= found
            inside = (time >= first) & (time <= last)
            ripples.append(float(np.ptp(vout[inside])))
    after = time > SKIP
    return {"mean_low_v": min(means), "mean_high_v": max(means), "ripple_mv": 1e3 * max(ripples),
            "vout_min_v": float(vout[after].min()), "whole_periods": whole}


def loadstep(runs, out):
    records = {corner: corner_run(runs, corner) for corner in CORNERS}
    vvp = compile_model()
    jobs = [(corner, f"load steps, VIN {vin} V", *load_schedule(vin)) for corner in CORNERS for vin in (2.9, 3.3)]
    jobs += [(corner, "VIN step 2.9 to 3.3 V, 100 uA", *supply_schedule()) for corner in CORNERS]

    def one(job):
        corner, name, schedule, stop, windows = job
        tag = name.split(",")[0].replace(" ", "_") + "_" + name.split()[-2]
        table = run(vvp, f"step_{corner}_{tag}", records[corner][1], schedule, stop, sample_ns=20)
        return corner, name, step_figures(table, windows), table

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))
    lines = provenance(records, "model-loadstep") + ["corner,run,mean_low_v,mean_high_v,ripple_100u_mv,vout_min_v,verdict"]
    for corner, name, figures, _ in results:
        misses = []
        if figures["mean_low_v"] < VOUT_LOW:
            misses.append("vout_mean_low")
        if figures["mean_high_v"] > VOUT_HIGH:
            misses.append("vout_mean_high")
        if figures["ripple_mv"] > 1e3 * RIPPLE_MOST:
            misses.append("ripple_100u")
        if figures["vout_min_v"] < VOUT_LEAST:
            misses.append("loadstep_vout_min")
        if not figures["whole_periods"]:
            misses.append("no whole PFM period in a window, COMP2 held high")
        verdict = "miss (" + "; ".join(misses) + ")" if misses else "met"
        lines.append(f"{corner},{name},{figures['mean_low_v']:.4f},{figures['mean_high_v']:.4f},"
                     f"{figures['ripple_mv']:.1f},{figures['vout_min_v']:.4f},{verdict}")
    (out / "model_loadstep.csv").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=False)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for axis, kind in zip(axes, ("VIN 2.9 V", "VIN 3.3 V", "VIN step")):
        for corner, name, _, table in results:
            if kind in name:
                step = max(1, len(table["time"]) // 20000)
                axis.plot(table["time"][::step] * 1e3, table["vout"][::step], color=colours[corner], linewidth=0.5,
                          label=corner)
        axis.set_title(kind if kind == "VIN step" else f"1 to 100 uA steps, {kind}", fontsize=9)
        axis.set_ylabel("V_OUT (V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle(f"Model load and line steps, parameters of the model bench ({git_commit()})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_loadstep.png", dpi=120)
    print(f"wrote {out / 'model_loadstep.csv'} and {out / 'model_loadstep.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("curve", "loadstep"):
        raise SystemExit("usage: model_sweep.py curve|loadstep RUNS_FOLDER OUT_FOLDER")
    {"curve": curve, "loadstep": loadstep}[sys.argv[1]](Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve())
