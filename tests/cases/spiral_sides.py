# ============================================================================
# spiral_sides.py             klayout -zz -r: spiral sides drawn for tests
# ============================================================================
# Run as: klayout -zz -r tests/cases/spiral_sides.py -rd spec=CASES.json -rd out=DIR
#     or: klayout -zz -r tests/cases/spiral_sides.py -rd kit=inductor3 -rd out=DIR
#
# CASES.json maps a cell name to {"params": {...}, "centre": [x, y], "edits": [...]}.
# An edit moves one edge by "move" nm, outward for a side, upward for a strip:
#   {"layer": "TopMetal2", "side": "left", "turn": 0, "edge": "outer", "move": 1}
#   {"layer": "Metal1", "strip": -1, "edge": "bottom", "move": 2}
# and an edit without "edge" removes the shape.

import json
from pathlib import Path

import klayout.db as db

LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "Metal1": (8, 0), "IND": (27, 0)}
folder = Path(out)
folder.mkdir(parents=True, exist_ok=True)


def nm(um):
    return int(round(um * 1000))


# ----------------------------------------------------------------------------
# Kit inductor
# ----------------------------------------------------------------------------

if globals().get("kit"):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(f"kit_{kit}")
    device = layout.create_cell(kit, "SG13_dev", {"w": "2u", "s": "2.1u", "d": "25.84u", "nr_r": 2})
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    layout.write(str(folder / f"kit_{kit}.gds"))
    outline = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["IND"]))).bbox()
    centre = outline.center()
    print(f"centre {centre.x * layout.dbu:.3f},{centre.y * layout.dbu:.3f}")

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

cases = json.loads(Path(spec).read_text()) if globals().get("spec") else {}
for name, case in cases.items():
    p = case["params"]
    turns, width, space = p["turns"], nm(p["width_um"]), nm(p["space_um"])
    outer, inner = nm(p["outer_um"]), nm(p["inner_um"])
    reach = outer // 5

    # edges as distances from the centre, strips as y spans
    shapes = {}
    for side in ("left", "right"):
        for k in range(turns):
            edge = outer // 2 - k * (width + space)
            shapes[("TopMetal2", side, k)] = [edge - width, edge]
            if p["scheme"] == "parallel":
                shapes[("TopMetal1", side, k)] = [edge - width, edge]
    if p["shield"]:
        pitch, slot = nm(p["shield_pitch_um"]), nm(p["shield_slot_um"])
        height = pitch - slot
        for j in range(-(outer // 2 // pitch), outer // 2 // pitch + 1):
            shapes[("Metal1", j)] = [j * pitch - height // 2, j * pitch - height // 2 + height]

    for edit in case.get("edits", []):
        key = (edit["layer"], edit["side"], edit["turn"]) if "side" in edit else (edit["layer"], edit["strip"])
        if "edge" not in edit:
            del shapes[key]
        else:
            shapes[key][edit["edge"] in ("outer", "top")] += edit["move"]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shift = db.Trans(nm(case.get("centre", [0, 0])[0]), nm(case.get("centre", [0, 0])[1]))

    def put(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box.transformed(shift))

    for key, (low, high) in shapes.items():
        if key[0] == "Metal1":
            put("Metal1", db.Box(-outer // 2 - 2000, low, -inner // 2, high))
        else:
            sign = -1 if key[1] == "left" else 1
            put(key[0], db.Box(sign * low, -reach, sign * high, reach))

    # crossing, leads in the hole, outline and substrate ring off the lines
    put("TopMetal2", db.Box(-width, outer // 2 - width, width, outer // 2 + 2000))
    put("TopMetal1", db.Box(inner // 4, -inner // 2, inner // 4 + width, inner // 2))
    put("TopMetal1", db.Box(-inner // 4 - width, -inner // 2, -inner // 4, inner // 2))
    span = outer // 2 + 15000
    put("IND", db.Box(-span, -span, span, span))
    ring = db.Region(db.Box(-span - 7000, -span - 7000, span + 7000, span + 7000))
    for polygon in (ring - db.Region(db.Box(-span - 5000, -span - 5000, span + 5000, span + 5000))).each():
        cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(polygon.transformed(shift))
    layout.write(str(folder / f"{name}.gds"))
