from ustile import kit, shapes, testcell
from ustile.devices import mos
from ustile.primitives.guard_ring import ptap_ring

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "ptap_ring")
clearance = kit.nm(size["clearance_um"])

# place
fingers = size["nf"]
strips = ["VSS" if index % 2 == 0 else "D" for index in range(fingers + 1)]
device = mos.row(layout, "ptap_ring_device", "nfet_g5v0d10v5", kit.nm(size["wf_um"]), kit.nm(size["l_um"]),
                 "A" * fingers, strips, gate_net="G", body_net="VSS")
testcell.place(top, device.cell)
extent = device.cell.bbox()
ring = ptap_ring(layout, (extent.width() + 2 * clearance) / 1000, (extent.height() + 2 * clearance) / 1000,
                 size["ring_um"], net="VSS")
testcell.place(top, ring.cell, extent.left - clearance, extent.bottom - clearance)
ring = ring.at(extent.left - clearance, extent.bottom - clearance)

# body tap down to the ring's lower side
body = next(port for port in device.ports if port.name == "VSS")
centre = kit.snap_down(body.centre[0])
half = kit.nm(0.25)
shapes.box(top, "met1", centre - half, ring.metal["bottom"][1], centre + half, body.box[1] + half)

# label
testcell.write(layout, top, ring.ports + device.ports)
