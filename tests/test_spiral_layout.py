# ============================================================================
# test_spiral_layout.py       spiral generator run through KLayout
# ============================================================================

import json

import pytest

from lcosc.spiral.model import SIZES
from conftest import klayout
from test_layout import build_and_summarise

TAPPED = [name for name, spiral in SIZES.items() if spiral.device == "inductor3"]
TWO_PORT = [name for name, spiral in SIZES.items() if spiral.device == "inductor2"]


@pytest.fixture(scope="module")
def spirals(tmp_path_factory):
    out = tmp_path_factory.mktemp("spirals")
    summaries = build_and_summarise(out, list(SIZES))
    for name in SIZES:
        summaries[name]["params"] = json.loads((out / f"{name}.json").read_text())
    summaries["_dir"] = out
    return summaries


def layer(summary, spec):
    return summary["layers"].get(spec, [0, 0, 0.0])


# ----------------------------------------------------------------------------
# Recognition by the kit's deck
# ----------------------------------------------------------------------------

def cells_of(spirals):
    return [name for name in spirals if not name.startswith("_")]


@pytest.mark.parametrize("name", TAPPED)
def test_kit_recognition_layers(spirals, name):
    labels = {(text, layer, datatype) for text, layer, datatype in spirals[name]["labels"]}
    for port in ("LA", "LC", "LB"):
        assert (port, 27, 25) in labels
    assert ("inductor3", 63, 0) in labels
    assert ("LC", 134, 25) in labels and ("LA", 126, 25) in labels and ("LB", 126, 25) in labels
    assert ("B", 8, 25) in labels


@pytest.mark.parametrize("name", TWO_PORT)
def test_two_port_has_no_centre_tap(spirals, name):
    labels = {(text, layer, datatype) for text, layer, datatype in spirals[name]["labels"]}
    assert ("inductor2", 63, 0) in labels and ("inductor3", 63, 0) not in labels
    assert ("LA", 27, 25) in labels and ("LB", 27, 25) in labels
    assert not any(text == "LC" for text, _, _ in labels)


@pytest.mark.parametrize("name", list(SIZES))
def test_one_topmetal2_piece_a_turn(spirals, name):
    # the deck counts turns as TopMetal2 pieces inside IND
    assert layer(spirals[name], "134/0")[0] == SIZES[name].turns


# ----------------------------------------------------------------------------
# Schemes, shield and substrate ring
# ----------------------------------------------------------------------------

def test_parallel_scheme_adds_shunts_and_vias(spirals):
    single, shunted = spirals["spiral_n2"], spirals["spiral_p2"]
    # same outline: the shunt covers most of the TopMetal2 area
    assert layer(shunted, "126/0")[2] > layer(single, "126/0")[2] + 0.6 * layer(single, "134/0")[2]
    assert layer(shunted, "133/0")[0] > 10 * layer(single, "133/0")[0]
    assert layer(shunted, "134/0")[:2] == layer(single, "134/0")[:2]


def test_shield_only_where_asked(spirals):
    plain, shielded = spirals["spiral_p3"], spirals["spiral_p3_shield"]
    # strips of 3 um on a 4 um pitch cover about 3/4 of the square under the spiral
    footprint = (SIZES["spiral_p3_shield"].outer_um + 10) ** 2
    assert layer(shielded, "8/0")[2] - layer(plain, "8/0")[2] > 0.6 * footprint


@pytest.mark.parametrize("name", list(SIZES))
def test_metal1_has_no_closed_loop(spirals, name):
    # a closed ring or shield frame around the spiral is a shorted turn
    pieces, holes, _ = layer(spirals[name], "8/0")
    assert pieces == 1 and holes == 0


def test_square_outline_is_smaller_for_the_same_inductance_area(spirals):
    assert spirals["spiral_sq3"]["width_um"] < spirals["spiral_n3"]["width_um"]


def test_more_turns_are_larger(spirals):
    assert spirals["spiral_n4"]["width_um"] > spirals["spiral_n3"]["width_um"] > spirals["spiral_n2"]["width_um"]


def test_parameter_file_beside_each_gds(spirals):
    for name in cells_of(spirals):
        summary = spirals[name]
        assert summary["params"]["name"] == name
        assert summary["params"]["outer_um"] == pytest.approx(SIZES[name].outer_um)


# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

REFUSED = [
    ("Spiral('octagon', 3, 8.0, 2.5, 120.0, 'single')", "too small for the port leads"),
    ("Spiral('octagon', 3, 8.0, 2.5, 130.0, 'parallel')", "too small for the port leads"),
    ("Spiral('octagon', 1, 8.0, 2.5, 130.0, 'single')", "2 turns or more"),
    ("Spiral('octagon', 2, 1.5, 2.5, 130.0, 'single')", "TM2.a"),
    ("Spiral('square', 2, 8.0, 2.5, 130.0, 'single', shield=True, shield_pitch_um=0.4, "
     "shield_slot_um=0.2)", "Metal1 rules"),
]


def draw_script(path, spiral, name, after=""):
    """A KLayout script that draws the spiral, then runs the lines of after."""
    path.write_text(
        "import sys\n"
        "from pathlib import Path\n"
        "import klayout.db as db\n"
        "sys.path.insert(0, str(Path.cwd()))\n"
        "from lcosc.spiral.layout import draw\n"
        "from lcosc.spiral.model import Spiral\n"
        "layout = db.Layout()\n"
        "layout.technology_name = 'sg13g2'\n"
        f"top = draw(layout, {spiral}, '{name}')\n" + after)
    return path


@pytest.mark.parametrize("spiral, message", REFUSED)
def test_geometry_that_does_not_fit_fails(tmp_path, spiral, message):
    script = draw_script(tmp_path / "refused.py", spiral, "refused")
    done = klayout(str(script))
    assert done.returncode != 0
    assert "LayoutError" in done.stdout + done.stderr and message in done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Geometry check on the generator's own cells
# ----------------------------------------------------------------------------

def test_geometry_check_passes_on_every_cell(spirals):
    done = klayout("flow/spiral_geometry.py", "-rd", f"dir={spirals['_dir']}",
                   "-rd", f"cells={' '.join(SIZES)}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("PASS") == len(SIZES)


@pytest.mark.parametrize("key, value", [("width_um", 8.002), ("shield_slot_um", 1.002),
                                        ("turns", 2), ("scheme", "single")])
def test_geometry_check_fails_on_a_planted_mismatch(spirals, tmp_path, key, value):
    # the drawn spiral_p3_shield against parameters with one value changed
    params = dict(spirals["spiral_p3_shield"]["params"])
    params[key] = value
    params["outer_um"] = (params["inner_um"] + 2 * params["turns"] * params["width_um"]
                          + 2 * (params["turns"] - 1) * params["space_um"])
    path = tmp_path / "planted.json"
    path.write_text(json.dumps(params))
    done = klayout("flow/spiral_geometry.py", "-rd", f"gds={spirals['_dir'] / 'spiral_p3_shield.gds'}",
                   "-rd", f"params={path}")
    assert done.returncode != 0
    assert "FAIL" in done.stdout + done.stderr


@pytest.mark.parametrize("name", list(SIZES))
def test_spiral_declares_no_closed_ring(spirals, name):
    # the B ring is opened on purpose, so it is no guard ring
    rings = json.loads((spirals["_dir"] / f"{name}.rings.json").read_text())
    assert rings == {"cell": name, "rings": []}


# ----------------------------------------------------------------------------
# TopMetal2 space at the crossings, at the least space of 2 um
# ----------------------------------------------------------------------------

# Widths whose crossing bar, rounded to the grid, once came 2.4 nm inside TopMetal2's 2 um
# (TM2.b) of the far via pad: 8 um and 12 um at a space of 2 um. 10 um and a space of 2.5 um
# were clean before and after.
CROSSING_SPACE = [
    "Spiral('octagon', 2, 8.0, 2.0, 245.18, 'parallel')",
    "Spiral('octagon', 4, 12.0, 2.0, 245.0, 'parallel')",
    "Spiral('octagon', 2, 10.0, 2.0, 237.55, 'parallel')",
    "Spiral('octagon', 2, 8.0, 2.5, 140.0, 'single')",
]


@pytest.mark.parametrize("spiral", CROSSING_SPACE)
def test_crossing_keeps_topmetal2_space(tmp_path, spiral):
    after = ("region = db.Region(top.begin_shapes_rec(layout.find_layer(134, 0))).merged()\n"
             "close = region.space_check(2000)\n"
             "print('pairs', close.count(), [str(e) for e in close.each()][:2])\n")
    script = draw_script(tmp_path / "space.py", spiral, "space", after)
    done = klayout(str(script))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "pairs 0 " in done.stdout, done.stdout
