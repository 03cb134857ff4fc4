#!/usr/bin/env python3
# ------------------------------------------------------------------
# gates.py : bent gate figures per cell
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiguard import decks  # noqa: E402
from tiguard.rules import RuleError, load, value  # noqa: E402


def cell_bent(counts):
    return counts["bent"]


def rule_values():
    try:
        return {"gat_c": value(load(), "Gat.c")}
    except RuleError as error:
        raise decks.DeckError(f"rule Gat.c: {error}") from error


DECK = decks.Deck("gates", Path(__file__).with_suffix(".drc"), ("bent", "gate"), cell_bent, "bent", rule_values)

if __name__ == "__main__":
    sys.exit(decks.main(sys.argv, DECK))
