# ============================================================================
# test_spice.py               reader of the generated netlists
# ============================================================================

import pytest

from conftest import CASES, ROOT
from lcosc.spice import SpiceError, number, read


@pytest.mark.parametrize("text, value", [("40u", 40e-6), ("'1u'", 1e-6), ("2meg", 2e6),
                                         ("8", 8.0), ("1.5e-3", 1.5e-3), ("0.13u", 0.13e-6)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "one", "1..2u"])
def test_garbled_numbers(text):
    with pytest.raises(SpiceError):
        number(text)


def test_reads_generated_netlist():
    sub = read((ROOT / "netlist" / "tail_mirror_1x8.spice").read_text())["tail_mirror_1x8"]
    assert sub.ports == ["IREF", "GATE", "OUT", "VSS"]
    assert len(sub.instances) == 20
    first = sub.instances[1]
    assert first.model == "sg13_lv_nmos"
    assert first.params["w"] == pytest.approx(40e-6) and first.params["ng"] == 8


@pytest.mark.parametrize("case, message", [("no_ends.spice", "no .ends"),
                                           ("bad_number.spice", "not a number")])
def test_garbled_netlists(case, message):
    with pytest.raises(SpiceError, match=message):
        read((CASES / case).read_text())


def test_empty_netlist():
    with pytest.raises(SpiceError, match="no .subckt"):
        read("* nothing here\n")
