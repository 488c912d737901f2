from ustile import shapes, testcell
from ustile.primitives.mirror import mirror

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "mirror_n1v8")

row = mirror(layout, "nfet_01v8", size["wf_um"], size["l_um"], "BBAABBBBAABB",
             drains={"A": "IN", "B": "OUT"}, supply="VSS", substrate=None, ratio=(1, 2))
testcell.place(top, row.cell)

testcell.write(layout, top, row.ports)
