Geometric check
===============

The geometric check judges the matching, dummies and guard rings of a test cell from its GDS alone, because RC extraction cannot see a pattern that has lost its centroid or a ring with a gap. ``python -m ustile.geometry CELL`` is run from the project root. It reads ``build/gds/CELL.gds`` and ``cells/CELL/CELL.geometry.toml`` and nothing from the generator. The options ``--gds`` and ``--expect`` name other files, which the tests use.

The check prints one line an item, ``PASS ITEM detail`` or ``FAIL ITEM detail``, and a last line ``GEOMETRY PASS CELL`` or ``GEOMETRY FAIL CELL``. Faults that are not items also print as ``FAIL`` lines. The exit code is 0 only on a pass.

Connectivity
------------

The GDS must hold exactly one top cell, named as the cell. It is flattened, and klayout.db's netlist extraction (``LayoutToNetlist``) traces the nets on the layers below.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Layer
     - GDS
     - Traced as
   * - diff not under poly
     - 65/20
     - source and drain strips
   * - tap AND nsdm, tap NOT nsdm
     - 65/44, 93/44
     - n+ and p+ taps, two conductors; only the n+ tap joins the n-well it lies in
   * - poly
     - 66/20
     - conductor, gates included
   * - licon
     - 66/44
     - joins diff, both taps and poly to li
   * - li, mcon, met1
     - 67/20, 67/44, 68/20
     - conductors and the contact between them
   * - via1, met2, via2, met3, via3, met4
     - 68/44, 69/20, 69/44, 70/20, 70/44, 71/20
     - conductors and vias
   * - nwell
     - 64/20
     - conductor
   * - labels
     - 67/5, 68/5, 69/5
     - net names on li, met1 and met2

Pieces that carry the same label are treated as one net. A net that carries two different labels is a short and fails.

MOS rows and groups
-------------------

A gate is an island of poly AND diff. A row is one merged diffusion island with its gates. Rows are ordered by their lower edge, bottom first, and then by their left edge. The fingers of a row are ordered from left to right, and the source/drain strips of a finger are the pieces of diffusion that touch its gate on the left and on the right. The gate net and both strip nets are found by probing the extracted nets. Only rows that run along x are read, so a gate without exactly one strip on each side fails.

A finger is active when its gate is not on a supply. The nets shared by every active finger of a row are its common nets (a source or a tail), and the remaining net of each active finger names its group. A row with two or more group nets makes those nets matched groups, and every matched group must be named in the expectation. A group net without a label cannot be named, so it fails. An active finger belongs to a named group when one of its strip nets is the group's net. Dummies never belong to a group.

Expectation file
----------------

Every key is required unless marked optional, and an unknown key is an error.

.. code-block:: toml

   supplies = ["VDD", "VSS"]      # nets that a dummy's gate and outer strip may sit on

   [centroid]                     # optional; names every matched group of the layout
   reference = "IN"               # the reference group, by its drain net
   groups = ["OUT"]               # one item centroid/OUT each

   [[row]]                        # every MOS row, in row order
   name = "mirror"
   dummies = [1, 1]               # left and right end; one item dummies/mirror

   [[ring]]                       # every closed ring
   name = "guard"
   net = "VSS"
   layers = ["tap", "li", "met1"] # layer names of ustile/kit.py; one item ring/guard

A ring may be listed on tap, nwell, poly, li, met1, met2, met3 and met4. A section that names no group, and a file that names no item, are errors.

Items
-----

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Passes when
   * - ``centroid/GROUP``
     - the gate-area-weighted centroid of the group's fingers lies within 0.010 um of the reference group's in x and in y
   * - ``dummies/ROW``
     - the count of dummies at each end of the row equals the expected pair
   * - ``ring/NAME``
     - on each listed layer, the net's shapes hold exactly one polygon with holes, that polygon has exactly one hole, and every gate of the cell lies inside the hole

Centroids are computed exactly, from the polygons' first moments in integer database units with rational arithmetic, so an offset of 0.010 um passes and one of 0.011 um fails. The line gives both offsets from the reference in um and names the worse axis.

A dummy is a finger whose gate and outer strip (the strip on the side of the row end) are both on supply nets. Dummies are counted from each end up to the first finger that is not one. A row made only of dummies therefore counts all of them at both ends.

A ring's own net may reach into the ring from one side only, as a peninsula. A net that crosses the ring splits the hole in two, and a shape of the ring's net over a gate leaves that gate outside the hole. Both fail.

Failures
--------

Besides its failed items, the check fails on each of the conditions below, with one ``FAIL`` line each.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Line starts with
   * - GDS missing, unreadable, or with no, several or a wrongly named top cell
     - ``FAIL gds``
   * - a vertex of any shape off the 5 nm grid (x.1b)
     - ``FAIL grid``
   * - expectation missing, unreadable, not TOML, with an unknown or missing key, or naming no item
     - ``FAIL expectation``
   * - a supply, group or ring net that the layout lacks, or one net with two labels
     - ``FAIL net``
   * - a finger in two named groups, or a matched group that the expectation does not name
     - ``FAIL group``
   * - a row count that differs from the expectation's
     - ``FAIL rows``
   * - a polygon with a hole on tap, nwell, li, met1 or met2 that no named ring accounts for
     - ``FAIL unnamed ring``
   * - a gate whose strips cannot be read
     - ``FAIL finger``
   * - shapes on capm (89/44), pnp (82/44), the poly resistor marker (66/13) or urpm (79/20)
     - ``FAIL marker``
   * - a crash of the check, or a run that judged no item
     - ``FAIL crash``, ``FAIL no item judged``

The check does not read MIM capacitors, pnp transistors or poly resistors yet, and a cell that contains one of their markers fails with the words "not read yet". Ring failures print as ``FAIL ring/NAME``, which is the text that the fault entry ``ring_segment_deleted`` looks for. Other failures never start with ``FAIL ring``.

What the check cannot see
-------------------------

The check reads geometry and connectivity, not electrical behaviour. It sees no wire resistance, no stress or gradient and no contact density, and it does not compare device sizes, so fingers of unequal width or length are weighted by area but not flagged. A ring is judged by its shape and net alone. Layers outside the table above, such as the deep n-well, are not traced.

One simplification of the connectivity can let a fault through. Because pieces with the same label are one net, a dummy gate that carries its own supply label without a wire to the rail counts as tied. That case is in the tests, marked as an expected failure. The test cells place one label a port, in the top cell, so none of them relies on it. Labels are not held to the grid, because they have no vertices, and labels in subcells are taken as the top cell's after flattening.

Results
-------

Every test cell was built and checked by ``make test`` in the CI run of commit 0a3efcc on a fresh clone. Each centroid item reads 0.0000 um in x and in y.

.. list-table::
   :header-rows: 1
   :widths: 20 32 28 20

   * - Cell
     - Centroid item
     - Dummy or ring items
     - Verdict
   * - ``mirror_n5v``, ``mirror_p5v``, ``mirror_n1v8``
     - ``centroid/OUT`` against ``IN``
     - ``dummies/mirror``: 1 left, 1 right
     - GEOMETRY PASS
   * - ``pair_n5v``, ``pair_p5v``, ``pair_n1v8``
     - ``centroid/DN`` against ``DP``
     - ``dummies/lower`` and ``dummies/upper``: 1 left, 1 right
     - GEOMETRY PASS
   * - ``ptap_ring``
     - none
     - ``dummies/device``: 0, 0; ``ring/guard`` closed on tap, li and met1 around 4 gates
     - GEOMETRY PASS
   * - ``nwell_ring``
     - none
     - ``dummies/follower``: 0, 0; ``ring/guard`` closed on nwell, tap, li and met1 around 10 gates
     - GEOMETRY PASS
