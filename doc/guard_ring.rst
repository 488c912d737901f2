Guard rings
===========

Two closed guard rings are drawn. The p-tap ring is a p+ tap (65/44) in psdm, strapped by licon, li, mcon and met1 all round, and ties the substrate around the devices it encloses. The n-well ring is an n-well with an n+ tap in nsdm, strapped in the same way, laid over the edge of a deep n-well (64/18). The deep n-well and the ring together isolate the p-well inside from the substrate, so an nfet_g5v0d10v5 in that well can have its body on its own source.

Every ring layer (n-well, tap, implant, li and met1) is drawn as one polygon with one hole, so a corner never needs a patch and the ring cannot open at a corner. The contacts are placed in one row along each side. Each row stops at least 0.05 um short of the corner squares (0.07 um for mcon), so the rows of two sides never meet at a corner, no corner holds a contact, and the two cuts nearest a corner are apart by their spacing along each axis, not only diagonally. The n-well ring and its opening lie under one hvi box, because a ring on a 5 V supply is a high-voltage n-well and must sit inside the marker (nwell.9). Its tap is therefore a medium-voltage tap, enclosed by 0.33 um of n-well (difftap.19).

The primitives are ``ustile.primitives.guard_ring.ptap_ring`` and ``nwell_ring``, and ``guard_ring`` selects either by its kind name (``ptap`` or ``nwell``). The opening's lower left corner is at the origin of the ring's cell, and the cell name encodes the opening and the ring width. The frames, the contact rows and the closed p-tap ring itself are drawn by ``ustile.devices.tap`` beside the tap strip, so the pnp device takes its collector ring from there and no device depends on a primitive.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Rule
   * - ``width_um``, ``height_um``
     - the opening, which is the hole of the tap (p-tap ring) or of the n-well (n-well ring)
     - p-tap ring at least 0.31 um on a side, so each side holds one mcon (ct.2). n-well ring at least 1.27 um (nwell.2a)
   * - ``ring_um``
     - width of the tap (p-tap ring) or of the n-well (n-well ring)
     - p-tap ring at least 0.41 um, one contact with 0.12 um of tap across it (licon.7), default 0.41 um. n-well ring at least 1.43 um, default 1.43 um
   * - ``net``
     - the ring's net, given to its four met1 ports
     - default VSS (p-tap) and VIN (n-well)
   * - ``kit_name``
     - the kit
     - only ``sky130``

Every length must lie on the 5 nm grid (x.1b). A parameter that breaks a rule raises ``ValueError`` naming the rule and the value, before anything is drawn.

The n-well ring's width covers the deep n-well's edge. The deep n-well is the opening grown by 1.03 um, which is the least enclosure of the n-well hole (nwell.6). The n-well must reach at least 0.4 um beyond the deep n-well (nwell.5a), so the ring is at least 1.43 um wide and the deep n-well at least 3.33 um wide, above its 3 um minimum (dnwell.1). Other n-wells must stay 4.5 um from the deep n-well (nwell.7). The ring returns that box as ``keep_out`` for the caller's placement, and it is not checked by the primitive.

Contents of the opening
-----------------------

The primitive draws nothing inside the opening, and the caller keeps the kit's spacings to the ring. The rules that bind are listed below. Both test cells keep 0.5 um between the opening and the enclosed row's outline (its thick-oxide box), which clears all of them.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Ring
     - Inside the opening
     - Least distance from the opening's edge
   * - p-tap
     - any diffusion
     - 0.27 um (difftap.3), and the ring's psdm reaches 0.125 um into the opening
   * - n-well
     - n diffusion
     - 0.34 um (difftap.9)
   * - n-well
     - p tap
     - 0.43 um, so that it clears the ring's medium-voltage n tap by 0.76 um (difftap.20)

An n-type device in the isolated p-well needs a p-tap within 15 um of its diffusion (the latch-up rule that Magic names LU.2.1). The body tap of the row serves for that.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drawn as
   * - ring net
     - met1 of each of the four sides, inset 0.04 um from the tap's edges

``Ring.at(x, y)`` gives the ports, the met1 sides, the opening, the outline and ``keep_out`` of an instance placed at x, y. The test cell scripts label the ports on met1 in the top cell.

Test cells
----------

Each ring encloses a device that is also in its schematic, because signoff's LVS refuses a schematic that holds no device, and taps count as wires.

.. list-table::
   :header-rows: 1
   :widths: 14 36 16 34

   * - Cell
     - Enclosed device
     - Ring
     - Nets
   * - ptap_ring
     - nfet_g5v0d10v5, 4 fingers of 2 um at L = 1 um (W = 8 um), no dummies
     - p-tap, 0.41 um, opening 6.78 x 5.34 um
     - D, G, VSS (source, body and ring)
   * - nwell_ring
     - the pre-regulator follower M2, nfet_g5v0d10v5 in the isolated p-well, 10 fingers of 10 um at L = 0.5 um (W = 100 um), no dummies
     - n-well, 1.5 um, opening 9.46 x 13.34 um
     - VIN (drain and ring), G, VPRE (source and body), VSS (substrate)

In ptap_ring the row's body tap is joined to the ring's lower side by a met1 strap, so the ring's net reaches into the ring from one side only. In nwell_ring the row's met2 drain track, which lies below the row, is extended over the ring's left side and joins the ring there through via1, so no shape of VIN covers a gate. The body of M2 is the isolated p-well, tied to VPRE through the row's own p-tap, and a p-tap strip below the ring ties the substrate to VSS. The VSS port of nwell_ring carries no device in the schematic or in the extracted netlist, and netgen matches it as a port on its own. The sizes come from ``cells/NAME/sizes.toml``.

Both test cells have a geometry expectation, ``cells/NAME/NAME.geometry.toml``, which names the row with no dummies and the ring. The ring item of ptap_ring lists tap, li and met1 on VSS, and that of nwell_ring lists nwell, tap, li and met1 on VIN.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` and ``python -m ustile.geometry`` in the CI run of commit 0a3efcc on a fresh clone, with rc parasitics.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Cell
     - DRC
     - LVS
     - PEX
     - Wiring
     - Area
     - Geometry
   * - ptap_ring
     - pass
     - pass
     - pass
     - 3.78 fF
     - 50.3 um2
     - GEOMETRY PASS
   * - nwell_ring
     - pass
     - pass
     - pass
     - 67.9 fF
     - 227.2 um2
     - GEOMETRY PASS

DRC covers the kit's KLayout deck and Magic's full rules. The isolation was also probed on copies of the nwell_ring layout. Without the deep n-well, LVS fails because VPRE and VSS are shorted through the substrate. A deep n-well grown by 0.2 um fails Magic's nwell.5a, one shrunk by 0.1 um fails KLayout's nwell.6 and Magic's nwell.5a, and an hvi box shrunk by 5 nm fails KLayout's nwell.9.

Isolated follower
-----------------

M2 is drawn at W = 100 um and L = 0.5 um, the follower that the *ustile architecture* (section Wide-input LDO, Headroom) asks for at the dropout reading point (1.83 V at 2.75 V input and 40 uA at ss and -40 C). The follower in nwell_ring was simulated after extraction (rc) with its gate at VIN and a current drawn out of its source, with the deck ``doc/runs/nwell_follower.spice`` through ``signoff sim doc/runs/nwell_follower.toml follower --corner NAME``, whose configuration adds corners at ss and -40 C (``ss_cold``) and at ff and 125 C (``ff_hot``), on commit 0a3efcc.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - VPRE, extracted
     - tt, 27 C
     - ss, -40 C
     - ff, 125 C
   * - 20 uA at VIN = 2.8 V
     - 2.056 V
     - 1.912 V
     - 2.241 V
   * - 40 uA at VIN = 2.8 V
     - 2.018 V
     - 1.881 V
     - 2.193 V
   * - 40 uA at VIN = 2.75 V
     - 1.968 V
     - 1.831 V
     - 2.143 V

At the dropout reading point the follower leaves 1.831 V, which is 0.13 V above the reference's 1.70 V floor. The schematic netlist gives VPRE within 2 mV of the extracted figure at 40 uA and 2.8 V (2.019, 1.883 and 2.193 V). As a hand check, halving the current lowers the gate-source voltage by about ln 2 over gm/Id near weak inversion, where the device sits (its gate-source voltage of 0.78 V at tt is below its threshold of 0.84 V). From the schematic operating point at 40 uA (``doc/runs/nwell_follower_hand.spice``, the bench ``follower_hand`` of the same configuration with ``--schematic``) gm/Id is 17.6, 22.2 and 13.6 per volt at the three corners, which predicts a step of 39.3, 31.3 and 50.9 mV, against 37.4, 29.9 and 47.9 mV simulated.

The headroom table of the architecture is measured at W/L = 50. On the kit's model alone (``doc/runs/nwell_follower_width.spice``, ss, -40 C, 2.75 V, 40 uA) the length sets most of the headroom:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - L
     - W = 100 um
     - W = 200 um
     - W = 400 um
   * - 2 um
     - 1.762 V
     - 1.800 V
     - 1.833 V
   * - 1 um
     - 1.792 V
     - 1.824 V
     - 1.853 V
   * - 0.5 um
     - 1.833 V
     - 1.860 V
     - 1.889 V

Fault
-----

``tests/faults/ring_segment_deleted.patch`` drops the left side from the generator's frame, so no ring is closed. Applied to a copy of the tree and rebuilt with ``make build/gds/ptap_ring.gds``, the geometric check of ptap_ring prints ``FAIL ring/guard`` (tap, li and met1 each hold no polygon with a hole) and ``GEOMETRY FAIL ptap_ring``, while the clean copy passes. The faults check of ``signoff run signoff/primitives.toml``, with ``make build/gds/ptap_ring.gds`` as the fault's build step, catches it in the same way. The patched generator cannot build nwell_ring, whose script looks up the ring's left side, so the fault rebuilds ptap_ring alone.

Tests
-----

``tests/test_guard_ring.py`` checks, for both kinds and two ring widths, that every ring layer is drawn as one polygon with one hole whose hole is the opening, that every two licon or mcon cuts are apart by their spacing along at least one axis, which is stricter than the decks' Euclidean check, that no cut sits in a corner square, that every cut is enclosed all round by the amounts that licon.7, li.5, ct.4 and m1.5 ask for in one direction, and that each side holds contacts. Openings are chosen so that the rows would reach the corners exactly without the corner gap. It also checks the n-well's overlap of the deep n-well, the hvi cover, the keep-out box, the grid, cell names and ports, and that a width or opening just below its rule raises while the rule value passes, that the binding opening rule is named in either order, and that an unknown kind, an off-grid value and the kit ``nokit`` raise. Both test cells are built and must pass the geometric check. The planted fault ``ring_segment_deleted`` must apply to a copy of the tree, where the geometric check of ptap_ring must print ``FAIL ring/guard``. ``tests/test_tap.py`` draws the tap strip and the closed ring at the length and width of one contact (0.41 um, licon.1 plus twice licon.7), checks that 5 nm less raises with both figures in the message, and that an unknown tap kind raises.
