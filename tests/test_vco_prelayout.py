# ============================================================================
# test_vco_prelayout.py       the VCO's pre-layout view, and decks free of estimates
# ============================================================================

import re
from pathlib import Path

import pytest

from lcosc.vco.prelayout import (ESTIMATE_PREFIX, WIRING_FF, ViewError, estimates_in,
                                 subcircuits, view)

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """\
* a two-level schematic
.SUBCKT cell_a
+ P N VSS
xm1
+ P N VSS
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1'
.ENDS

.SUBCKT vco
+ OUTP OUTN VSS
xa
+ OUTP OUTN VSS
+ cell_a
.ENDS
"""

EXTRACTED = """\
* cell_a, extracted by Magic
.subckt cell_a P N VSS
X0 P N VSS VSS sg13_lv_nmos w=1u l=1u
C0 P VSS 1.5f
.ends
"""


def test_view_replaces_the_cell_and_adds_the_estimate():
    text = view(SCHEMATIC, {"cell_a": EXTRACTED}, ["cell_a"], {"OUTP": 100.0, "OUTN": 100.0})
    blocks = subcircuits(text, "view")
    assert list(blocks) == ["cell_a", "vco"]
    assert any("C0 P VSS 1.5f" in line for line in blocks["cell_a"][1])
    assert not any("xm1" in line for line in blocks["cell_a"][1])
    estimate = [line for line in blocks["vco"][1] if line.startswith(ESTIMATE_PREFIX)]
    assert estimate == [f"{ESTIMATE_PREFIX}outn OUTN VSS 100f", f"{ESTIMATE_PREFIX}outp OUTP VSS 100f"]
    assert blocks["vco"][1][-1].strip().upper() == ".ENDS"


def test_view_of_unequal_estimates_keeps_each_on_its_net():
    for wiring in ({"OUTP": 80.0, "OUTN": 120.0}, {"OUTN": 120.0, "OUTP": 80.0}):
        text = view(SCHEMATIC, {"cell_a": EXTRACTED}, ["cell_a"], wiring)
        assert f"{ESTIMATE_PREFIX}outp OUTP VSS 80f" in text
        assert f"{ESTIMATE_PREFIX}outn OUTN VSS 120f" in text


@pytest.mark.parametrize("extracted, message", [
    ("", "defines nothing"),
    (EXTRACTED.replace("cell_a P N VSS", "cell_a N P VSS"), "differ from the schematic"),
    (EXTRACTED.replace(".ends\n", ""), "has no .ends"),
    (EXTRACTED + ".subckt other A\n.ends\n", "not cell_a alone"),
    ("* cell_a\n.subckt cell_a P N VSS\n.ends\n", "holds no element"),
    ("+ P N\n" + EXTRACTED, "continuation line"),
    ("R1 a b 1k\n" + EXTRACTED, "outside a subcircuit"),
])
def test_garbled_extracted_netlist_fails(extracted, message):
    with pytest.raises(ViewError, match=message):
        view(SCHEMATIC, {"cell_a": extracted}, ["cell_a"])


def test_missing_extracted_netlist_fails():
    with pytest.raises(ViewError, match="no extracted netlist of cell_a"):
        view(SCHEMATIC, {}, ["cell_a"])


def test_cell_the_schematic_lacks_fails():
    with pytest.raises(ViewError, match="defines no cell_b"):
        view(SCHEMATIC, {"cell_b": EXTRACTED}, ["cell_b"])


@pytest.mark.parametrize("wiring, message", [
    ({"TAIL": 10.0}, "not a net of vco"),
    ({"OUTP": 0.0}, "not a positive capacitance"),
    ({"OUTP": float("nan")}, "not a positive capacitance"),
])
def test_bad_estimate_fails(wiring, message):
    with pytest.raises(ViewError, match=message):
        view(SCHEMATIC, {"cell_a": EXTRACTED}, ["cell_a"], wiring)


def test_estimate_is_the_sizing_codes():
    from lcosc.vco.sizing import Tank
    # the sizing code's wiring is differential: half of one side's capacitance
    assert WIRING_FF["OUTP"] == WIRING_FF["OUTN"] == 2 * Tank(2.0, 1, "c200", 1).wiring_ff


# ----------------------------------------------------------------------------
# No bench deck holds the estimate (design review F7)
# ----------------------------------------------------------------------------

DECKS = sorted((ROOT / "benches").glob("*.sp"))


def test_decks_are_found():
    assert any(deck.name.startswith("vco_") for deck in DECKS)


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_no_deck_holds_an_estimate(deck):
    assert estimates_in(deck.read_text()) == []


@pytest.mark.parametrize("deck", [d for d in DECKS if d.name.startswith("vco_")], ids=lambda p: p.name)
def test_vco_decks_load_the_tank_with_the_locked_load_only(deck):
    # the only capacitors of a VCO deck are the locked cload_f on each output
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and not words[0].startswith(("*",)):
            assert words[-1] == "{cload_f}", f"{deck.name}: {line}"


def test_estimate_in_a_deck_is_found():
    deck = "* deck\nxvco a b vco\ncp outp 0 {cload_f}\n" + f"{ESTIMATE_PREFIX}outp outp 0 100f\n"
    assert estimates_in(deck) == [f"{ESTIMATE_PREFIX}outp outp 0 100f"]
    assert estimates_in(deck.upper()) == [f"{ESTIMATE_PREFIX}outp outp 0 100f".upper()]
