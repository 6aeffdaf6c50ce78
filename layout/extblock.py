import sys

import klayout.db as db

source, target, name = sys.argv[1:4]

layout = db.Layout()
layout.read(source)
cell = layout.top_cell()
cell.name = name
body = layout.layer(128, 0)
block = layout.layer(111, 0)
region = db.Region(cell.begin_shapes_rec(body))
if region.is_empty():
    sys.exit(f"{source} holds no resistor body (128/0)")
cell.shapes(block).insert(region.merged())
layout.write(target)
