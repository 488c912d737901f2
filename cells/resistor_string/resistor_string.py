from ustile import shapes, testcell
from ustile.primitives.resistor_string import resistor_string

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "resistor_string")

nets = [f"T{index}" for index in range(len(size["pattern"]) + 1)]
string = resistor_string(layout, size["w_um"], size["l_um"], size["pattern"], nets,
                         supply="VSS", dummies=size["dummies"])
testcell.place(top, string.cell)

testcell.write(layout, top, string.ports)
