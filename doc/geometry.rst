Geometric check
===============

The geometric check judges the matching, dummies and guard rings of a test cell or a block cell from its GDS alone, because RC extraction cannot see a pattern that has lost its centroid or a ring with a gap. ``python -m ustile.geometry CELL`` is run from the project root. It reads ``build/gds/CELL.gds`` and the cell's expectation and nothing from the generator. The expectation is ``cells/ldo/CELL.geometry.toml`` where that file exists, or where ``cells/ldo/CELL.py`` does, and ``cells/CELL/CELL.geometry.toml`` otherwise. A cell whose expectation lies under ``cells/ldo/`` is a block, and its file must be in the block format (`Block expectation`_). The options ``--gds`` and ``--expect`` name other files, which the tests use; a file given by ``--expect`` is a block's when it lies in a folder ``cells/ldo``, and otherwise its format is read from its tables.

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
     - source and drain strips, and pnp emitters
   * - tap AND nsdm, tap NOT nsdm
     - 65/44, 93/44
     - n+ and p+ taps, two conductors; only the n+ tap joins the n-well it lies in
   * - poly NOT poly resistor id
     - 66/20, 66/13
     - conductor, gates and resistor heads included
   * - poly AND poly resistor id
     - 66/20, 66/13
     - resistor bodies, not a conductor, so the two heads of a body are separate nets
   * - licon
     - 66/44
     - joins diff, both taps and poly to li
   * - li, mcon, met1
     - 67/20, 67/44, 68/20
     - conductors and the contact between them
   * - via1, met2, via2, met3, via3, met4
     - 68/44, 69/20, 69/44, 70/20, 70/44, 71/20
     - conductors and vias; via3 off capm joins met3 to met4
   * - capm
     - 89/44
     - MIM top plate, a conductor that via3 on it joins to met4 and not to the met3 below
   * - nwell
     - 64/20
     - conductor
   * - labels
     - 67/5, 68/5, 69/5, 70/5, 71/5
     - net names on li, met1, met2, met3 and met4
   * - pnp id
     - 82/44
     - marks the pnp emitters, not traced

Pieces that carry the same label are treated as one net. A net that carries two different labels is a short and fails. The urpm implant (79/20) is not traced.

MOS rows and groups
-------------------

A gate is an island of poly AND diff. A row is one merged diffusion island with its gates. Rows are ordered by their lower edge, bottom first, and then by their left edge. The fingers of a row are ordered from left to right, and the source/drain strips of a finger are the pieces of diffusion that touch its gate on the left and on the right. The gate net and both strip nets are found by probing the extracted nets. Only rows that run along x are read, so a gate without exactly one strip on each side fails.

A finger is active when its gate is not on a supply. The nets shared by every active finger of a row are its common nets (a source or a tail), and the remaining net of each active finger names its group. A row with two or more group nets makes those nets matched groups, and every matched group must be named in the expectation. A group net without a label cannot be named, so it fails. An active finger belongs to a named group when one of its strip nets is the group's net. Dummies never belong to a group.

Resistor strings
----------------

A resistor body is an island of poly AND the poly resistor id (66/13), and it must be a rectangle. Its end nets are the nets of the conducting poly pieces that share an edge with it. A body needs exactly two such pieces, one on each of two opposite sides, and those sides give its length direction. The end at the bottom (or at the left, for a body along x) is its first end. A body is a dummy when both its end nets are supplies, and active otherwise.

A string is a set of bodies side by side. Bodies along y whose spans in y overlap form one string, ordered from left to right, and bodies along x whose spans in x overlap form one string, ordered from bottom to top. Strings are ordered like rows, by their lower edge and then by their left edge.

A resistor group is named by its two end nets as ``X:Y`` (``Y:X`` names the same group). To find its bodies, the network of active bodies is cut at X, at Y and at every supply. The group holds every active body that joins X to Y directly, and every active body of a piece of the cut network that touches both X and Y. A series path therefore gives its bodies, and bodies in parallel between the same nets all belong to the group. A group whose path does not exist fails, and so does a group that shares a body with another.

A string is matched when it holds bodies of two or more named groups, or when its active bodies reach three or more labelled nets (a tapped string). Every active body of a matched string must be in a named group. A two-terminal string whose inner nodes carry no label needs no group.

MIM arrays
----------

A MIM plate is an island of capm (89/44) that must lie inside met3. Its top net is the net of the capm, and its bottom net is the net of the met3 under the plate's middle. A plate is a dummy when both nets are supplies, and active otherwise.

Plates belong to one array when they lie within one plate width of each other, directly or through other plates. The plates of an array are sorted into columns by their overlapping spans in x and into rows by their spans in y, so a plate moved by less than its own width stays in its place. A full grid has exactly one plate in every column and row. Ring 0 is the outer ring of places, ring 1 the ring inside it, and so on. Arrays are ordered like rows.

In each array, the top nets of the active plates are its groups. An array with two or more of them makes them matched groups, which the expectation must name. An active plate belongs to the named group of its top net.

pnp arrays
----------

A pnp emitter is an island of diffusion with no gate inside the pnp id (82/44). Its net is the net of the diffusion. Every marker must cover an emitter, and an island that crosses the edge of a marker fails. Emitters on two or more nets make those nets matched groups, which the expectation must name. The base n-well and the collector taps are traced as usual but not judged.

The place of each emitter is its exact centroid. The unit item takes every emitter of the cell. Emitters form a 3 x 3 grid when their centres take exactly three x values and three y values, each set equally spaced, and each of the nine places holds exactly one emitter. No tolerance applies, so a unit moved by one 5 nm grid step adds a fourth x or y value and fails.

A pnp's own base and collector contacts are closed rings. A closed shape each of whose holes holds exactly one emitter and no other device is taken as such a contact and is not reported as an unnamed ring. A ring around two or more emitters must be named.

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

Resistor strings, MIM arrays and the pnp array have tables of their own. The centroid section names resistor groups by their end nets, MIM groups by their top-plate net and pnp groups by their emitter net.

.. code-block:: toml

   supplies = ["VSS"]

   [centroid]
   reference = "T0:T4"            # the bodies between T0 and T4
   groups = ["T4:T8"]

   [[string]]                     # every resistor string, in string order
   name = "string"
   dummies = [1, 1]               # left and right end (bottom and top along x); one item dummies/string

.. code-block:: toml

   supplies = ["VSS"]

   [centroid]
   reference = "A"                # plates with top net A
   groups = ["B"]

   [[array]]                      # every MIM array, in array order
   name = "mim"
   dummies = 1                    # complete outer rings of dummy units; one item dummies/mim

.. code-block:: toml

   supplies = ["VSS"]

   [centroid]
   reference = "E1"               # emitters on E1
   groups = ["E8"]

   [pnp]                          # optional; required when the layout has a pnp emitter
   unit = "E1"                    # one item unit/E1

A ring may be listed on tap, nwell, poly, li, met1, met2, met3 and met4. A section that names no group, and a file that names no item, are errors. A group name with a colon must hold exactly two different nets, and one item name cannot serve a row, a string and an array at once. The reference and its groups must be of one kind (fingers, bodies, plates or emitters), and a net that names members of two kinds fails.


Block expectation
-----------------

A block holds several matched groups, devices that match nothing and several rings, some on one net. Its expectation names each matched group in a ``[[match]]`` table, lists every other device by its nets in a ``[[device]]`` table, and names in each ring the matches and devices that its hole holds. A file with a ``[[match]]`` or ``[[device]]`` table, or a ring with ``holds``, is in this format; the test-cell tables (``centroid``, ``row``, ``string``, ``array``, ``pnp``) are then unknown keys. Every net that the file names must carry a label in the layout, so a block labels the inner nets that its expectation uses.

.. code-block:: toml

   supplies = ["VIN", "GND"]      # nets that dummies sit on

   [[match]]                      # one matched group; items centroid/nmos/NTAIL and dummies/nmos
   name = "nmos"
   kind = "mos"                   # mos, resistor, mim or pnp
   reference = "NB"               # drain of the reference, as for a test cell
   groups = ["NTAIL", "NHOLD"]    # drains of the outputs
   source = "GND"                 # mos only: the net that every active finger of the row shares
   dummies = [1, 1]               # mos and resistor: each row's or string's ends; mim: complete rings

   [[device]]                     # one device that matches nothing; item device/MSHIFT
   name = "MSHIFT"
   kind = "mos"                   # mos, resistor or mim
   nets = ["D0", "D0", "VREF"]    # mos: drain, gate, source; resistor: its two ends; mim: top, bottom

   [[device]]
   name = "RBIAS"
   kind = "resistor"
   nets = ["X", "GND"]

   [[ring]]                       # one item ring/nmos
   name = "nmos"
   net = "GND"
   layers = ["tap", "li", "met1"]
   holds = ["nmos"]               # names of matches and devices; the hole holds these and nothing else

A resistor match names its groups by end nets (``reference = "T0:T4"``), a MIM match by top-plate nets, and a pnp match by emitter nets; a pnp match takes ``unit``, the emitter net that must sit in the middle of a 3 x 3 grid (item ``unit/NAME``), and no ``dummies``. A key that does not belong to the match's kind is an error. Names of matches and devices share one namespace. Two devices with the same nets, a resistor device with the ends of a resistor group, and two matches of one kind with the same nets (and, for MOS, the same source) are errors, because the layout cannot tell them apart.

The check gives every gate, resistor body, MIM plate and pnp emitter its owner:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Piece
     - Owner
   * - MOS finger
     - A row whose active fingers (gate not on a supply, or on a listed device) differ in two or more nets is a matched row. It belongs to the MOS match whose reference and groups are exactly those nets and whose source is common to all its active fingers, with its dummies; a matched row that no match names fails, and so does a listed device inside it. In any other row each active finger belongs to the device whose gate is the finger's gate and whose drain and source are its two strips, in either order; its dummies belong to the devices of their row. Single devices are therefore drawn on their own diffusion.
   * - resistor body
     - The bodies of a group ``X:Y`` or a device ``[X, Y]`` are found as for a test cell's group (`Resistor strings`_). A device's bodies may reach no labelled net besides its ends; a tapped string is a match. Dummy bodies belong to the match or device whose bodies they continue in their string, and a match's dummies are counted at the ends of its run of bodies in each string.
   * - MIM plate
     - A plate whose top and bottom nets are a device's belongs to that device. The other active plates of an array belong to the MIM match whose nets are exactly their top nets; an array's dummy plates belong to its match, or to the devices in it.
   * - pnp emitter
     - The pnp match that names its net.

A piece with no owner fails. A ring item passes when, on each listed layer, one hole of the ring net's shapes holds every piece of the named matches and devices (the smallest such hole, where they nest) and no other piece touches that hole. Several rings may therefore share a net, and a device that moves out of its ring, or into a ring that does not name it, fails the ring. A polygon with a hole on tap, nwell, li, met1 or met2 must hold the chosen hole of a named ring, unless each of its holes holds one pnp emitter alone, and every other hole of it that holds a piece fails as an unnamed ring.

Items
-----

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Passes when
   * - ``centroid/GROUP``
     - the area-weighted centroid of the group's gates, resistor bodies, MIM plates or pnp emitters lies within 0.010 um of the reference group's in x and in y
   * - ``dummies/ROW``
     - the count of dummies at each end of the row equals the expected pair
   * - ``dummies/STRING``
     - the count of dummy bodies at each end of the string equals the expected pair
   * - ``dummies/ARRAY``
     - the plates fill a full grid, exactly the expected number of outer rings are dummies, and no plate inside them is a dummy
   * - ``unit/NET``
     - the emitters form a 3 x 3 grid and the one emitter on NET sits at its middle place
   * - ``ring/NAME``
     - on each listed layer, the net's shapes hold exactly one polygon with holes, that polygon has exactly one hole, and every gate, resistor body, MIM plate and pnp emitter of the cell lies inside the hole
   * - ``centroid/MATCH/GROUP``
     - on a block, as ``centroid/GROUP``, over the pieces of the match alone
   * - ``dummies/MATCH``
     - on a block, each row, string or array of the match has the expected dummies
   * - ``unit/MATCH``
     - on a block, as ``unit/NET``, over the emitters of the pnp match
   * - ``device/NAME``
     - on a block, the layout has at least one finger, body or plate of the device, and a resistor device is not tapped
   * - ``ring/NAME`` (block)
     - on each listed layer, one hole of the net's shapes holds every piece of the names the ring holds, and no other piece touches it

Centroids are computed exactly, from the polygons' first moments in integer database units with rational arithmetic, so an offset of 0.010 um passes and one of 0.011 um fails. The line gives both offsets from the reference in um and names the worse axis.

A dummy is a finger whose gate and outer strip (the strip on the side of the row end) are both on supply nets. Dummies are counted from each end up to the first finger that is not one. A row made only of dummies therefore counts all of them at both ends. Dummy bodies of a string are counted in the same way.

An array's dummy rings are counted from the outside in, up to the first ring that holds an active plate. The item fails when that count differs from the expected one, and also when any plate inside the counted rings is a dummy.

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
   * - expectation missing, unreadable, not TOML, with an unknown or missing key, an empty name, or naming no item
     - ``FAIL expectation``
   * - a supply, group, match, device or ring net that the layout lacks, or one net with two labels
     - ``FAIL net``
   * - a finger or resistor body in two named groups, an active body of a matched string in no named group, or a matched group that the expectation does not name
     - ``FAIL group``
   * - a row count that differs from the expectation's
     - ``FAIL rows``
   * - a string count or an array count that differs from the expectation's
     - ``FAIL strings``, ``FAIL arrays``
   * - a resistor body that is not a rectangle or lacks two opposite ends, or a poly resistor id over no poly
     - ``FAIL resistor``
   * - a MIM plate that is not inside met3
     - ``FAIL mim``
   * - a pnp marker with no emitter, an emitter across a marker's edge, or emitters without a ``[pnp]`` table
     - ``FAIL pnp``
   * - a polygon with a hole on tap, nwell, li, met1 or met2 that no named ring accounts for
     - ``FAIL unnamed ring``
   * - on a block: a matched row or MIM array that no match names, a listed device in a matched row, a finger, body or plate of no match or device, a dummy row, a dummy body or plate beside nothing named, an emitter of no match
     - ``FAIL group``, ``FAIL device:``, ``FAIL row``, ``FAIL resistor``, ``FAIL mim``, ``FAIL pnp``
   * - a gate whose strips cannot be read
     - ``FAIL finger``
   * - a crash of the check, or a run that judged no item
     - ``FAIL crash``, ``FAIL no item judged``

Ring failures print as ``FAIL ring/NAME``, which is the text that the fault entry ``ring_segment_deleted`` looks for, and centroid failures print as ``FAIL centroid/GROUP``, which is the text that ``pnp_off_centre`` looks for. Other failures never start with ``FAIL ring`` or ``FAIL centroid``.

What the check cannot see
-------------------------

The check reads geometry and connectivity, not electrical behaviour. It sees no wire resistance, no stress or gradient and no contact density, and it does not compare device sizes, so fingers, bodies, plates and emitters of unequal size are weighted by area but not flagged. A ring is judged by its shape and net alone. Layers outside the table above, such as the deep n-well and urpm, are not traced, so a resistor without urpm or a pnp without its base tie passes this check and is left to DRC and LVS.

Strings and arrays are found by geometry, not by intent. Two strings placed side by side at one height read as one string, and two MIM arrays closer than a plate width read as one array. A tapped string is recognised by its labels, so a string whose tap carries no label is not held to naming every body. The expectation has one centroid reference, so one cell can judge the groups of only one kind of device. The unit item takes every emitter of the cell, so a cell with other pnp transistors besides the 3 x 3 array fails it. A closed ring around a single emitter is taken as that pnp's own contact and is never reported as an unnamed ring.

One simplification of the connectivity can let a fault through. Because pieces with the same label are one net, a dummy gate that carries its own supply label without a wire to the rail counts as tied. That case is in the tests, marked as an expected failure. The test cells place one label a port, in the top cell, so none of them relies on it. Labels are not held to the grid, because they have no vertices, and labels in subcells are taken as the top cell's after flattening.

On a block, a device is known by its nets alone: a finger's two strips cannot tell drain from source, the item checks that the device is drawn, not its finger count or size, and a device that no ring names may stand anywhere outside the rings. Two devices that share a diffusion and differ in a net read as a matched row. A shape of a ring's net that joins a second ring on one layer makes that ring's opening a second hole of the same polygon, so a ring nested inside another of the same net and joined to it is named as a ring of its own, and the outer ring names only what lies outside the inner one.

Results
-------

The MOS and ring cells were built and checked by ``make test`` in the CI run of commit 0a3efcc on a fresh clone, and the resistor, MIM and pnp cells by ``make test`` on commit 45aab02. Each centroid item reads 0.0000 um in x and in y.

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
   * - ``resistor_string``
     - ``centroid/T4:T8`` against ``T0:T4``, 4 bodies each
     - ``dummies/string``: 1 left, 1 right of 10 bodies
     - GEOMETRY PASS
   * - ``mim_array``
     - ``centroid/B`` against ``A``, 8 plates each
     - ``dummies/mim``: 1 complete ring of dummies around a 6 x 6 grid, none inside
     - GEOMETRY PASS
   * - ``pnp_array``
     - ``centroid/E8`` against ``E1``, 8 emitters against 1
     - ``unit/E1`` in the middle of a 3 x 3 grid of 4.35 um pitch; ``ring/collector`` closed on tap, li and met1 around 9 emitters
     - GEOMETRY PASS
