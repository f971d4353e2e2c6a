# The macro decks as committed: each typed deck is what its script writes now, and no deck
# sets vdd or vret itself. signoff writes the corner's (or the row's) supply as a .param both
# before and after the deck, and ngspice keeps the last definition, so a deck's own value is
# never the one simulated under signoff and would only mislead a reader of the deck.

import re
import subprocess
import sys

import pytest

from conftest import ROOT

TYPED = ["pattern", "access", "wake", "power"]
DECKS = sorted((ROOT / "benches").glob("*.sp"))
SUPPLY_PARAM = re.compile(r"^\s*\.param\b.*\b(vdd|vret)\s*=", re.IGNORECASE)


@pytest.mark.parametrize("name", TYPED)
def test_typed_deck_matches_its_script(name, tmp_path):
    print(f"runs scripts/type_benches.py {name} into {tmp_path} and compares with benches/{name}.sp")
    subprocess.run([sys.executable, str(ROOT / "scripts" / "type_benches.py"), name, "--out", str(tmp_path)],
                   check=True, capture_output=True)
    assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text()


def test_decks_found():
    print(f"found {len(DECKS)} decks in benches/")
    assert {f"{name}.sp" for name in TYPED + ["read_mc"]} <= {deck.name for deck in DECKS}


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_leaves_supply_to_corner(deck):
    print(f"reads every line of {deck.name} for a .param of vdd or vret")
    hits = [line for line in deck.read_text().splitlines() if SUPPLY_PARAM.match(line)]
    assert hits == []


def test_supply_pattern_catches_the_old_line():
    print("the line that the decks once held is caught, a comment naming vdd is not")
    assert SUPPLY_PARAM.match(".param vdd=1.2 vret=0.8")
    assert SUPPLY_PARAM.match(".PARAM  vret = 0.8")
    assert not SUPPLY_PARAM.match("* vdd and vret come from the corner that runs this deck")
    assert not SUPPLY_PARAM.match(".param vddx_load=1")
