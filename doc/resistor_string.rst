Resistor string
===============

The string is a row of equal res_xhigh_po segments placed side by side along x and joined in series in metal. Each segment is a straight poly body along y with a contacted head at each end. The poly resistor marker (66/13) covers the body exactly between the contact slots, which is where Magic writes it, and Magic extracts L as the marker's length. One dummy segment closes each end of the row with both heads on the supply. A p-tap strip on the supply runs below the row, and the dummies are tied down to it.

The device is ``ustile.devices.resistor.resistor`` and the primitive is ``ustile.primitives.resistor_string.resistor_string``. Both draw their own shapes from the kit's layers and rules, and the string's cell name encodes every parameter (``resistor_string_w5730_l25700_ABBAABBA_d1``).

Device
------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Layer
     - Drawn as
   * - poly (66/20)
     - one rectangle, w wide, the body plus a 2.08 um head at each end
   * - poly resistor marker (66/13)
     - the body, l long, from slot edge to slot edge
   * - licon (66/44)
     - one row of 0.19 x 2.0 um slots on each head (licon.1b, licon.1c), at least 0.51 um apart (licon.2c), 0.08 um inside the poly's end (licon.8a)
   * - li, mcon, met1
     - the whole head, with mcon 0.06 um inside the met1 (m1.5)
   * - npc (95/20)
     - the poly grown by 0.095 um (rpm.5)
   * - psdm (94/20)
     - the poly grown by 0.11 um (rpm.4)
   * - urpm (79/20)
     - the poly grown by 0.2 um (rpm.3), and widened about its middle to at least 1.27 um (urpm.1a)

Magic rebuilds npc and psdm from the resistor and neither deck checks them, so they are drawn to the enclosures that Magic writes rather than to what passes. The head is 2.08 um long because Magic reads the head plus 0.08 um of the marker as the contact region and requires it to be at least 2.16 um long. The slot count across a head follows from the width: one slot at 0.35 and 0.69 um, two at 1.41 um, four at 2.85 um and eight at 5.73 um.

A string drawn by the primitive leaves urpm and psdm out of each segment (``implants=False``) and draws one box of each over the whole row. Segment boxes 0.48 um apart would otherwise leave gaps far below the urpm and psdm spacings.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Parameter
     - Meaning
     - Rule
   * - ``w_um``
     - segment width
     - one of the modelled widths 0.35, 0.69, 1.41, 2.85 and 5.73 um
   * - ``l_um``
     - segment length, the marker's length
     - at least 0.51 um (P+ poly.1a), on the 5 nm grid
   * - ``pattern``
     - one capital letter a segment
     - see the pattern rules below
   * - ``nets``
     - the junction nets, T0 to Tn for n segments
     - exactly one more than the segments, all different and none equal to the supply
   * - ``supply``
     - the dummies' and the p-tap's net
     -
   * - ``dummies``
     - dummy segments at each end
     - at least 1
   * - ``kit_name``
     - the kit
     - only ``sky130``

The kit's generator allows 0.50 um, but Magic then finds only 0.34 um of body between the two contact regions and reports its P+ poly.1a width rule, so the least length is 0.51 um. Every parameter is checked before anything is drawn, and a failure raises ``ValueError`` naming the rule and the value.

Pattern rules
-------------

The groups are joined in series in letter order, and each group's segments in order from left to right. Segment k of that series runs from ``nets[k]`` to ``nets[k + 1]``, so ``ABBAABBA`` with nets T0 to T8 makes group A the segments at places 1, 4, 5 and 8 from T0 to T4, and group B the other four from T4 to T8. The letters must run A, B, C and so on without a gap. With two or more groups, every group's mean segment position must equal that of group A exactly, so ``ABBA`` and ``ABCCBA`` are accepted and ``AAB`` and ``ABAB`` are refused. A pattern of one letter is a plain string in order.

Successive segments of the series alternate in direction, so every junction lies either at the top of the row or at the bottom. Each junction net gets its own met2 track above or below the row, joined to each of its heads by a met1 column and an array of via1, and tracks are stacked where their spans overlap. Tracks and columns are 2 um wide. With single vias on 0.26 um tracks an rc extraction of the test cell put 28 ohm into the longest junction and read a ratio error of 0.34 %, while the c extraction that signs it off showed nothing. The wide tracks bring that junction down to 3 ohm.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drawn as
   * - each net of ``nets``
     - met1 of the first head on that net, from the left
   * - supply
     - met1 of the p-tap strip

The test cell script labels the ports on met1 in the top cell.

Test cell
---------

.. figure:: resistor_string_layout.png
   :width: 100%

   The test cell, drawn by ``doc/plot_layout.py`` from ``build/gds/resistor_string.gds``.

``resistor_string`` holds the segment of the LDO's feedback string, 5.73 x 25.7 um, eight times in the pattern ``ABBAABBA`` with one dummy at each end on VSS. The sizes come from ``cells/resistor_string/sizes.toml``, which the layout script, the schematic and the testbench share. The cell is 62.0 x 42.1 um.

The schematic leaves the dummies out. Both heads and the substrate of each dummy are on VSS, and signoff drops such shorted devices from both netlists before it compares them. LVS passed with and without the dummies in the schematic.

The testbench drives 5 uA into T8 and returns it from T0 to ground through an ammeter, with VSS on ground. It reads the voltage across each segment and prints ``ratio_error_pct``, the segment that lies furthest from the mean of the eight, against that mean, in percent and with its sign. 5 uA is the current that the LDO's feedback string carries at tt, so each segment sees the 45 mV that it sees in use.

Equal segments read no ratio error whatever their value, 0 Ohm included, so the bench also compares the mean segment drop with the drawn segment, 9091 Ohm (body and heads from the model card) at the measured current. A string more than 50 % away prints an ngspice error line in place of the figure, which voids the run. The corners move the segment by about 15 % (10.45 kOhm at ss and 7.73 kOhm at ff from single-segment operating points).

The kit's res_xhigh_po body depends on two voltages. Its body term depends on the field along the body, which is the same in every segment of the string. Its substrate term changes the value by about 0.053 % for each volt between the segment and the substrate. With T0 on ground and 0.36 V across the whole string, the outer segments lie 0.16 V either side of the middle, which moves them by about 0.008 %. A string tied from 2.5 V to ground, as in the LDO, would spread its segments by about 0.13 % from end to end.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` in the ``make test`` run of commit 45aab02 on eight cores, with the layout extracted with c parasitics. DRC (the KLayout deck and Magic's full rules), LVS and the geometric check pass. The mismatch row runs at tt and 27 C over 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row, limit
     - tt
     - ss
     - ff
   * - ``resistor_string_ratio``, +/-0.5 %, at -40, 27 and 125 C
     - -0.0095 %
     - -0.0110 %
     - -0.0081 %
   * - ``resistor_string_mismatch``, 3 sigma about the mean, +/-3 %
     - -2.42 to +2.16 %
     -
     -

Magic's resistance extraction also ran on this cell, in a configuration that held only this cell. With ``parasitics = "rc"`` the ratio row reads 0.033 % at tt, 0.029 % at ss and 0.039 % at ff, from the met2 tracks that the c extraction leaves out. The longest junction (T4, 3.0 ohm) lies in series with the segment from T3, and 3.0 ohm is 0.033 % of its 9.09 kOhm.

The ratio figures are equal at the three temperatures, because ngspice ignores the model card's temperature coefficients on this resistor. Those coefficients are the same in every segment, so they would not move the ratio. On the schematic netlist the tt figure is -0.0083 %, the size that the substrate term above predicts for the segments at the two ends of the string, and the segment nearest T8 is the lowest. The ss corner has 15 % more sheet resistance and so a larger voltage across the string.

The kit gives each segment a body sigma of 4.64 % um over the square root of its area, 0.382 % for 5.73 x 25.7 um, and its heads add 0.015 %. Against the mean of eight segments that is 0.356 %. The 30 samples of the extracted cell give 0.415 % for the 240 segments against their sample means (0.353 % on the schematic), and 200 lone segments under one seed give 0.366 %. The figure takes the largest of eight deviations with its sign, so its distribution has two humps. A draw of 200,000 strings from the card's sigma gives a sigma of 0.66 % for the figure, or 1.97 % at 3 sigma, against 2.29 % (extracted) and 2.04 % (schematic) half spans from the 30 samples.

Tests
-----

``tests/test_resistor.py`` holds the device's width, length, grid and kit checks, the marker between the slots, the slots and implants of every width, the pattern rules and the net count. It traces the drawn string's connectivity with klayout.db from its labels and checks that every head lies on the net the series order gives it, and that the tracing notices a string whose vias are gone. ``tests/test_resistor_bench.py`` runs the testbench on a stand-in of eight plain resistors of known shifts (all equal, one high, one low, each place in turn, two unequal deviations in both orders, and deviations of 0.495 and 0.505 % of either sign), on a stand-in with one segment open, which voids the run, on equal stand-in segments of 0 Ohm and of 0.495 and 1.505 times the drawn segment, which void it, and of 0.505 and 1.495 times, which print the figure, and without a cell, which prints no figure. It checks that the bench's drawn segment equals the hand sum. It compares one segment's resistance from an ngspice operating point with the hand sum of body and heads from the model card, and the spread of 200 segments with the card's mismatch term.
