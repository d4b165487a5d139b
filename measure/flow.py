"""Figures of the arbiter's OpenROAD run, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path


class FlowError(ValueError):
    pass


DESIGN = Path("ihp-sg13g2") / "clock_arbiter" / "base"
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations")
POWER_KEYS = ("internal_w", "switching_w", "leakage_w", "total_w")
LIBRARY_VOLTS = 1.2  # sg13g2_stdcell_typ_1p20V_25C
SUPPLY_VOLTS = 1.0
NUMBER = re.compile(r"-?\d+(\.\d*)?([eE][-+]?\d+)?")


def key_values(path, keys):
    """Lines 'key number' of a report; every key must appear exactly once."""
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] in ("library", "activity"):
            continue
        if len(words) != 2 or words[0] not in keys:
            raise FlowError(f"{path.name}: unexpected line {line!r}")
        if words[0] in found:
            raise FlowError(f"{path.name}: {words[0]} given twice")
        if not NUMBER.fullmatch(words[1]):
            raise FlowError(f"{path.name}: {line!r} holds no finite number")
        found[words[0]] = float(words[1])
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError(f"{path.name}: no {', '.join(missing)}")
    return found


def clean_log(path):
    """A corner's STA log must exist and carry no parasitic or STA error."""
    if not path.is_file():
        raise FlowError(f"log {path} is missing")
    for line in path.read_text().splitlines():
        if re.match(r"\[(WARNING|ERROR) (STA|RCX|ORD)-", line) or line.startswith("Error"):
            raise FlowError(f"{path.name}: {line.strip()}")


def route_violations(reports, logs):
    """Detailed-route violations, from the DRC report and the route metrics, which must agree."""
    drc = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not drc.is_file():
        raise FlowError(f"report {drc} is missing")
    if not metrics.is_file():
        raise FlowError(f"metrics {metrics} are missing")
    in_report = sum(1 for line in drc.read_text().splitlines() if line.startswith("violation type:"))
    try:
        in_metrics = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{metrics.name} holds no detailedroute__route__drc_errors") from None
    if in_report != in_metrics:
        raise FlowError(f"{drc.name} lists {in_report} violations, {metrics.name} {in_metrics}")
    return in_report


def final_metrics(logs):
    """Size of the block, and the flow's own worst slacks over both corners for comparison."""
    metrics = logs / "6_report.json"
    if not metrics.is_file():
        raise FlowError(f"metrics {metrics} are missing")
    try:
        values = json.loads(metrics.read_text())
        return {"cell_count": values["finish__design__instance__count__stdcell"],
                "cell_area_um2": values["finish__design__instance__area__stdcell"],
                "register_count": values["finish__design__instance__count__class:sequential_cell"],
                "clock_buffer_count": values["finish__design__instance__count__class:clock_buffer"],
                "flow_setup_slack_ns": values["finish__timing__setup__ws"],
                "flow_hold_slack_ns": values["finish__timing__hold__ws"]}
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{metrics.name}: {error}") from None


def supply_current_na(power):
    """Current at 1.0 V from power at the library's 1.2 V.

    Dynamic current scales with the supply (C V f), and leakage is taken at
    1.2 V, which bounds it from above.
    """
    dynamic = (power["internal_w"] + power["switching_w"]) / LIBRARY_VOLTS * (SUPPLY_VOLTS / LIBRARY_VOLTS)
    return (dynamic + power["leakage_w"] / LIBRARY_VOLTS) * 1e9


def run_time(path):
    """Wall, user and system seconds of the flow."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    lines = path.read_text().split("\n")
    match = re.fullmatch(r"([\d.]+) ([\d.]+) ([\d.]+)", lines[0].strip())
    if not match:
        raise FlowError(f"{path.name}: unexpected line {lines[0]!r}")
    wall, user, system = (float(value) for value in match.groups())
    return {"flow_wall_s": wall, "flow_cpu_s": user + system}


def figures(work):
    work = Path(work)
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    result = {}
    for corner in ("slow", "fast"):
        clean_log(work / f"corner_{corner}.log")
        values = key_values(reports / f"arbiter_{corner}.rpt", CORNER_KEYS)
        result[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    result["route_violations"] = route_violations(reports, logs)
    result.update(final_metrics(logs))
    clean_log(work / "power.log")
    power = key_values(reports / "arbiter_power.rpt", POWER_KEYS)
    result["supply_current_na"] = supply_current_na(power)
    result.update(run_time(work / "time.txt"))
    return result


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.flow WORK_FOLDER")
    for name, value in figures(argv[1]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
