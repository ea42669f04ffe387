# ============================================================================
# gds_summary.py              klayout -zz -r: a GDS's top cell as JSON
# ============================================================================
# Run as: klayout -zz -r tests/gds_summary.py -rd gds=FILE -rd out=FILE.json

import json

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
instances = {}
for inst in top.each_inst():
    name = inst.cell.name.split("$")[0]
    instances[name] = instances.get(name, 0) + 1
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append([shape.text_string, info.layer, info.datatype])
layers = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if not region.is_empty():
        holes = sum(polygon.holes() for polygon in region.each())
        layers[f"{info.layer}/{info.datatype}"] = [region.count(), holes, region.area() * 1e-6]
summary = {
    "name": top.name,
    "width_um": top.dbbox().width(),
    "height_um": top.dbbox().height(),
    "instances": instances,
    "labels": sorted(labels),
    "layers": layers,
}
open(out, "w").write(json.dumps(summary))
