from ustile import kit, shapes, testcell
from ustile.devices import tap
from ustile.primitives.mim_array import mim_array

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "mim_array")

# place
array = mim_array(layout, size["unit_um"], size["unit_um"], size["pattern"],
                  plates={"A": "A", "B": "B"}, bottom="C", supply="VSS",
                  gap_um=size["gap_um"], dummies=size["dummies"])
testcell.place(top, array.cell)
pad = next(port for port in array.ports if port.name == "VSS")
clearance = kit.nm(1)
strip_width = kit.nm(4)
substrate = tap.strip(top, pad.centre[0] - strip_width // 2, pad.box[1] - clearance,
                      pad.centre[0] + strip_width // 2, "p")

# substrate tap up to the supply pad
shapes.box(top, "met1", pad.box[0], substrate["metal"][1], pad.box[2], pad.box[1] + kit.RULES["m1.1"])

# label
testcell.write(layout, top, array.ports)
