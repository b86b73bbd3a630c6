# ============================================================================
# row_view.py    Instances, labels and strap of a drawn row
# ============================================================================
# KLayout macro: klayout -b -r tests/row_view.py -rd gds=ROW.gds -rd top=CELL

import sys
import klayout.db as db

layout = db.Layout()
layout.read(gds)
if not layout.has_cell(top):
    print(f"row_view: {gds} has no cell {top}")
    sys.exit(1)
cell = layout.cell(top)

box = cell.dbbox()
print(f"bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")

# Instances with their origins
for instance in cell.each_inst():
    place = instance.dcplx_trans
    name = instance.property("NAME") or ""
    print(f"instance {instance.cell.name} {place.disp.x:.3f} {place.disp.y:.3f} {int(place.is_mirror())} {place.angle:.0f}")

# Labels of the top cell, with their layer
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        text = shape.dtext
        print(f"label {info.layer}/{info.datatype} {text.string} {text.x:.3f} {text.y:.3f}")

# Metal 4 of the top cell, merged, for the strap
metal4 = layout.find_layer(71, 20)
if metal4 is not None:
    region = db.Region(cell.shapes(metal4)).merged()
    for polygon in region.each():
        b = polygon.bbox().to_dtype(layout.dbu)
        if b.width() > 100:
            print(f"strap {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}")
