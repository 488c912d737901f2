from ustile import kit, shapes, testcell
from ustile.devices import mos, tap
from ustile.primitives.guard_ring import nwell_ring

size = testcell.sizes(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "nwell_ring")
clearance = kit.nm(size["clearance_um"])

# place
fingers = size["nf"]
strips = ["VPRE" if index % 2 == 0 else "VIN" for index in range(fingers + 1)]
follower = mos.row(layout, "nwell_ring_follower", "nfet_g5v0d10v5", kit.nm(size["wf_um"]), kit.nm(size["l_um"]),
                   "A" * fingers, strips, gate_net="G", body_net="VPRE")
testcell.place(top, follower.cell)
extent = follower.cell.bbox()
ring = nwell_ring(layout, (extent.width() + 2 * clearance) / 1000, (extent.height() + 2 * clearance) / 1000,
                  size["ring_um"], net="VIN")
testcell.place(top, ring.cell, extent.left - clearance, extent.bottom - clearance)
ring = ring.at(extent.left - clearance, extent.bottom - clearance)
left, bottom, right, _ = ring.outline
substrate = tap.strip(top, left, bottom - kit.nm(size["substrate_gap_um"]), right, "p")

# drain track out over the ring's left side, clear of every gate
track = follower.cell.bbox(shapes.layer(layout, "met2"))
via = kit.RULES["via.1a"]
side = ring.metal["left"]
via_left = kit.snap_down((side[0] + side[2] - via) // 2)
via_bottom = kit.snap_down((track.bottom + track.top - via) // 2)
shapes.box(top, "via1", via_left, via_bottom, via_left + via, via_bottom + via)
shapes.box(top, "met2", via_left - kit.RULES["m2.5"], track.bottom, track.left, track.top)

# label
testcell.write(layout, top, ring.ports + follower.ports + [shapes.Port("VSS", "met1", substrate["metal"])])
