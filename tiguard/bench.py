# ------------------------------------------------------------------
# bench.py : settings and figures of signoff command benches
# ------------------------------------------------------------------

import os
from pathlib import Path


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for each corner")
    return value


def corner_settings():
    # header, corner name and supply of the corner that signoff runs
    header = Path(setting("SIGNOFF_HEADER"))
    corner = setting("SIGNOFF_CORNER")
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not header.is_file():
        raise BenchError(f"the header {header} does not exist")
    return header, corner, vdd


def print_figures(figures):
    # signoff puts the bench name in front, so width_ps is judged as pulse.width_ps.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
