from ustile import shapes, testcell
from ustile.primitives.pair import pair

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "pair_n5v")

quad = pair(layout, "nfet_g5v0d10v5", size["wf_um"], size["l_um"], size["pattern"],
            gates={"A": "INP", "B": "INN"}, drains={"A": "DP", "B": "DN"}, tail="TAIL",
            supply="VSS")
testcell.place(top, quad.cell)

testcell.write(layout, top, quad.ports)
