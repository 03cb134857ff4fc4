#!/usr/bin/env python3
# ------------------------------------------------------------------
# capture.py : runs capture.sp at every corner of a configuration
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiguard import spice  # noqa: E402

DECK    = Path(__file__).with_suffix(".sp")
SIZINGS = ("x1", "hard")
NAMES   = ("g_to_ce_ps", "g_to_settled_ps", "d_to_ce_ps", "d_to_settled_ps", "g_to_qn_ps", "race_ps")


def figures(text):
    # Every figure of both sizings, each a finite number, or the run fails.
    wanted = [f"{sizing}_{name}" for sizing in SIZINGS for name in NAMES]
    values = spice.read_printed(text, [f"capture.{name}" for name in wanted])
    for name, value in zip(wanted, values):
        if not math.isfinite(value):
            raise spice.SpiceError(f"capture.{name} = {value} is not finite")
    return dict(zip(wanted, values))


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "header.sp").write_text("\n".join(spice.model_lines(corner)) + "\n")
    text = spice.run_ngspice(folder, DECK.read_text())
    try:
        return figures(text)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{corner.name}: {error}; see {folder}/run.log") from None


def main(argv):
    config = argv[1] if len(argv) > 1 else "signoff/central.toml"
    work = Path(argv[2] if len(argv) > 2 else "build/capture")
    try:
        corners, _ = spice.read_config(config)
        for corner, _ in corners:
            for name, value in run(corner, work / corner.name).items():
                print(f"{corner.name}: capture.{name} = {value:g}")
    except spice.SpiceError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
