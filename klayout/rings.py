#!/usr/bin/env python3
# ------------------------------------------------------------------
# rings.py : guard ring and nBuLay figures per cell
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiguard import decks  # noqa: E402

CATEGORIES = ("pring_open", "pring_gate", "nring_open", "nring_gate", "nbulay", "gate")


def cell_open(counts):
    pring = counts["pring_open"] + counts["pring_gate"] > 0
    nring = counts["nring_open"] + counts["nring_gate"] > 0
    return int(pring) + int(nring) + counts["nbulay"]


DECK = decks.Deck("rings", Path(__file__).with_suffix(".drc"), CATEGORIES, cell_open, "open")

if __name__ == "__main__":
    sys.exit(decks.main(sys.argv, DECK))
