# EXTBlock over every rppd of a GDS written by Magic, in place: klayout -b -r layout/extblock.py -rd gds=FILE
# Magic leaves EXTBlock (111/0) out, and without it the GDS read back has no resistor at all. It is
# drawn as the PCell does, 0.18 um round the whole resistor poly (rule Rppd.d).
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    raise RuntimeError(f"{gds}: no rppd body (PolyRes 128/0) found")
block = (poly.interacting(body) + body).merged().sized(round(0.18 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"{gds}: EXTBlock over {body.merged().count()} rppd bodies")
