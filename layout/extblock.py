#------------------------------------------------------------------------------
# extblock.py    Add EXTBlock over the rppd bodies of a Magic GDS
#------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), so neither the DRC deck nor LVS
# sees a resistor. Cover each one (body 128/0 and its GatPoly heads) grown 0.18 um
# (Rppd.d), and merge gaps under 0.31 um as the kit's own output rules do.
import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(src)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
res = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
grow = lambda um: round(um / layout.dbu)
block = (poly.interacting(res) + res).merged().sized(grow(0.18)).sized(grow(0.155)).sized(-grow(0.155))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(dst)
