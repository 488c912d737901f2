from ustile import shapes, testcell
from ustile.primitives.pnp_array import pnp_array

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "pnp_array")

array = pnp_array(layout, size["pattern"], size["emitter_um"], unit="E1", others="E8", base="B", collector="VSS")
testcell.place(top, array.cell)

testcell.write(layout, top, array.ports)
