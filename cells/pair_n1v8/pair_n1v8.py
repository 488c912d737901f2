from ustile import shapes, testcell
from ustile.primitives.pair import pair

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "pair_n1v8")

quad = pair(layout, "nfet_01v8", size["wf_um"], size["l_um"], size["pattern"],
            gates={"A": "INP", "B": "INN"}, drains={"A": "DP", "B": "DN"}, tail="TAIL",
            supply="VSS")
testcell.place(top, quad.cell)

testcell.write(layout, top, quad.ports)
