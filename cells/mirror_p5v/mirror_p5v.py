from ustile import shapes, testcell
from ustile.primitives.mirror import mirror

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "mirror_p5v")

row = mirror(layout, "pfet_g5v0d10v5", size["wf_um"], size["l_um"], "BBAABBBBAABB",
             drains={"A": "IN", "B": "OUT"}, supply="VDD", substrate="VSS", ratio=(1, 2))
testcell.place(top, row.cell)

testcell.write(layout, top, row.ports)
