Common-centroid differential pair
=================================

The pair is drawn as two rows of equal fingers. The upper row holds the pattern (for example ``ABBA``) and the lower row holds the same pattern with A and B exchanged (``BAAB``), so the gate-area centroids of the two groups coincide exactly in x and in y. Within a row the fingers share their diffusion strips, which alternate between drain and the common source (the tail), and one dummy finger closes each row end. The upper row is mirrored so that the gates of both rows face the middle of the cell, where a body tap strip runs between the rows. The outer edge of each row carries its own body tap.

Every active gate has its own poly contact between its row and the middle tap, and the contacts of one gate net are joined by a met2 track. The drain and tail strips run down in met1 to their met2 tracks between the row and its outer tap. Dummy gates are contacted on the outer side and tied to the body net, together with each dummy's outer strip. A dummy's inner strip is the strip it shares with the neighbouring active finger, so it is on that finger's drain net. Met1 columns beside the rows join the tracks and taps of both rows. The body, tail and drain columns stand on the left, and the gate columns and the substrate column of a p pair stand on the right. A p pair sits in one n-well that covers both rows and the middle n-tap, with a p-tap for the substrate outside the well at the top and bottom. The g5v0d10v5 devices are covered by one thick-oxide (hvi) box.

The primitive is ``ustile.primitives.pair.pair``. It draws its own devices from the kit's layers and rules, and its cell name encodes the device, finger width, length, pattern and dummy count.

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
     - at least 0.5 um for g5v0d10v5 and 0.15 um for nfet_01v8 (poly.1a), on the grid, and see below
   * - ``pattern``
     - the upper row, one letter a finger
     - see the pattern rules below
   * - ``gates``, ``drains``
     - gate and drain net of each group, for example ``{"A": "INP", "B": "INN"}`` and ``{"A": "DP", "B": "DN"}``
     - must name exactly A and B
   * - ``tail``
     - common source net
     - every net of the pair must differ from every other
   * - ``supply``, ``substrate``
     - body net (VSS for n pairs, VDD for p pairs), and the substrate net of a p pair
     - a p pair needs a substrate net
   * - ``dummies``
     - dummy fingers at each row end
     - at least 1
   * - ``kit_name``
     - the process
     - only ``sky130``

Each gate contact is at least 0.27 um wide, so neighbouring contacts meet poly.2 only for L of 0.2 um or more. With a drain strip at the row end (``ABBA``) the dummy's tie comes within 0.14 um of that drain's metal below L = 0.49 um for nfet_01v8, and that combination raises ``ValueError`` (m1.2) as in the mirror.

Pattern rules
-------------

The pattern holds only A and B, with as many A as B fingers, so an odd finger count is refused. Because the lower row is the swap of the upper one, every such pattern puts both centroids on one point. The strips alternate, so the fingers must pair up around their drain strips. ``ABBA`` (drains of A at the row ends) and ``AB`` (the cross-coupled quad) are accepted, while ``ABAB`` is refused because an A and a B finger would share a drain strip. ``AABB`` is also accepted, but it balances a gradient only across both rows and not within each row.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Drawn as
   * - gates (``INP``, ``INN``)
     - met1 column on the right, joined to the gate tracks of both rows
   * - drains (``DP``, ``DN``) and tail (``TAIL``)
     - met1 column on the left, joined to the tracks of both rows
   * - supply (``VSS`` or ``VDD``)
     - innermost met1 column on the left, joined to the three body taps
   * - substrate (``VSS``, p pairs)
     - innermost met1 column on the right, joined to both p-taps

The test cell script labels the ports on met1 in the top cell.

Test cells
----------

The three test cells use the pattern ``ABBA`` over ``BAAB`` with one dummy at each row end, so each side has four fingers. The sizes come from ``cells/NAME/sizes.toml``, which the layout script reads and which the schematic and testbench repeat. The devices were sized from the kit's threshold mismatch coefficient, so that the Pelgrom 3 sigma of the input offset stays near 2.5 to 2.8 mV for the thick-oxide pairs, well inside the 5 mV limit with room for the scatter of a sigma estimated from 30 samples. The nfet_01v8 pair has the size that the accuracy budget gives the bandgap op amp's input devices (about 1,000 um2 each).

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 10 14 14 14

   * - Cell
     - Device
     - Finger W
     - L
     - Gate area a side
     - Tail current
     - Cell area
   * - pair_n5v
     - nfet_g5v0d10v5
     - 10 um
     - 4 um
     - 160 um2
     - 40 uA
     - 831 um2
   * - pair_p5v
     - pfet_g5v0d10v5
     - 20 um
     - 5 um
     - 400 um2
     - 40 uA
     - 1809 um2
   * - pair_n1v8
     - nfet_01v8
     - 25 um
     - 10 um
     - 1000 um2
     - 2 uA
     - 3806 um2

The schematic holds one device for each side (W is the total width, nf the finger count) and one device for the two dummies on each drain. Those dummies have a drain on ``DP`` or ``DN``, so they are not fully shorted and stay in the schematic.

Testbench
---------

The testbench prints ``offset_mv``, the systematic input offset. It is the differential input voltage V(INP) - V(INN) at which the two drain currents are equal, so a positive figure means that INP must be raised above INN to balance the pair. Both drains are held at one voltage through zero-volt sources that measure their currents, and the tail is fed by an ideal current source. The bench sweeps V(INP) - V(INN) from -20 to +20 mV in 0.1 mV steps and interpolates the point where the current difference crosses zero. An offset outside that range, or an open drain, prints no figure, so the row fails. The ``meas`` line also prints ``vos``, the same crossing in volts, which no row reads.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Cell
     - INN
     - Drains
     - Tail source
     - Tail voltage
   * - pair_n5v
     - 1.5 V
     - 2.5 V
     - 40 uA to ground
     - 0.32 to 0.46 V
   * - pair_p5v
     - 1.2 V
     - 0.5 V
     - 40 uA from VDD
     - 2.53 to 2.76 V
   * - pair_n1v8
     - 0.7 V
     - 1.0 V
     - 2 uA to ground
     - 0.11 to 0.24 V

The tail voltages are ngspice operating points of the schematic at tt, ss and ff and at -40, 27 and 125 C, on the kit's ``libs.tech/combined`` models. Every node of the nfet_01v8 bench therefore lies between 0 and 1.0 V, so no terminal pair of that device exceeds 1.8 V.

Results
-------

The figures below are from ``signoff run signoff/primitives.toml`` in the CI run of commit 0a3efcc on a fresh clone, with ``rc`` parasitics. The offset rows run at tt, ss and ff at -40, 27 and 125 C after extraction, and the mismatch rows at tt and 27 C over 30 fixed-seed samples. The mismatch column gives mean minus and plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 18 32 20 30

   * - Cell
     - Systematic offset, least to greatest (limit +/-0.5 mV)
     - Worst at
     - Mismatch, 3 sigma about the mean (limit +/-5 mV)
   * - pair_n5v
     - -1.8e-6 to -1.2e-6 mV
     - ff, 125 C
     - -3.49 to +3.72 mV
   * - pair_p5v
     - +4.9e-6 to +5.2e-6 mV
     - ff, 125 C
     - -2.64 to +3.37 mV
   * - pair_n1v8
     - -4.0e-7 to -3.5e-7 mV
     - ff, -40 C
     - -0.54 to +0.54 mV

DRC, LVS and extraction pass on all three cells, and every pair row is met. Four further layouts of the primitive passed DRC and LVS against netlists written for them, in a scratch signoff run on the working tree that became commit d97b829 (those layouts are not part of the project): the quad ``AB`` in nfet_g5v0d10v5 and pfet_g5v0d10v5 at 2 x 0.5 um, ``ABBA`` in nfet_01v8 at 0.42 x 0.49 um, and ``ABBAABBA`` in pfet_g5v0d10v5 with two dummies at each end. No bench was run on them. Each tail strip is shared by one A and one B finger, so the tail wiring adds the same drop to both groups and the extracted systematic offset stays in the nanovolt range.

The kit models threshold mismatch only, as a sigma of 8.2 mV um over the square root of the gate area for each nfet_g5v0d10v5 instance (12 mV um for pfet_g5v0d10v5, 3.356 mV um for nfet_01v8). The offset of the pair is the difference of the two thresholds, so its sigma is the square root of 2 times the coefficient over the square root of one side's gate area. The hand figures are compared below with the 30 extracted samples of the signoff run and with 300 samples of the schematic from ``signoff sim signoff/primitives.toml BENCH --corner tt --schematic --samples 300`` on the same commit. The sample columns give half the span between mean minus and plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - Cell
     - Hand 3 sigma
     - 30 extracted samples
     - 300 schematic samples
     - Ratio (300 samples)
   * - pair_n5v
     - 2.75 mV
     - 3.60 mV
     - 3.12 mV
     - 1.13
   * - pair_p5v
     - 2.55 mV
     - 3.01 mV
     - 2.73 mV
     - 1.07
   * - pair_n1v8
     - 0.450 mV
     - 0.539 mV
     - 0.450 mV
     - 1.00

A sigma taken from 30 samples has a standard error of about 13 %, and one taken from 300 samples about 4 %. The nfet_01v8 pair agrees with the hand figure and the pfet_g5v0d10v5 pair lies 1.7 standard errors above it. The nfet_g5v0d10v5 pair lies 13 % (3.3 standard errors) above its hand figure, and the cause is not known. It is far from a factor of 2 or of the square root of 2, and the 30-sample figure still leaves 1.3 mV to the limit.

Tests
-----

``tests/test_pair.py`` holds the pattern rules, the rule checks on device, width, length, grid, nets, dummies and kit, each just past its rule with the rule's own value passing, the exact gate-area centroids of the drawn groups, the dummy nets, the ports, the grid and the cell name. ``tests/test_pair_benches.py`` runs each testbench on a stand-in with a known offset source in series with INP (0, +/-2, +/-0.51 and +0.49 mV), which must read back within 1 uV, so +/-0.51 mV fails the row and +0.49 mV passes it. It also checks that an open drain and a missing cell print no figure, that a garbled or doubled figure is refused, that the schematics and benches repeat ``sizes.toml``, and that the nfet_01v8 bench stays within 1.8 V at ss and -40 C, tt and 27 C, and ff and 125 C. ``python -m ustile.geometry`` checks the centroid of ``DN`` against ``DP`` and one dummy at each end of both rows. ``tests/test_pair.py`` also runs that check on drawn pairs, where a lower row left unswapped must fail the centroid item and two dummies at each end must fail an expectation of one.
