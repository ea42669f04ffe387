# ============================================================================
# test_capacitance.py         corner capacitance table from sign-off runs
# ============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from lcosc.vco import sizing


def run(tmp_path, case):
    runs = tmp_path / "runs"
    if case is not None:
        (runs / "primitives" / "spec").mkdir(parents=True)
        shutil.copy(CASES / "values" / case, runs / "primitives" / "spec" / "values.csv")
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, "flow/capacitance.py", "--runs", str(runs),
                           "--out", str(out), "signoff/primitives.toml"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done, out


def test_good_run(tmp_path):
    done, out = run(tmp_path, "good.csv")
    assert done.returncode == 0, done.stderr
    table = sizing.read_table(out)
    assert table["tt"]["bank.coff_c200_ff"] == 12.0
    assert "pair.gm_nx8_ms" not in table["tt"]
    assert "# run: signoff run signoff/primitives.toml" in out.read_text()


@pytest.mark.parametrize("case, message", [("schematic.csv", "from the schematic"),
                                           ("no_header.csv", "not a values.csv"),
                                           ("missing.csv", "missing bank.coff_c200_ff at tt"),
                                           (None, "missing; run signoff")])
def test_bad_runs_fail(tmp_path, case, message):
    done, out = run(tmp_path, case)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_runs_that_disagree_fail(tmp_path):
    runs = tmp_path / "runs"
    for name, case in (("primitives", "good.csv"), ("primitives_crossings", "good_other_coff.csv")):
        (runs / name / "spec").mkdir(parents=True)
        shutil.copy(CASES / "values" / case, runs / name / "spec" / "values.csv")
    done = subprocess.run([sys.executable, "flow/capacitance.py", "--runs", str(runs),
                           "--out", str(tmp_path / "table.csv"), "signoff/primitives.toml",
                           "signoff/primitives_crossings.toml"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "bank.coff_c200_ff at tt is 12.0 in one run and 12.5" in done.stderr
