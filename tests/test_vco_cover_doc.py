# ============================================================================
# test_vco_cover_doc.py       doc/vco_cover.rst against the recorded cover run
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import vco_cover_doc  # noqa: E402
from lcosc.vco.cover import CoverError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "vco_cover_run"


def test_committed_page_follows_the_recorded_run():
    assert vco_cover_doc.page(RUN) == (ROOT / "doc" / "vco_cover.rst").read_text()


def test_recorded_run_holds_every_corner():
    for corner in vco_cover_doc.CORNERS:
        assert (RUN / corner / "bands.csv").is_file()
        assert (RUN / corner / "points.csv").is_file()


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_missing_corner_fails(tmp_path):
    folder = copy_run(tmp_path)
    shutil.rmtree(folder / "ff_cold")
    with pytest.raises(CoverError, match="no band table"):
        vco_cover_doc.page(folder)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("code,end,f_ghz,ac_ghz\n1,lo,2.4,2.3\n", "header"),
    ("code,end,f_ghz,ac_ghz,base_v\n1,lo,x,2.3,0.3\n", "not a number"),
    ("code,end,f_ghz,ac_ghz,base_v\n1,mid,2.4,2.3,0.3\n", "neither lo nor hi"),
    ("code,end,f_ghz,ac_ghz,base_v\n", "no point"),
])
def test_garbled_point_table_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(CoverError, match=message):
        vco_cover_doc.read_points(path)


def test_factor_by_hand():
    # 2.46 GHz over an AC resonance of 2.40 GHz: 2.5 % above it
    assert vco_cover_doc.factor_pct({"f_ghz": 2.46, "ac_ghz": 2.40}) == pytest.approx(2.5)


def test_committed_point_table_follows_the_recorded_run():
    assert vco_cover_doc.points_table(RUN) == (ROOT / "doc" / "vco_cover_points.csv").read_text()
