MIM capacitor array
===================

The array holds unit capacitors of the kit's cap_mim_m3_1 in a grid. Two groups share one centroid, and one closed ring of dummy units surrounds them. Every unit is the same drawn device: a capm rectangle over its own met3 bottom plate, enclosed by 0.14 um (capm.3), with a via3 array 0.14 um inside the capm (capm.4) and a met4 top plate 0.075 um inside the capm edge. The active units stand on one met3 sheet, which is the common bottom plate. Dummy units have both plates on the supply, and every unit, active or dummy, sees its neighbours across the same gap.

The device is ``ustile.devices.mim.unit`` and the primitive is ``ustile.primitives.mim_array.mim_array``. Both draw from the kit's layers and rules, and the array's cell name encodes every parameter.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Rule
   * - ``w_um``, ``l_um``
     - capm width and length of a unit
     - at least 1 um (capm.1) for a unit and 5.15 um in an array, where the straps and links need room (m4.2), on the 5 nm grid
   * - ``pattern``
     - rows of group letters, top row first, as a list or separated by ``/`` (``ABBA/BAAB/BAAB/ABBA``)
     - see the pattern rules below
   * - ``plates``
     - top-plate net of each letter, for example ``{"A": "A", "B": "B"}``
     - must name exactly the pattern's letters
   * - ``bottom``, ``supply``
     - the common bottom plate, and the net of the dummies' plates
     - all four nets must differ
   * - ``gap_um``
     - capm to capm, the same everywhere
     - at least 1.48 um (capm.11 and capm.2b), 2 um by default
   * - ``dummies``
     - rings of dummy units
     - at least 1
   * - ``ratio``
     - optional, the intended ratio of the groups in letter order
     - must equal the unit counts

Pattern rules
-------------

The rows must be equally long, hold capital letters only and name exactly two groups. Each group's mean row and mean column must equal the other's exactly, so ``AB/BA`` and ``ABBA`` are accepted and ``AB/AB`` is refused.

Both groups are joined on met4 alone. One group, the inner one, joins its neighbouring plates with straps across the gaps and, where the two groups meet diagonally, with a link that runs down the gap between the other group's corners. The other group joins its neighbours with straps and reaches a met4 path in the gap around the active units from one unit on the edge of each of its pieces. The path is opened at its longest stretch without a stub, so no met4 shape closes a ring. The first letter is tried as the inner group first. A pattern for which neither choice works raises ``ValueError``. The 4 x 4 checkerboard is such a pattern, because neither group can reach the edge from its inner units. Straps, links and stubs are chosen as a spanning tree, so no net forms a loop either.

Magic requires unrelated met3 to stay 1.34 um from a capm (capm.11), where the KLayout deck checks 0.5 um. The generator keeps Magic's value, and with capm.3 this sets the least gap of 1.48 um, which also meets the 1.2 um between bottom plates of the KLayout deck (capm.2b).

Dummies and supply
------------------

The dummy units are joined in a tree of straps across the gaps between them, met3 for the bottom plates and met4 for the top plates, with a via3 column in each joined gap at least 0.14 um from the capm (capm.5). Because the straps form a tree, one gap of the ring stays unjoined and neither layer closes a ring. A met3 tab below the middle dummy of the lowest row carries the supply through via2 and via1 to a met1 pad.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drawn as
   * - top plate of each group (``A``, ``B``)
     - met4 plate of the group's first unit in the pattern, joined to the rest of the group on met4
   * - bottom plate (``C``)
     - the met3 sheet under the active units
   * - supply (``VSS``)
     - met1 pad at the end of the supply tab

A unit's ports list the top plate first, then the bottom plate, which is the terminal order of the kit's model and of Magic's extraction.

One-group bank
--------------

``ustile.primitives.mim_array.mim_bank`` draws a bank of units that all belong to one capacitor, such as the LDO's soft-start capacitor. It takes a pattern of one letter, for which ``bank_pattern(units, columns)`` writes a full grid (``bank_pattern(8, 2)`` gives ``AA/AA/AA/AA``), the top-plate net and the bottom-plate net. The bank has no dummy ring. Every unit stands on one met3 sheet, the bottom plate, and the top plates are joined by met4 straps across the gaps in a spanning tree, so no met4 shape closes a ring.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Rule
   * - ``w_um``, ``l_um``
     - capm width and length of a unit
     - at least 1 um (capm.1), and 2.15 um when the bank holds more than one unit, so that a 2 um strap fits on the plate
   * - ``pattern``
     - rows of one letter, top row first
     - a second letter, ragged rows or other characters raise ``ValueError``
   * - ``top``, ``bottom``
     - top-plate and bottom-plate nets
     - must differ
   * - ``gap_um``
     - capm to capm
     - at least 1.05 um, 1.05 um by default
   * - ``units``, ``columns`` (``bank_pattern``)
     - unit count and units a row
     - whole numbers of at least one, and the count must fill its rows

Because the bottom plate is one sheet, capm.11 and capm.2b do not apply between units, and capm.2a (0.84 um) would allow a narrower gap. Magic's met4.5a sets the least gap instead. It takes the part of a strap within 0.4 um of a plate wider than 3 um as that plate's halo, and the halo pieces of the two plates on one strap must touch or stand 0.4 um apart. The met4 plates stand 0.15 um further apart than the capm, so the gap is at least 3 x 0.4 - 0.15 = 1.05 um. In the soft-start block a bank with a 1 um gap failed Magic's DRC on both edges of each of its seven straps (met4.5a, from ``signoff run signoff/ldo.toml --only drc,lvs,pex``).

The bank's ports are the met4 plate of the unit in the top left corner (the top plate) and the met3 sheet (the bottom plate). The caller reaches the sheet through a met3 tab and the plate through a via stack clear of the sheet by capm.11.

Test cell
---------

.. figure:: mim_array_layout.png
   :width: 100%

   The test cell, drawn by ``doc/plot_layout.py`` from ``build/gds/mim_array.gds``.

``mim_array`` uses the unit of the LDO's Cc, a 30 um square, in the pattern ``ABBA/BAAB/BAAB/ABBA`` with one ring of 20 dummies and a 2 um gap. Each group holds 8 units. A p-tap below the supply pad ties VSS to the substrate. The ports are labelled in the top cell on met4 (``A``, ``B``, 71/5), met3 (``C``, 70/5) and met1 (``VSS``, 68/5). The cell measures 190 x 195 um with its tab and p-tap.

The schematic holds two cap_mim_m3_1 instances of W = L = 30 um with m = 8 and no dummies, because every dummy has both plates on VSS and signoff drops shorted devices. A schematic with the 20 dummies added between VSS and VSS also passes LVS, so leaving them out is a choice and not a requirement.

The testbench drives the bottom plate C with 1 V at 1 MHz and holds both top plates at ground through zero-volt sources. The current into each top plate then sees only its capacitance to C, because every other capacitance of a top plate ends on a node at ac ground. The bench prints ``ratio_error_pct``, the capacitance of B over that of A, each divided by its unit count, less one, in percent, and the capacitance of each group as ``ca_pf`` and ``cb_pf``. An open top plate of A stops the bench with a division by zero, which voids the run.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` in the ``make test`` run of commit 45aab02 on eight cores, with the layout extracted with c parasitics. DRC (the KLayout deck and Magic's full rules), LVS and the geometric check pass. The mismatch row runs at tt over 30 fixed-seed samples. The ratio row has no temperature list, so it runs at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Corner
     - Ratio error (limit +/-0.5 %)
     - Group A, extracted
     - Group B, extracted
     - Group, model alone
   * - tt
     - +0.052 %
     - 15.194 pF
     - 15.202 pF
     - 14.544 pF
   * - ss
     - +0.046 %
     - 16.969 pF
     - 16.977 pF
     - 16.319 pF
   * - ff
     - +0.058 %
     - 13.513 pF
     - 13.521 pF
     - 12.863 pF

The mismatch samples give a mean of +0.050 % and a sigma of 0.0069 %, so mean minus and plus three sigma span +0.029 to +0.070 % against the limit of +/-1 %.

B reads about 8 fF more than A at every corner. It is the fringe of B's path around the active units to the edge of the met3 sheet, 0.05 % of a group. Both groups carry about 0.65 pF more than the model alone. Of that, 0.60 pF is Magic's met4 over met3 overlap inside each capm (891 um2 a unit at 84 aF/um2), which the capm itself would shield in silicon. It is the same on every unit, so it leaves the ratio unchanged, but an extracted Cc reads about 4.5 % above its model value.

Hand checks
-----------

The model card gives a unit ca (w + dw)(l + dw), with ca = 2.0 fF/um2 and dw = 0.15 um at tt (2.23 fF/um2 and 0.245 um at ss, 1.78 fF/um2 and 0.055 um at ff). For the 30 um unit at tt the area term is 1.8000 pF and the perimeter term ca dw (w + l) is 0.0180 pF, for 1.8180 pF, and ngspice gives the same value within 1e-4 at all three corners. The bench on the schematic reads 14.544 pF for each group, eight units, and 0 % ratio error. Eight 29 x 30 um units against eight 30 x 30 um units read -3.3167 %, as the same hand calculation gives, where area alone would give -3.3333 %.

The kit gives each instance a relative sigma of 4.7e-3 um over the root of its area, 0.0156 % for the unit. Two groups of 8 independent units then differ by a sigma of 0.0078 %, or 0.023 % at three sigma. The 30 extracted samples give 0.0069 %, and 30 samples of 16 kit units in the bench give 0.0072 %. On the schematic, where m = 8 draws one number for a whole group, the sigma is 0.022 %, which shows why the mismatch row must be read on the extracted netlist.

Tests
-----

``tests/test_mim.py`` holds the unit's enclosures, the rule checks on side, grid and kit, the pattern rules, the centroid, the closure of the dummy ring, the connectivity of every plate to its net, and the test cell's labels. ``tests/test_mim_bench.py`` runs the bench on stand-ins of known capacitance (equal, 0.6 % high and low on each group, just inside and just past each limit, an open group, a missing cell) and the hand checks above.

What is not done
----------------

The array's ports for A, B and C lie inside the ring of dummies, so a block that uses it must reach them from met5 or from met2 through via2 in the gaps.
