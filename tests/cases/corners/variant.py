#!/usr/bin/env python3
# Cell variants for planted cases
#
# Deliberate test bugs: each edit plants a fault, or a twin drawn another way, in a renamed copy of a built cell.

import sys

import klayout.db as db

if len(sys.argv) < 4 or (len(sys.argv) - 4) % 3:
    sys.exit("usage: variant.py IN.gds OUT.gds NAME [clear|add LAYER/DATATYPE X1,Y1,X2,Y2] ...")
source, target, name = sys.argv[1:4]
edits = [sys.argv[place:place + 3] for place in range(4, len(sys.argv), 3)]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
top.flatten(-1, True)
print(f"copied {top.name} from {source} as {name}")
top.name = name

for action, layer_name, corners in edits:
    layer, datatype = (int(part) for part in layer_name.split("/"))
    left, bottom, right, upper = (float(part) for part in corners.split(","))
    box = db.DBox(left, bottom, right, upper).to_itype(layout.dbu)
    index = layout.layer(layer, datatype)
    shapes = top.shapes(index)

    # Clear a box, which must hold shapes, so that a stale case cannot pass unnoticed
    if action == "clear":
        region = db.Region(shapes)
        if (region & db.Region(box)).is_empty():
            sys.exit(f"{source} has no shapes on {layer_name} in {corners}")
        shapes.clear()
        shapes.insert(region - db.Region(box))
        print(f"cleared {layer_name} in {corners}")

    # Add a box as a shape of its own
    elif action == "add":
        shapes.insert(box)
        print(f"added {layer_name} box {corners}")

    else:
        sys.exit(f"unknown edit '{action}'")

layout.write(target)
