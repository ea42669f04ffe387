# ============================================================================
# test_spiral_datasheet.py    spiral datasheet from a recorded run
# ============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "flow"))

import spiral_datasheet as sheet  # noqa: E402

RUN = CASES / "spiral_run"


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def rewrite(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_committed_datasheet_follows_the_recorded_run():
    text = sheet.datasheet(sheet.read_values(RUN), sheet.read_areas(RUN))
    assert text == (ROOT / "doc" / "spirals.rst").read_text()


def test_least_q_in_both_orders():
    table = {("q", corner): 10.0 for corner in sheet.CORNERS}
    table["q", "ss_hot"], table["q", "ff_cold"] = 6.0, 7.0
    assert sheet.worst_q(table) == (6.0, "ss_hot")
    table["q", "ss_hot"], table["q", "ff_cold"] = 7.0, 6.0
    assert sheet.worst_q(table) == (6.0, "ff_cold")


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "flow/spiral_datasheet.py", str(tmp_path / "none"),
                           str(tmp_path / "out.rst")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "No such file" in done.stderr
    assert not (tmp_path / "out.rst").exists()


def test_garbled_value_fails(tmp_path):
    run = copy_run(tmp_path)
    rewrite(run, "l_n3,tt,", "l_n3,tt,x")
    with pytest.raises(sheet.DatasheetError, match="not a number"):
        sheet.read_values(run)


def test_missing_row_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("srf_p3,ff_hot,")))
    with pytest.raises(sheet.DatasheetError, match="no srf_p3 at ff_hot"):
        sheet.datasheet(sheet.read_values(run), sheet.read_areas(run))


def test_missing_header_fails(tmp_path):
    run = copy_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(sheet.DatasheetError, match="columns"):
        sheet.read_values(run)


def test_missing_area_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").write_text('{"figures": {}}')
    with pytest.raises(sheet.DatasheetError, match="no area of spiral_n2"):
        sheet.datasheet(sheet.read_values(run), sheet.read_areas(run))
    (run / "report.json").write_text("{")
    with pytest.raises(sheet.DatasheetError, match="no figures"):
        sheet.read_areas(run)
