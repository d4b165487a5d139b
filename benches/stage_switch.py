"""Stage switch bench: the model bench's power deck alone, with its fitted switch resistance."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import model as fit, wave  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "stage_switch"))
    folder.mkdir(parents=True, exist_ok=True)
    header = model.header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), model.VIN)
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    model.power_stages(folder, header, cells)


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, wave.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
