# ============================================================================
# pair.py    Two blocks side by side, for the abutment tests
# ============================================================================
# Run as a KLayout macro: klayout -b -r tests/pair.py -rd left=A.gds
# -rd right=B.gds -rd gap=G -rd flip=none|left|right -rd out=PAIR.gds.
# KLayout places the blocks and adds nothing at the seam, where Magic would
# fill implant gaps between subcells when it writes their parent.

import pya

layout = pya.Layout()
layout.dbu = 0.001
blocks = []
for path in (left, right):
    source = pya.Layout()
    source.read(path)
    if len(source.top_cells()) != 1:
        raise RuntimeError(f"{path} has {len(source.top_cells())} top cells")
    top = source.top_cell()
    cell = layout.cell(top.name)
    if cell is None:
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
    blocks.append(cell)

# A flipped block is mirrored about its vertical axis
if flip not in ("none", "left", "right"):
    raise RuntimeError(f"flip must be none, left or right, not {flip}")
pair = layout.create_cell("pair")
shift = int(round(float(gap) / layout.dbu))
x = 0
for side, cell in zip(("left", "right"), blocks):
    box = cell.bbox()
    if flip == side:
        place = pya.Trans(pya.Trans.M90, x + box.right, 0)
    else:
        place = pya.Trans(x - box.left, 0)
    pair.insert(pya.CellInstArray(cell.cell_index(), place))
    x += box.width() - shift
layout.write(out)
print(f"pair: {blocks[0].name} {blocks[1].name} {float(gap):.3f} {flip}")
