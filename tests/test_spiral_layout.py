# ============================================================================
# test_spiral_layout.py       spiral generator run through KLayout
# ============================================================================

import json

import pytest

from test_layout import klayout


@pytest.fixture(scope="module")
def spirals(tmp_path_factory):
    out = tmp_path_factory.mktemp("spirals")
    done = klayout("flow/layout.py", "-rd", f"out={out}", "-rd", "cells=spiral_n2 spiral_n3 spiral_n4")
    assert done.returncode == 0, done.stdout + done.stderr
    summaries = {}
    for name in ("spiral_n2", "spiral_n3", "spiral_n4"):
        path = out / f"{name}.json"
        done = klayout("tests/gds_summary.py", "-rd", f"gds={out / name}.gds", "-rd", f"out={path}")
        assert done.returncode == 0, done.stdout + done.stderr
        summaries[name] = json.loads(path.read_text())
    return summaries


@pytest.mark.parametrize("name", ["spiral_n2", "spiral_n3", "spiral_n4"])
def test_kit_recognition_layers(spirals, name):
    labels = {(text, layer, datatype) for text, layer, datatype in spirals[name]["labels"]}
    for port in ("LA", "LC", "LB"):
        assert (port, 27, 25) in labels
    assert ("inductor3", 63, 0) in labels
    assert ("LC", 134, 25) in labels and ("LA", 126, 25) in labels and ("LB", 126, 25) in labels
    assert ("B", 8, 25) in labels


def test_more_turns_are_larger(spirals):
    assert spirals["spiral_n4"]["width_um"] > spirals["spiral_n3"]["width_um"] > spirals["spiral_n2"]["width_um"]


def test_geometry_that_does_not_fit_fails(tmp_path):
    script = tmp_path / "tight.py"
    script.write_text(
        "import sys\n"
        "from pathlib import Path\n"
        "import klayout.db as db\n"
        "sys.path.insert(0, str(Path.cwd()))\n"
        "from lcosc.spiral.layout import inductor3\n"
        "from lcosc.spiral.model import Spiral\n"
        "layout = db.Layout()\n"
        "layout.technology_name = 'sg13g2'\n"
        "inductor3(layout, Spiral('octagon', 3, 8.0, 2.5, 120.0, 'single'), 'tight')\n")
    done = klayout(str(script))
    assert done.returncode != 0
    assert "LayoutError" in done.stdout + done.stderr
