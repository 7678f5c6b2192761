# adds EXTBlock (111/0) over each rppd, which Magic does not write: the bar and its heads grown by 0.18 um
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(marker) + marker).sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"extblock: {block.count()} shapes")
