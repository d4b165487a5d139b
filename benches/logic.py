"""Icarus runs of the arbiter: the reset test alone and the logic bench around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ARBITER = ROOT / "rtl" / "clock_arbiter.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_test.sv"
LOGIC_BENCH = ROOT / "benches" / "logic" / "logic_bench.sv"

# CASES
# Each case runs in its own simulation, with its plusargs. A dead start has no clock yet, so the
# monitor's source starts at 0 nA instead of the model's estimate for a running load.
CASES = [
    ("startup", ["+vout_start=0", "+lcm_start_na=0"]),
    ("handover", []),
    ("steady", []),
    ("heavy_step", ["+vin=2.9", "+retrigger=1"]),
    ("heavy_step", ["+vin=3.3"]),
    ("watchdog", []),
    ("watchdog_paired_edges", []),
    ("comp2_stuck_low", []),
    ("comp2_stuck_high", ["+vin=3.3"]),
    ("comp1_dropout", []),
    ("watchdog_ratio", ["+ratio=1"]),
    ("watchdog_ratio", ["+ratio=2"]),
    ("watchdog_ratio", ["+ratio=3"]),
    ("watchdog_ratio", ["+ratio=1.5"]),
    ("watchdog_ratio", ["+ratio=2.37"]),
    ("over_mode_changes", []),
]
RESET_KEYS = ("reset_samples", "reset_pfm_samples", "reset_mode_changes", "reset_unknown_outputs")


class LogicError(RuntimeError):
    pass


def counts(text, pattern):
    """The one integer that a line matching pattern gives; none or several is an error."""
    found = [line for line in text.splitlines() if re.match(pattern + r" = ", line)]
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines match {pattern!r}, one expected")
    value = found[0].split(" = ", 1)[1].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{found[0]!r} holds no count")
    return int(value)


def case_result(text, name):
    """Checks made and failed by one case of the logic bench."""
    checks = counts(text, rf"case {re.escape(name)} checks")
    failures = counts(text, rf"case {re.escape(name)} failures")
    if checks == 0:
        raise LogicError(f"case {name} made no check")
    if failures > checks:
        raise LogicError(f"case {name}: {failures} failures of {checks} checks")
    return checks, failures


def reset_result(text):
    """Unknown output bits of the reset test, refused if the test did not reach PFM and back."""
    values = {key: counts(text, key) for key in RESET_KEYS}
    if values["reset_samples"] == 0 or values["reset_pfm_samples"] == 0:
        raise LogicError("the reset test sampled no output in PFM")
    if values["reset_mode_changes"] < 3:
        raise LogicError(f"the reset test changed mode {values['reset_mode_changes']} times, 3 expected")
    return values["reset_unknown_outputs"]


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(os.environ.get("LOGIC_MODEL", ROOT / "rtl" / "saiflux_model.sv")).resolve()
    for source in (ARBITER, RESET_TEST, LOGIC_BENCH, model):
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    # RESET TEST
    run(["iverilog", "-g2012", "-o", "reset_test", RESET_TEST, ARBITER], folder)
    text = run(["vvp", "-n", "reset_test"], folder)
    (folder / "reset_test.log").write_text(text)
    unknown = reset_result(text)

    # LOGIC BENCH
    run(["iverilog", "-g2012", "-o", "logic_bench", LOGIC_BENCH, model, ARBITER], folder)
    failures = 0
    by_case = {}
    for name, plusargs in CASES:
        label = " ".join([name] + [arg.lstrip("+") for arg in plusargs])
        text = run(["vvp", "-n", "logic_bench", f"+case={name}"] + plusargs, folder)
        (folder / f"{'_'.join(label.split())}.log").write_text(text)
        checks, failed = case_result(text, name)
        for line in text.splitlines():
            if line.startswith("fail "):
                print(line)
        print(f"case {label}: {'pass' if failed == 0 else 'fail'}, {failed} of {checks} checks failed")
        failures += failed
        by_case[name] = by_case.get(name, 0) + failed

    print(f"failures = {failures}")
    for name, failed in by_case.items():
        print(f"failures_{name} = {failed}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
