Interdigitated current mirror
=============================

The mirror is one row of equal fingers in which the reference group A and every output group share one centroid. Neighbouring fingers share their diffusion strips, which alternate between source and drain, so the two fingers on each side of a drain strip belong to the same group. One dummy finger closes each end of the row. The active gates join a poly bar above the row, and the strips of A rise to that bar in met1, which makes A diode connected. Source strips run down in met1 to the body tap below the row. Every other drain net has its own met2 track between the row and the tap. Dummy gates are contacted below the row and tied to the body net. A p row sits in an n-well with its n-tap, and a p-tap for the substrate lies outside the well. The g5v0d10v5 devices are covered by one thick-oxide (hvi) box that clears every device edge by at least 0.185 um.

The primitive is ``ustile.primitives.mirror.mirror``. It draws its own devices from the kit's layers and rules, and its cell name encodes every parameter.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Meaning
     - Rule
   * - ``device``
     - ``nfet_g5v0d10v5``, ``pfet_g5v0d10v5`` or ``nfet_01v8``
     - any other name raises ``ValueError``
   * - ``w_um``
     - finger width
     - at least 0.42 um (difftap.2), on the 5 nm grid
   * - ``l_um``
     - gate length
     - at least 0.5 um for g5v0d10v5 and 0.15 um for nfet_01v8 (poly.1a), on the grid
   * - ``pattern``
     - one capital letter a finger, A for the reference
     - see the pattern rules below
   * - ``drains``
     - drain net of each group, for example ``{"A": "IN", "B": "OUT"}``
     - must name exactly the pattern's groups
   * - ``supply``, ``substrate``
     - body and source net (VSS for n rows, VDD for p rows), and the substrate net of a p row
     - a p row needs a substrate net
   * - ``ratio``
     - optional, the intended ratio of the groups in letter order
     - must equal the finger counts
   * - ``dummies``
     - dummy fingers at each end
     - at least 1

Pattern rules
-------------

Every group's mean finger position must equal the reference group's exactly, so ``BBAABBBBAABB`` (1:2) and ``ABBA`` (1:1) are accepted and ``AAB`` is refused. Because the strips alternate, the fingers must pair up around their drain strips. ``ABAB`` is refused for that reason, while ``ABBA`` is drawn with the drains of A at both row ends. A pattern that starts and ends on a source strip gives dummies whose every terminal is on the supply. Magic extracts them as shorted devices and signoff drops them, so they are left out of the schematic. Where a dummy shares a drain strip with an active finger, it stays in the schematic with that strip on the finger's net. A short nfet_01v8 gate can bring a dummy's tie within 0.14 um of an output strip's metal. That combination raises ``ValueError`` (m1.2) and needs a longer gate or another pattern.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drawn as
   * - reference drain (``IN``)
     - met1 over the gate bar
   * - each output drain (``OUT``)
     - met1 of its first drain strip, joined by its met2 track
   * - supply (``VSS`` or ``VDD``)
     - met1 of the body tap
   * - substrate (``VSS``, p rows)
     - met1 of the substrate tap

The test cell script labels the ports on met1 in the top cell.

Test cells
----------

The three test cells use the pattern ``BBAABBBBAABB``, a ratio of 1:2 with one dummy at each end. The sizes come from ``cells/NAME/sizes.toml``, which the layout script, the schematic and the testbench share. L sits at 4 um because, at a fixed current, only a longer gate lowers the current mismatch of the kit's threshold-only mismatch model.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 10 12 14 16

   * - Cell
     - Device
     - Finger W
     - L
     - Reference
     - Output
     - Area
   * - mirror_n5v
     - nfet_g5v0d10v5
     - 8 um
     - 4 um
     - 40 uA
     - 80 uA
     - 626 um2
   * - mirror_p5v
     - pfet_g5v0d10v5
     - 10 um
     - 4 um
     - 40 uA
     - 80 uA
     - 822 um2
   * - mirror_n1v8
     - nfet_01v8
     - 4 um
     - 4 um
     - 20 uA
     - 40 uA
     - 370 um2

The testbench forces the reference current into IN, holds OUT at the voltage of IN and prints ``ratio_error_pct``, the output current against twice the reference in percent. In the nfet_01v8 bench IN settles at 0.70 to 0.78 V, so no terminal pair of that device exceeds 1.8 V.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` on commit 9124e8a, with the layouts extracted with rc parasitics. The ratio rows run at tt, ss and ff at -40, 27 and 125 C, and the mismatch rows at tt and 27 C over 30 fixed-seed samples. The mismatch column gives mean minus and plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Cell
     - Ratio error, least to greatest (limit +/-1 %)
     - Worst at
     - Mismatch, 3 sigma about the mean (limit +/-3 %)
   * - mirror_n5v
     - 0.046 to 0.074 %
     - ff, -40 C
     - -1.57 to +1.69 %
   * - mirror_p5v
     - 0.048 to 0.068 %
     - ff, -40 C
     - -1.65 to +1.99 %
   * - mirror_n1v8
     - 0.049 to 0.071 %
     - ff, -40 C
     - -1.73 to +1.63 %

On the schematic netlists the tt ratio error is below 1e-5 %, so the 0.05 to 0.07 % of the extracted cells comes from the wiring. Every mirror row is met.

The mismatch figure was also computed by hand at one point. The kit gives each instance a threshold sigma of 8.2 mV um over the square root of its gate area for nfet_g5v0d10v5 (12 mV um for pfet_g5v0d10v5, 3.356 mV um for nfet_01v8) and models no other mismatch. For mirror_n5v the difference between A (128 um2) and B (256 um2) has a sigma of 0.89 mV, and with gm/Id = 6.0 at 40 uA this is 0.53 % of current, or 1.60 % at 3 sigma. The 30 samples give a half span of 1.63 %. For mirror_p5v (gm/Id = 3.9) and mirror_n1v8 (gm/Id = 9.6) the hand figures are 1.36 % and 1.48 %, against 1.82 % and 1.68 % from the samples. A sigma taken from 30 samples has a standard error of about 13 %, so the p5v figure lies 2.6 standard errors above the hand figure. The gm/Id values come from ngspice operating points of the schematic at tt and 27 C.

Tests
-----

``tests/test_mirror.py`` holds the pattern rules, the rule checks on device, length, width, grid and kit, and the centroid of the drawn gates. ``tests/test_benches.py`` runs each testbench on a stand-in whose copy ratio is known (2, 2.0202, 1.9798 and 4), which must read 0, +1.01, -1.01 and +100 %, and checks that an open output reads -100 % and that a missing cell prints no figure.
