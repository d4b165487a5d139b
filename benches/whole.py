"""Whole-converter bench in two passes: the steady state with the logic held, then the measured run from it."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import wave  # noqa: E402
INCLUDE = re.compile(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


def inline(path, seen=()):
    """The deck's lines with the project's includes read in and $ROOT replaced; no title, no .end."""
    lines = []
    for number, line in enumerate(Path(path).read_text().split("\n")):
        if not seen and number == 0 or line.strip().lower() == ".end":
            continue
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            other = Path(match[1]) if Path(match[1]).is_absolute() else Path(path).parent / match[1]
            if other.resolve() not in seen:
                lines += inline(other, (*seen, Path(path).resolve(), other.resolve()))
            continue
        lines.append(line)
    return lines


def split(lines):
    """Circuit lines and control lines of a deck."""
    text = "\n".join(lines)
    control = re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)
    if not control:
        raise SystemExit("the bench deck has no control section")
    return text[: control.start()] + text[control.end():], control[0]


def local_libraries(deck, folder):
    """Co-simulation libraries linked into the run folder, since ngspice may lower the case of a model's path."""

    def link(match):
        place = folder / Path(match[2]).name
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model\s.*\bsimulation\s*=\s*")(/[^"]+)', link, deck)


def ngspice(deck, folder, name):
    (folder / f"{name}.sp").write_text(local_libraries(deck, folder))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        print("\n".join(bad[:5]) or f"ngspice exit code {done.returncode}", file=sys.stderr)
        raise SystemExit(f"{name} failed: see {folder / (name + '.log')}")


def print_cost(folder):
    """Time points, stage toggles and CPU time of the measured run, the simulation budget's figures."""
    table = wave.read(folder / "wave.txt", ["v(xdut.clk)", "v(vin)"])
    clock, supply = table["v(xdut.clk)"], table["v(vin)"]
    high = clock > supply / 2
    toggles = int((high[1:] != high[:-1]).sum())
    seconds = re.findall(r"Total (?:analysis|elapsed) time \(seconds\) = (\S+)", (folder / "run.log").read_text())
    if not seconds:
        raise SystemExit(f"no analysis time in {folder / 'run.log'}")
    print(f"sim_points = {len(clock)}")
    print(f"sim_toggles = {toggles}")
    print(f"points_per_toggle = {len(clock) / max(toggles, 1):.0f}")
    print(f"cpu_min = {float(seconds[0]) / 60:.2f}")


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "whole" / bench))
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = Path(os.environ.get("WHOLE_DECK", ROOT / "benches" / f"{bench}.sp"))
    circuit, control = split(inline(deck))
    start = [f"* {bench}", header, cells]
    if bench == "startup":
        initial = []
    else:
        monitor = "xdut.xsense.xlcm." if re.search(r"(?im)^\.subckt\s+lcm\b", cells) else "xdut.xsense.xlcm_"
        dc = inline(ROOT / "benches/common/arbiter_dc.spice", (ROOT,)) + [
            line.replace("{lcm}", monitor) for line in inline(ROOT / "benches/common/monitor_dc.spice", (ROOT,))]
        steady = "\n".join(start + dc + [circuit,
                           ".control", "tran 1p 2p", "wrnodev steady.ic", ".endc", ".end"])
        ngspice(steady, folder, "steady")
        initial = [".include steady.ic"]
    ngspice("\n".join(start + [circuit] + initial + [control, ".end"]), folder, "run")
    print_cost(folder)
    figures = subprocess.run([sys.executable, "-m", "measure.pfm", bench, str(folder), *sys.argv[2:]], cwd=ROOT,
                             capture_output=True, text=True)
    sys.stdout.write(figures.stdout)
    sys.stderr.write(figures.stderr)
    sys.exit(figures.returncode)


if __name__ == "__main__":
    main(sys.argv[1])
