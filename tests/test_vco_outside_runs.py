# ============================================================================
# test_vco_outside_runs.py    committed figures of the VCO's runs outside CI
# ============================================================================
# The runs of flow/step_check.py and flow/settled_check.py take minutes to an
# hour, so CI reads their committed tables: each must hold its figures, agree
# with its own limit, and name the command that made it.

import csv
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


class TableError(ValueError):
    pass


def read_quantities(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table")
    lines = path.read_text().splitlines()
    commands = [line for line in lines if line.startswith("# python flow/")]
    if not commands:
        raise TableError(f"{path}: no command line")
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or rows[0] != ["quantity", "value"]:
        raise TableError(f"{path}: the header must be quantity,value")
    values = {}
    for row in rows[1:]:
        if len(row) != 2 or row[0] in values:
            raise TableError(f"{path}: bad or repeated row {row}")
        values[row[0]] = row[1]
    return values


def number(values, name):
    try:
        return float(values[name])
    except (KeyError, ValueError):
        raise TableError(f"no number {name}") from None


def test_step_check_agrees_within_its_limit():
    values = read_quantities(ROOT / "doc" / "vco_cover_step.csv")
    f5, f2 = number(values, "f_5ps_ghz"), number(values, "f_2ps_ghz")
    change = 100 * (f5 / f2 - 1)
    assert change == pytest.approx(number(values, "change_pct"), abs=1e-3)
    assert number(values, "limit_pct") == 0.1
    assert abs(change) <= 0.1 and values["agree"] == "yes"


@pytest.mark.parametrize("text, message", [
    ("quantity,value\nf_5ps_ghz,2.4\n", "no command line"),
    ("# python flow/step_check.py\nname,value\n", "header"),
    ("# python flow/step_check.py\nquantity,value\na,1\na,2\n", "repeated"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_quantities(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        read_quantities(tmp_path / "nokit.csv")


def test_missing_figure_fails():
    with pytest.raises(TableError, match="no number f_2ps_ghz"):
        number({"f_5ps_ghz": "2.4"}, "f_2ps_ghz")


def test_lc_check_agrees_within_its_limit():
    values = read_quantities(ROOT / "doc" / "vco_lc_check.csv")
    f_lc, f_tran, f_ac = (number(values, n) for n in ("f_lc_ghz", "f_tran_ghz", "f_ac_ghz"))
    assert 100 * (f_tran / f_lc - 1) == pytest.approx(number(values, "tran_over_lc_pct"), abs=0.01)
    assert 100 * (f_ac / f_lc - 1) == pytest.approx(number(values, "ac_over_lc_pct"), abs=0.01)
    # the differential capacitance is half of one side's, and gives the LC frequency
    assert number(values, "c_diff_ff") == pytest.approx(number(values, "c_side_ff") / 2, abs=0.01)
    from lcosc.vco.lc import frequency_ghz
    assert frequency_ghz(number(values, "l_nh") * 1e-9, number(values, "c_diff_ff") * 1e-15) \
        == pytest.approx(f_lc, rel=1e-4)
    assert number(values, "limit_pct") == 5 and values["agree"] == "yes"


def test_settled_bases_agree_with_the_long_run():
    values = read_quantities(ROOT / "doc" / "vco_settled_bases.csv")
    difference = 1000 * (number(values, "f_settled_ic_ghz") - number(values, "f_long_ghz"))
    assert difference == pytest.approx(number(values, "difference_mhz"), abs=1e-3)
    assert number(values, "long_ns") >= 2000 and number(values, "limit_mhz") == 5
    assert values["corner"] == "ff_hot" and number(values, "code") == 0
    assert abs(difference) <= 5 and values["agree"] == "yes"
    # the long run's frequency has stopped moving: its last two windows of 100 ns agree to 0.1 MHz
    windows = sorted((float(k.split("_")[2][:-2]), number(values, k)) for k in values
                     if k.startswith("f_window_"))
    assert len(windows) >= 10 and abs(windows[-1][1] - windows[-2][1]) < 1e-4
