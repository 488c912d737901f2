PNP array
=========

The array holds nine pnp_05v5 devices (``sky130_fd_pr__pnp_05v5_W3p40L3p40``) in a 3 x 3 grid in one n-well, which is their common base. The unit device sits in the centre and the eight around it are wired as one device, so both groups share one centroid. This is the 1:8 pair of the bandgap core.

Each emitter is a 3.4 x 3.4 um square of p+ diffusion (65/20 in psdm), contacted by licon, li, mcon and a met1 pad. Magic takes the model from the emitter area (11.55 to 11.57 um2 for this model), so the emitter is drawn at exactly that size. Every emitter carries its own island of the pnp marker (82/44), grown 0.27 um around it, and the islands stay 0.41 um apart. Magic reads the base of a pnp as n-well under the marker, so each island gives one device, while the n-well between the islands joins the nine bases into one net. A single marker over the whole well would make one base region for all nine emitters, and that was not tried.

N-tap strips (65/44 in nsdm) run between the rows, above the top row and below the bottom one, each 0.27 um from the emitters (difftap.3), and they join a spine on the left. The strips are strapped in li, and only the spine carries met1, so met1 is free between the emitters. The n-well encloses the taps by 0.18 um (difftap.10). The substrate is the collector of every device, and it is tied by a closed p-tap ring 0.13 um outside the n-well (difftap.11), drawn by ``ustile.devices.tap.ring``, the same ring as the p-tap ring primitive's. The emitter pads of the eight are joined by 0.5 um met1 bridges that form a tree, so no met1 loop closes around the unit, and every pad keeps 0.28 um from metal of another net (m1.3ab). The unit's pad is left inside the group and is reached from above, in met2 or higher.

The device is drawn by ``ustile.devices.pnp``. ``grid`` places emitters in rows and columns in one well, with the taps and the ring, and ``pnp`` draws one device on its own. The primitive is ``ustile.primitives.pnp_array.pnp_array``, and its cell name encodes the emitter and the pattern (``pnp_array_e3400_BBB_BAB_BBB``).

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Rule
   * - ``pattern``
     - rows of A (the unit) and B (the others), top row first, separated by ``/``; default ``BBB/BAB/BBB``
     - see the pattern rules below
   * - ``emitter_um``
     - emitter side
     - 3.4 um only. The kit also models a 0.68 um emitter, which is refused because no test cell proves it
   * - ``unit``, ``others``, ``base``, ``collector``
     - the nets of the unit's emitter, the group's emitters, the n-well and the substrate; default E1, E8, B and VSS
     - all four must differ
   * - ``ratio``
     - the count of B units for the one A; default 8
     - must equal the pattern's count of B
   * - ``kit_name``
     - the kit
     - only ``sky130``

A parameter that breaks a rule raises ``ValueError`` naming the rule and the value, before anything is drawn.

Pattern rules
-------------

The pattern must hold exactly one A and only the letters A and B, in rows of equal length. The grid must have an odd number of rows and of columns, at least three of each, and A must sit in the centre place. In a full grid with one A, the centroid of B equals A's place only in the centre, so ``BAB/BBB/BBB`` is refused with the offset of B's centroid in rows and columns. Larger grids such as ``BBBBB/BBABB/BBBBB`` (``ratio=14``) are drawn, but only the 3 x 3 array is signed off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drawn as
   * - unit emitter (``E1``)
     - met1 pad of the centre emitter
   * - group emitters (``E8``)
     - met1 pad of each of the eight, joined by the bridges
   * - base (``B``)
     - met1 of the n-tap spine
   * - collector (``VSS``)
     - met1 of each side of the p-tap ring

The test cell script labels the ports on met1 in the top cell.

Test cell and testbench
-----------------------

.. figure:: pnp_array_layout.png
   :width: 100%

   The test cell, drawn by ``doc/plot_layout.py`` from ``build/gds/pnp_array.gds``.

``cells/pnp_array`` draws the default pattern. Its schematic holds nine separate kit devices, one with its emitter on E1 and eight on E8, without ``m``. The cell is 15.15 x 15.15 um (229.5 um2).

The testbench forces the core's branch current, 0.75 uA, into E1 and the same current into E8, so each of the eight runs at an eighth of the unit's current density. Base and collector are at ground. The same deck holds one kit device at 0.75 uA and eight kit devices in parallel at 0.75 uA, which are in no layout. The bench prints

- ``dvbe_error_pct``, 100 (dVbe of the array / dVbe of the kit devices - 1), and
- ``dvbe_ideal_error_pct``, 100 (dVbe of the array / (kT/q ln 8) - 1).

kT/q is taken from a behavioural source that reads the simulator's temperature (``temper``), so it follows the temperature that signoff sets for each run. The binding row holds the first figure within +/-0.5 % at tt, ss and ff and at -40, 27 and 125 C. The second is a stretch row of +/-1 %.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` in the ``make test`` run of commit 45aab02 on eight cores, after Magic extraction with c parasitics. DRC (the KLayout deck and Magic's full rules), LVS and the geometric check pass. The geometric check also reads the unit's place (``unit/E1``): the nine emitters must lie on an exact 3 x 3 grid with the unit in the middle, so a unit moved by one 5 nm grid step fails, although its centroid item still passes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Temperature
     - ``dvbe_error_pct``
     - ``dvbe_ideal_error_pct``
     - Stretch row
   * - tt
     - -40, 27, 125 C
     - below 2e-8 %
     - 1.157, 1.196, 1.301 %
     - missed
   * - ss
     - -40, 27, 125 C
     - below 2e-8 %
     - 1.232, 1.234, 1.332 %
     - missed
   * - ff
     - -40, 27, 125 C
     - below 2e-8 %
     - 1.076, 1.147, 1.269 %
     - missed

The binding row is met. With c parasitics the extracted array is nine kit devices with capacitors, and no resistance, so at DC it equals the bench's own kit devices and reads zero. The row still fails for a device that is lost, extracted as another model, or wired to the wrong emitter net. The stretch row is missed by the kit's model alone, and the array adds nothing to that.

At tt and 27 C the kit devices give a Delta Vbe of 54.43 mV, against kT/q ln 8 = 53.78 mV at 300.15 K computed by hand, which is 1.2 % higher.

The kit's card for this model carries mismatch of the saturation current (a sigma of 0.13 times 1.662 %) and of beta (0.45 times 5.537 %, which also moves the base-emitter leakage and the Early voltage), both divided by the square root of ``mult``. At tt, 27 C and 0.75 uA, one sigma of each moves the emitter-base voltage of one device by 53 uV and 42 uV, or 68 uV together. The model therefore does carry mismatch. For the 1:8 pair that estimate gives a Delta Vbe sigma of about 72 uV (68 uV from the unit and 24 uV from the eight in parallel), 0.13 % of 54 mV, or 0.40 % at three sigma. The locked rows hold no mismatch sample for the array, and the LDO's sizing carries this term in its accuracy budget.

Planted fault
-------------

``tests/faults/pnp_off_centre.patch`` is a deliberate test bug. After the pattern has been checked, it swaps the middle row of the placement with the row above, so the unit is drawn at the top of the middle column and one of the eight takes the centre. The fault entry of ``signoff/primitives.toml`` builds the patched layout and runs the geometric check, which must print ``FAIL centroid``. On the tree of commit 45aab02 with the patch applied, the check printed

.. code-block:: text

   FAIL centroid/E8 dx +0.0000 um, dy -4.8937 um from E1 (8 emitters against 1), worse axis y, limit 0.010 um
   FAIL unit/E1 E1 sits in column 2, row 3 of the 3 x 3 grid, counted from the lower left, not in the middle

The offset is 9/8 of the 4.35 um pitch, as a hand count of the moved places gives. The patched layout still passes DRC and LVS, so only the geometric check can catch this fault. This was run on the tree of commit dc88516 with the patch applied. After ``make build/gds/pnp_array.gds build/netlist/pnp_array.spice``, ``signoff run`` with ``--only drc,lvs`` (signoff 1.6c) on a configuration that included the locked limits and listed only ``pnp_array``, with c parasitics, passed DRC (the KLayout deck and Magic's full rules, no violation) and LVS (9 devices and 4 ports match). That configuration is not kept in the project.

Tests
-----

``tests/test_pnp.py`` holds the emitter, kit and pattern rules, with the places and counts that each pattern message gives, the drawn emitters, marker islands, well, taps, ports and bridges, the unit's place at the exact centre of the emitters, and the planted fault ``pnp_off_centre``, which must apply to a copy of the tree and move the unit by one pitch. ``tests/test_pnp_bench.py`` runs the testbench on stand-ins whose Delta Vbe is known. A copy of the kit's devices must read 0 %, copies whose Delta Vbe is raised or lowered by 0.6 % and by 0.501 % must read those values outside the limit, and by 0.499 % inside it. Ideal junctions must read 0 % and +/-0.6 % against kT/q ln 8 at -40 and 125 C. An open unit emitter reads far outside both limits, and a missing cell prints no figure.
