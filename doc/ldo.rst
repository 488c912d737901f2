Wide-input LDO
==============

The LDO regulates 2.5 V from an input of 2.8 to 5.5 V and delivers up to 10 mA into a 1 uF capacitor with 10 mOhm ESR, from -40 to 125 C. A pfet_g5v0d10v5 pass device with its source on ``VIN`` is driven by a two-stage Miller error amplifier, which compares ``VFB``, a tap of the feedback string, with the bandgap reference ``VREF``. The bandgap and its op amp run from ``VPRE``, a rail of about 2.0 V that a pre-regulator draws from ``VIN``, so that the reference sees neither the input's range nor its ripple. Every device is one of those the library draws (pfet_g5v0d10v5, nfet_g5v0d10v5, nfet_01v8, res_xhigh_po, cap_mim_m3_1 and pnp_05v5), and the block holds no ideal element.

The schematic is ``cells/ldo/ldo.sch`` with one subcircuit a block. ``make build/netlist/ldo.spice`` writes its LVS netlist, which ``signoff/ldo.toml`` reads. The sizes come from ``python -m ustile.sizing`` and are listed in ``cells/ldo/sizes.toml`` and in the sizing report (``doc/sizing.rst``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - ``VIN``
     - input, 2.8 to 5.5 V
   * - ``VOUT``
     - pass device drain, 2.5 V, 1 uF and the load
   * - ``VSENSE``
     - top of the feedback string, tied to ``VOUT`` at the load and opened by the loop bench
   * - ``GND``
     - ground and substrate

``VREF``, ``VPRE``, ``VFB`` and ``VGATE`` are named nets of the top cell, so that benches can probe them.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - Block
     - Circuit
     - Supply
   * - ``prereg``
     - M1 (nfet_g5v0d10v5, 10/10) with R3 (1 MOhm) as a common-source stage whose output drives the gate of M2 (nfet_g5v0d10v5, 100/0.5 in 10 fingers, isolated p-well with its body on its source). M2's source is ``VPRE``, and the divider RT/RB feeds it back to M1. CP, six MIM units (10.9 pF), from M2's gate to ``GND`` sets the local loop's dominant pole.
     - ``VIN``
   * - ``bandgap``
     - Q1 and eight Q8 units of the 3x3 pnp array, the branch strings RA and RB of 17 units of 5.73/123.94 with taps one unit below ``VREF`` (f = 0.94), and R1 as five series by three parallel units. The op amp has an nfet_01v8 input pair (150/10), thick-oxide cascodes, pfet loads (160/20) and MOUTPUT (18/2) driving ``VREF``, with CM (five MIM units) from its output to ``VREF`` and one MIM unit (CDA, CDB) from each of the pair's drains to ``GND``. MINJECT and MSENSE form the start-up path.
     - ``VPRE``
   * - ``bias``
     - ``VREF`` over RBIAS (1.23 MOhm, two series units of 0.35/83.19) sets 1 uA, which a pmos and an nmos mirror copy to the error amplifier's tail, its first-stage clamp, the bandgap op amp's tail, the gate hold, the driver's pull-up and the soft start's comparator.
     - ``VIN``, ``VPRE``
   * - ``error_amp``
     - pfet pair (80/4 in 8 fingers) with nfet mirror loads (20/10), an nfet driver (14/1) whose drain is ``VGATE``, and a pfet pull-up (10/2 in 5 fingers). Cc (nine MIM units, 16.4 pF) in series with Rz (3.1 MOhm) from the first stage's output to ``VGATE``. MCLAMP holds the first stage's output where the driver keeps a little current, so that the amplifier does not wind up in dropout or after a load release.
     - ``VIN``
   * - ``hold``
     - a pass-device replica (200/0.5 in 20 fingers) and a level shift that keep ``VGATE`` one replica gate-source voltage below ``VIN``
     - ``VIN``
   * - ``output``
     - the pass device MPASS (800/0.5 in 80 fingers) and the feedback string of 55 units of 5.73/25.7, tapped at ``VFB`` 27 units above ``GND``
     - ``VIN``
   * - ``softstart``
     - RSS (eight units, 10 MOhm) and CSS (eight MIM units, 14.5 pF) from ``VREF`` to ``VREFS``, the error amplifier's reference input, and a comparator (5/2 and 10/2 in 2.5 um fingers over a 5/4 mirror) that turns on MPULLDOWN on ``VOUT`` when ``VFB`` exceeds ``VREFS`` by about 2 %
     - ``VIN``

Parts set on the schematic
--------------------------

The parts below were set with operating points of the schematic. The sizing derives each of them as well (``doc/sizing.rst``), and where a derivation asks for another value, the schematic's value is kept and the sizing report lists both. The currents of the table are read at tt, 27 C and 3.3 V, at no load, from the ``dc`` bench's operating point with every copy's current printed (``doc/runs/ldo_bias_currents.spice``, run by ``signoff sim doc/runs/ldo_counts.toml bias_currents --corner tt --schematic --at vdd=3.3 --at temp=27`` at commit 7b6edd1). Section Figures on the schematic tells why the layout's finger counts are what they are.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Branch
     - Devices
     - Current
   * - reference
     - MFOLLOW into RBIAS, MPREF
     - 1.001 uA
   * - level shift of ``VREF``
     - MPSHIFT into MSHIFT
     - 249 nA
   * - error amplifier tail
     - MPTAIL (22 fingers of MPREF's 8)
     - 2.75 uA
   * - first-stage clamp
     - MPCLAMP into MCLAMPREF and MCLAMPREPLICA
     - 254 nA
   * - nmos mirror reference
     - MPRETURN into MNREF
     - 1.04 uA
   * - bandgap op amp tail
     - MNTAIL into ``SINK``
     - 2.00 uA
   * - gate hold
     - MNHOLD through MSHIFT and MREPLICA
     - 263 nA
   * - driver pull-up reference
     - MNPULL into MPULLREF
     - 2.12 uA
   * - driver pull-up
     - MPULLUP (5 fingers of MPULLREF's 1)
     - 10.3 uA
   * - soft-start comparator tail
     - MPDETECT
     - 500 nA
   * - start-up release sense
     - MSENSE into RSTART
     - 393 nA
   * - start-up injector
     - MINJECT into ``VREF``
     - 0.1 fA

**Bias.** MFOLLOW's source sits one gate-source voltage of MSHIFT above ``VREF``, and the two run at the same current density, so RBIAS sees ``VREF`` and carries ``VREF``/RBIAS. MSTART, from ``VIN`` with its gate on ``VPRE``, lifts the shift node when the mirror carries nothing and is off once it conducts (0.8e-24 A at the operating point). The pmos mirror counts in 2/4 units of 0.25 uA, and the nmos mirror in 5/2 fingers of 0.125 uA, so every output is a whole number of units. MPREF, MPTAIL, MPRETURN and MPDETECT are drawn in one interdigitated row whose fingers pair around shared drains, so each of their units is two 1.5/6 fingers, at the unit's W/L, and every count is even. MPSHIFT and MPCLAMP are placed apart, split alike, because the kit's models bin by finger width and a copy of another width does not copy the row. MFOLLOW's source sits 0.4 mV below ``VREF`` (1.2274 against 1.2278 V), and the reference is 1.001 uA. RBIAS is two series units of 0.35/83.19, the length of the single body it replaces, and its two extra heads leave it 0.017 % lower.

**Pre-regulator compensation.** CP is six MIM units, 10.9 pF, from M2's gate to ``GND``. The local loops page (``doc/ldo_loops.rst``) gives its margins.

**Bandgap op amp.** CM is five MIM units (9.1 pF) from the op amp's output ``OA`` to ``VREF``, inside the 5 to 20 pF that settled in the sizing's stand-in. The thick-oxide cascodes MCASCODEA and MCASCODEB have their gates on ``VPRE``, so the nfet_01v8 pair's drains stay one threshold below ``VPRE`` whatever the output stage does (0.92 and 0.93 V at ss, -40 C and 3.3 V). The cascodes take no headroom from the loads, which hang from ``VPRE`` above them.

**Pair drains.** CDA and CDB, one MIM unit (1.8 pF) each, hold the drains ``DA`` and ``DB`` of the nfet_01v8 pair to ``GND``. Without them the ``stress`` bench drove ``DB`` to 3.64 V (tt) and 3.69 V (ss) at -40 C during the input ramp (section Stress). They leave the operating point unchanged and lower the bandgap op amp's least margin from 54.0 to 53.2 degrees (``doc/ldo_loops.rst``).

**Start-up.** MINJECT, a pfet from ``VPRE``, pushes current into ``VREF`` while its gate ``SU`` is low. MSENSE copies half of a load's current of the op amp into RSTART (5 MOhm), so ``SU`` rises to ``VPRE`` once the op amp carries its tail current, and MINJECT lets go. At the operating point MINJECT carries 0.1 fA at tt and 27 C, and 3 fA at ss and -40 C.

**Soft start.** RSS and CSS make a time constant of about 145 us between ``VREF`` and ``VREFS``, which passes the overshoot of ``VREF`` towards ``VPRE`` during the input ramp (25 to 40 us in the sizing's stand-in) to the error amplifier reduced several times.

**Pull-down.** The comparator's input devices are of 1:2 width (MDETECTA on ``VREFS``, MDETECTB on ``VFB``) over a mirror of equal devices, all in 2.5 um fingers so that the pair is drawn as BBAABB and the mirror as ABBA. At balance MDETECTB takes two thirds of the tail, and ``DOWN`` sits low. The currents cross when ``VFB`` exceeds ``VREFS`` by n kT/q ln 2, about 25 mV or 2 % in weak inversion, and then MPULLDOWN sinks current from ``VOUT``. At the operating point the pull-down carries 5.5 pA (2.3 pA with the single 5 um fingers of the earlier schematic).

Floor
-----

The reference must work from a ``VPRE`` of 1.70 V at ss and -40 C. The ``dc`` bench was run at 2.7 V input at ss and -40 C, with 3.3 V beside it and 30 mismatch samples at each (``signoff sim signoff/ldo.toml dc --corner ss --schematic --at vdd=2.7,3.3 --at temp=-40``, 7 s on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Input
     - ``VPRE`` (V)
     - ``VREF`` (V)
     - ``VOUT`` (V), no load and 10 mA
     - ``VOUT`` (V), 30 samples
   * - 2.7 V
     - 1.8691
     - 1.2268
     - 2.4984, 2.4983
     - 2.4812 to 2.5117
   * - 3.3 V
     - 2.1554
     - 1.2266
     - 2.4981, 2.4979
     - 2.4809 to 2.5113

At 2.7 V ``VREF`` lies 0.19 mV above its value at 3.3 V (1.22676 against 1.22658 V in the project's own run of the same deck), and ``VPRE`` keeps 0.17 V above the floor. The sigma of ``VREF`` over the samples is 3.3 mV at both inputs.

Figures on the schematic
------------------------

``signoff run signoff/ldo.toml`` holds every row on the schematic at tt, ss and ff and at each condition of the row. The table gives its run at commit a0c52a3 on 8 cores (166 s in all). Every run of every bench gave a figure, and every binding row is met on the schematic. The run at commit c374922, with the rails check on the top cell's nets and the load of the ``loop``, ``psrr`` and ``noise`` benches set before their operating points, gave every range and worst case of the table again, as well as the crossovers of section Loop and the figures of section Supply rejection and noise, and passed the item ``ROW/schematic`` of every binding row. Pinned to three cores (``taskset -c 0-2``, ``-j 3``) it took 519 s while other work shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 14 24 40

   * - Row
     - Limit
     - Range read
     - Worst case
   * - ``vout``
     - 2.425 to 2.575 V
     - 2.4854 to 2.5027 V (36 values)
     - 2.4854 V at ff, 125 C, 2.8 V
   * - ``vout_mismatch``
     - 2.425 to 2.575 V
     - 2.4636 to 2.5076 V (240 values)
     - 2.4636 V at tt, 125 C, 2.8 V, sample 17
   * - ``dropout``
     - at most 300 mV
     - 88.8 to 150.2 mV
     - 150.2 mV at ss, 125 C
   * - ``phase_margin``
     - at least 45 deg
     - 60.2 to 87.6 deg (54 values)
     - 60.2 deg at 0.1 mA, ff, 125 C, 2.8 V
   * - ``line_regulation``
     - -5 to 5 mV/V
     - -0.36 to 0.57 mV/V
     - 0.57 mV/V at ss, 125 C
   * - ``quiescent_current``
     - at most 120 uA
     - 23.4 to 38.4 uA
     - 38.4 uA at ff, 125 C, 5.5 V
   * - ``undershoot``
     - at most 50 mV
     - 9.2 to 40.5 mV
     - 40.5 mV at ff, 125 C, 2.8 V (the last step)
   * - ``startup``
     - 2.425 to 2.575 V
     - 2.4768 to 2.4994 V (36 values)
     - 2.4768 V at ss, 125 C, 2.8 V, 10 mA
   * - ``thin_oxide_stress``
     - at most 1.8 V
     - 1.151 to 1.223 V
     - 1.223 V at ff, -40 C, 5.5 V
   * - ``phase_margin_no_load`` (stretch)
     - at least 45 deg
     - 27.1 to 79.7 deg
     - 27.1 deg at tt, 125 C, 2.8 V; missed at 9 of 18 conditions
   * - ``reference_drift`` (stretch)
     - at most 50 ppm/C
     - 31.9 to 35.0 ppm/C
     - 35.0 ppm/C at ss
   * - ``psrr`` (stretch)
     - at least 40 dB
     - 21.6 to 29.7 dB
     - 21.6 dB at 10 mA, ss, 2.8 V; missed everywhere
   * - ``output_noise`` (stretch)
     - no limit
     - 260 to 307 uV
     - 307 uV at ff

``vout_mismatch`` read 2.4662 to 2.5096 V before CDA and CDB were added. The capacitors do not move the operating point, but the kit's cap_mim_m3_1 card draws a mismatch value of its own for each instance, which shifts the random draws of the devices after them, so each sample changed.

The block layouts need other finger counts than the schematic first had. Each 2/4 unit of the pmos mirror (MPREF, MPTAIL, MPRETURN, MPDETECT, and MPSHIFT and MPCLAMP placed apart) is drawn as two fingers of 1.5/6, at the unit's W/L, so that every count in the mirror's row is even (8, 22, 8, 4, 2 and 2). MDETECTA, MDETECTB, MDLOADA and MDLOADB are drawn in 2.5 um fingers (2, 4, 2 and 2), the load row's end dummies enter the schematic as MDLOADDUMMY (5/4 in two fingers, drain on ``MB``, every other terminal on ``GND``), and RBIAS is two series units of 83.19 um. ``make views && signoff run signoff/ldo.toml`` was run at commit 4b43435 before the change, pinned to three cores (415 s), which gave every figure of the table above, and at commit 7b6edd1 with the counts of the layouts on 8 cores (214 s). Every binding row is met on the schematic at 7b6edd1.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Row
     - Before (4b43435)
     - With the layouts' counts (7b6edd1)
   * - ``vout``
     - 2.4854 to 2.5027 V
     - 2.4854 to 2.5027 V
   * - ``vout_mismatch``
     - 2.4636 to 2.5076 V
     - 2.4615 to 2.5072 V
   * - ``dropout``
     - 88.8 to 150.2 mV
     - 88.8 to 150.1 mV
   * - ``phase_margin``
     - 60.2 to 87.6 deg
     - 60.2 to 87.6 deg
   * - ``line_regulation``
     - -0.36 to 0.57 mV/V
     - -0.35 to 0.57 mV/V
   * - ``quiescent_current``
     - 23.4 to 38.4 uA
     - 23.4 to 38.4 uA
   * - ``undershoot``
     - 9.2 to 40.5 mV
     - 9.1 to 40.5 mV
   * - ``startup``
     - 2.4768 to 2.4994 V
     - 2.4768 to 2.4994 V
   * - ``thin_oxide_stress``
     - 1.151 to 1.223 V
     - 1.151 to 1.223 V
   * - ``phase_margin_no_load`` (stretch)
     - 27.1 to 79.7 deg, missed at 9 of 18 conditions
     - 27.1 to 80.4 deg, missed at 9 of 18 conditions
   * - ``reference_drift`` (stretch)
     - 31.9 to 35.0 ppm/C
     - 31.9 to 35.0 ppm/C
   * - ``psrr`` (stretch)
     - 21.6 to 29.7 dB
     - 21.6 to 29.8 dB
   * - ``output_noise`` (stretch)
     - 260 to 307 uV
     - 260 to 307 uV

The mismatch samples move because the load row's dummy draws a mismatch value of its own and shifts the draws of the devices after it.

The pmos units were first drawn as two 1/4 fingers (commit 75e7672), and the kit's pfet_g5v0d10v5 models, which signoff's hsa mode bins by finger width, rule that out. ``doc/runs/pmos_finger_width.py`` copies 1 uA with 4.8 V across the copy, as MPRETURN sees at 5.5 V input, for five finger sizes of one W/L.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner, temperature
     - 1/4
     - 2/4
     - 2/8
     - 1.5/6
     - 3/6
   * - tt, -40 C
     - 1.075 uA
     - 1.124 uA
     - 1.130 uA
     - 1.143 uA
     - 1.111 uA
   * - ss, 125 C
     - 1.065 uA
     - 1.112 uA
     - 1.095 uA
     - 1.113 uA
     - 1.084 uA
   * - ff, -40 C
     - 1.568 uA
     - 1.123 uA
     - 1.133 uA
     - 1.144 uA
     - 1.114 uA
   * - ff, 125 C
     - 1.546 uA
     - 1.109 uA
     - 1.100 uA
     - 1.114 uA
     - 1.088 uA

At ff the 1 um fingers carry a large impact-ionization current in the kit's model (551 nA from MPRETURN's drain to its body beside a channel current of 1.24 uA at 27 C and 5.5 V, against 43 nA for 2 um fingers, in the bias deck above at commit 75e7672). That current flows into MNREF, so the nmos mirror and all that it feeds carried about 40 % more at ff and 5.5 V. The quiescent current at ff, 125 C and 5.5 V rose to 45.9 uA, and the bandgap op amp's loop at ff, -40 C and 5.5 V fell to 44.2 degrees, below its 45 degrees (``tests/test_ldo_loops.py``; 53.2 degrees before). A copy of another finger width does not copy the row either: MPSHIFT and MPCLAMP, left at one 2 um finger at commit 75e7672, carried 154 and 157 nA in place of 249 and 253 nA at tt and 27 C, which took the reference and every copy down by 1.3 to 1.5 % (``doc/runs/ldo_bias_currents.spice``, run with ``signoff sim doc/runs/ldo_counts.toml bias_currents --corner tt --schematic --at vdd=3.3 --at temp=27``). With 1.5/6 fingers for every pmos copy the loop probe of ``python -m ustile.loops`` reads 53.0 degrees for the bandgap loop at ff, -40 C and 5.5 V (run alone at that condition on the netlist of commit 1f93064), and the rows read as before the change (table above).

The soft-start comparator keeps its split, and its trip moves down a little. ``doc/runs/softstart_comparator.spice`` holds the block's schematic alone on its designed 500 nA tail (``signoff sim doc/runs/softstart_comparator.toml comparator --corner tt,ss,ff --schematic --at temp=-40,27,125``, with ``build/netlist/softstart.spice`` netlisted from ``cells/ldo/softstart.sch`` alone). With the inputs equal MDETECTB carries 0.646 to 0.656 of the pair's channel current before and after, but the 2.5 um fingers add a drain-to-body current of 54 to 135 nA (at most 17 nA before), and ``DOWN`` reaches 0.6 V with ``VFB`` 1.99 to 3.78 % above ``VREFS`` (2.65 to 3.91 % at 4b43435).

Operating points
----------------

The kit's res_xhigh_po body resistance depends on the voltage across it, and turns negative beyond about 180 V across a segment. When the first Newton steps of an operating point start far from the answer, gmin stepping can carry the strings' inner nodes there, where ngspice either overflows the model (an Error line, which voids the run) or settles on a solution with a string node at kilovolts. Every LDO bench therefore starts from ``benches/ldo_nodeset.spice``, which ``python3 benches/ldo_nodeset.py`` writes from runs at tt at -40, 27 and 125 C and at 0, 1 and 10 mA, with the nodes that follow the input written against ``{vdd}``. Each bench sets ``nodeset_temp`` and ``nodeset_load`` to pick the nearest entry, and runs with ``reltol=1e-4``, since at the default tolerance an operating point could stop 0.5 mV from the answer. A bench that changes its load does so after the ``reset`` and before the ``op``, because ``reset`` drops every earlier ``alter``, so each operating point is found and checked at the load of the analysis that follows it. After each operating point ``VOUT``, ``VFB``, ``VGATE``, ``VREF`` and ``VPRE`` are held between -0.5 V and the input plus 0.5 V. A point outside is rerun once with ``nodedamping``, and a second miss prints an Error line, so the run gives no figure instead of a false one. ``.option optran`` is set so that a failed operating point is reported as such instead of being replaced by a short transient.

The check reads only the nets that the top cell labels. An extracted netlist keeps the names of inner nets only where LVS matched them, and under a layout fault only the top cell's labels, and ngspice stops on a vector that does not exist, which would void the run (fifth review, V1). It read the bandgap's tap ``TA`` in place of ``VPRE`` before. A copy of the decks that printed every node after each check (``python3 doc/runs/rails_nodes.py``) was run with ``signoff sim`` on the eight benches that check the rails, at every corner and condition of their rows and with the 120 mismatch samples of ``dc``, at commit c374922. Of its 535 checks one failed, the first operating point of ``dropout`` at ss and 125 C, with ``VFB`` and the feedback string at up to 2.3 kV, and its rerun with ``nodedamping`` passed. No check passed while any node, inner ones included, lay outside the rails. ``tests/test_ldo_decks.py`` reads the netlisted decks and fails on an inner net in the check, on a net of the five left out, on an operating point that the check does not follow, and on a load changed between an operating point and its analysis.

Benches
-------

The benches are xschem testbenches under ``benches/``, netlisted by ``make benches`` to ``build/bench/`` and entered in ``signoff/ldo.toml``. Each holds the LDO with ``VSENSE`` on ``VOUT`` (the loop bench opens it with its probe), 1 uF with 10 mOhm ESR and a current load on ``VOUT``, and starts its operating point from ``benches/ldo_nodeset.spice``, which ``signoff/ldo.toml`` includes.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Bench
     - Prints
     - Method
   * - ``ldo_dc``
     - ``vout`` at no load and at 10 mA, ``vref_v``, ``vpre_v``
     - two operating points
   * - ``ldo_dropout``
     - ``dropout_mv``
     - the input is bisected between 2.3 and 3.3 V at 10 mA, eleven steps to 0.5 mV, for the point where ``VOUT`` is 2 % below its value at 3.3 V; ``dropout_mv`` is the input less ``VOUT`` there
   * - ``ldo_line``
     - ``line_mv_per_v``
     - operating points at 2.8 and 5.5 V input at 1 mA
   * - ``ldo_iq``
     - ``iq_ua``
     - the current of the input source at no load
   * - ``ldo_reference``
     - ``drift_ppm_per_c``
     - ``VREF`` over a temperature sweep from -40 to 125 C, box method
   * - ``ldo_loop``
     - ``pm_deg`` at 0.1, 1 and 10 mA, ``pm_no_load_deg``
     - a loop probe between ``VOUT`` and ``VSENSE`` (Tian's method, a voltage and a current injection run from 0.1 Hz to 1 GHz at 40 points a decade for each load, each from its own operating point); ``python3 -m ustile.post.loop`` reads the two runs' files and prints the least margin of the 0 dB crossings, and voids the run where the gain never crosses
   * - ``ldo_load_step``
     - ``undershoot_mv``, ``dip_first_mv``, ``dip_last_mv``, ``rise_mv``
     - a transient from the operating point at 0.1 mA: 10 mA at 20 us, 0.1 mA at 120 us and 10 mA again at 320 us, each edge 1 us, to 420 us with a time step of at most 0.2 us; each dip is read from ``VOUT`` just before its step, ``undershoot_mv`` is the larger and ``rise_mv`` is the rise after the release; a run whose output is not within 0.1 V of 2.5 V before the first step prints an Error line
   * - ``ldo_startup``
     - ``vout`` at no load and at 10 mA
     - a transient from the operating point at 0 V input with the input ramped from 0 V to ``{vdd}`` in 100 us, read at 1.1 ms
   * - ``ldo_stress``
     - ``thin_oxide_max_v``
     - a transient from the operating point at 0 V input: the input ramps to ``{vdd}`` in 100 us, falls to 2.8 V in 1 us at 400 us and steps back to ``{vdd}`` in 1 us at 700 us, to 900 us with a time step of at most 0.1 us; ``python3 -m ustile.post.stress`` takes every nfet_01v8 from the run's netlist and prints the largest voltage across any pair of its drain, gate, source and body, and voids the run when the netlist holds none or the raw file lacks a terminal's node
   * - ``ldo_psrr``
     - ``psrr_db`` at 1 and 10 mA
     - 1 V of AC on the input, ``-db(v(vout))`` at 10 kHz
   * - ``ldo_noise``
     - ``noise_uv``
     - ``.noise`` at ``VOUT`` from 10 Hz to 100 kHz at 1 mA, integrated

No bench reads a device by name. Signoff renumbers the devices of an extracted netlist, and extraction lists every finger as a device of its own, so a device probe (``@m...``) stops the run on the extracted netlist and voids every figure of its bench. The start-up branch current, the one figure read that way, is read on the schematic alone (section Start-up branch).

Loop
----

The ``loop`` bench opens the main loop between ``VOUT`` and ``VSENSE``, so the probe sees the pass device, the output capacitor and the load on one side and the feedback string on the other. The crossover and margin of each load in the run of section Figures on the schematic are these (18 conditions a load).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Load
     - Crossover (kHz)
     - Margin (deg)
     - Least margin at
   * - 0.1 mA
     - 6.9 to 15.6
     - 60.2 to 80.3
     - ff, 125 C, 2.8 V
   * - 1 mA
     - 39.9 to 98.6
     - 82.5 to 84.2
     - ff, 125 C, 2.8 V
   * - 10 mA
     - 55.1 to 310.1
     - 72.3 to 87.6
     - ss, -40 C, 5.5 V
   * - no load
     - 0.44 to 1.95
     - 27.1 to 79.7
     - tt, 125 C, 2.8 V

Every condition crosses 0 dB once. The crossovers lie near the budget of about 8 kHz at 0.1 mA and 150 kHz at 10 mA (*ustile architecture*, section Loop). At no load only the feedback string and the hold's share load the output, the output pole falls below the zero of Rz and Cc, and the margin at 2.8 V input is 27.1 to 33.9 degrees at every corner and temperature, as the architecture's model foresaw (23 to 32 degrees). At 5.5 V it is 61.4 to 79.7 degrees. The stretch row ``phase_margin_no_load`` is therefore missed at 2.8 V.

Load steps
----------

The ``load_step`` bench runs the sequence that the second and third reviews asked for (S2 and T3). After the release to 0.1 mA the output rises 6.5 to 20.9 mV, below the pull-down's threshold of about 50 mV, and the last step comes 0.2 ms later, before the output has settled back. At 2.8 V input and 125 C that last dip is the larger (40.5 mV at ff against 24.9 mV on the first step, 40.2 mV at tt and 37.4 mV at ss), because the pass gate has risen towards ``VIN`` meanwhile (at ff it sits at 2.42 V before the last step against 2.10 V before the first), so it must travel further. Everywhere else the two dips differ by less than 2 mV. The worst dip of this sequence leaves 9.5 mV to the limit. A step about 0.1 ms after the release starts while the output is still above its level, so its dip, read from the output just before the step, is larger. With the res_xhigh_po temperature coefficient applied, which these runs leave out (``ustile:study:resistor_tc``), such a step misses the limit at tt and ff, 125 C and 2.8 V. ``doc/ldo_load_step.png`` shows the worst run.

Start-up
--------

The ``startup`` bench ramps the input from 0 V and starts from the operating point at 0 V input, where every node of the block is at 0 V. At 10 mA the current-source load draws its current through the junctions on ``VOUT`` before the input rises, so ``VOUT`` starts near -1.1 V there. The soft start brings ``VOUT`` up without overshoot in every run, and at 1.1 ms it reads 2.4768 to 2.4994 V, still rising by up to 9 mV towards its operating point (2.4853 V at ss, 125 C and 2.8 V at 10 mA, where the reading is lowest). The start-up injector MINJECT carries at most 6.4e-4 nA at the end (ff, 125 C, 5.5 V), and 9.1e-8 nA at tt, 27 C and 2.8 V, the same as at the final operating point (section Start-up branch).

The bench first ran with ``uic``. ngspice then took the nodeset that ``signoff/ldo.toml`` includes as the initial state, so ``VOUT`` started at 2.5 V on the output capacitor and the row read a recovery, not a start-up (2.4853 to 2.5018 V). The figures above are from the corrected bench, in the run of section Figures on the schematic. ``doc/ldo_startup.png`` shows the start-up at tt, 27 C and 5.5 V.

Start-up branch
---------------

``python3 -m ustile.startup_branch`` reads MINJECT's drain current, the current that the start-up path leaves at the end of a start-up and at the final operating point, on the schematic. It adds the device probe to the netlisted ``startup`` and ``dc`` decks after each reading of ``VOUT`` and runs them as signoff runs the schematic: the same model library, netlist (``build/netlist/ldo.spice``), nodeset and start-up file, one thread a run. ``startup`` runs at the 18 conditions of the startup row, ``dc`` at the 18 conditions of the vout row and at tt, 27 C and 3.3 V, with 30 mismatch samples there (seeds 1 to 30). A run that fails or prints no figure is listed, and the command then exits with 1. Both decks run unchanged on a stand-in whose injector has another name, as an extracted netlist gives it, while the probe then stops the run (``tests/test_ldo_dynamics.py``). ``tests/test_startup_branch.py`` holds where the probe goes, the conditions and one run of the final operating point at tt, 27 C and 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 40 12 22 26

   * - Reading
     - Values
     - Range (nA)
     - Largest at
   * - 1.1 ms after the ramp (``startup``)
     - 36
     - 3.6e-12 to 6.4e-4
     - ff, 125 C, 5.5 V
   * - final operating point (``dc``), at the vout row's conditions and at tt, 27 C, 3.3 V
     - 38
     - 3.6e-12 to 6.4e-4
     - ff, 125 C, 5.5 V
   * - final operating point over 30 samples at tt, 27 C, 3.3 V
     - 60
     - 8.5e-8 to 1.4e-7
     - sample 9

The figures are from its run at commit c374922, 67 runs in 227 s on three cores. The current does not depend on the load, and at each condition its reading 1.1 ms after the ramp lies within 0.1 % of the final operating point's, so the start-up path has let go by then. At tt and 27 C it is 9.1e-8 nA at 2.8 V, 1.1e-7 nA at 3.3 V and 1.4e-7 nA at 5.5 V. The largest, 6.4e-4 nA, is less than a millionth of the core's branch current (747 nA at tt and 27 C), against the 3 mV term of the accuracy budget (third review, T5). The ``VOUT`` readings of the run equal those of signoff's run of the same decks.

Stress
------

The ``stress`` bench reads every terminal pair of the two nfet_01v8 devices, the bandgap op amp's input pair MPAIRA and MPAIRB, over the input ramp, a fall from 5.5 to 2.8 V and a step back to 5.5 V. The largest voltage is 1.151 to 1.223 V, between the drain and the body of MPAIRB, during the step back to 5.5 V at every corner and temperature.

The first schematic had no capacitor on the pair's drains, and its stress runs read 3.64 V (tt), 3.69 V (ss) and 3.61 V (ff) at -40 C, 63 to 68 us into the ramp, with ``VIN`` near 3.5 V and ``VPRE`` near 2.1 V. In about 1 us ``DB`` rose from 1.24 V to 3.6 V, above every net that it touches, and came back. Saved device currents showed why. The cascode MCASCODEB sits 0.83 V below its gate at that point, which at -40 C leaves it nearly off, and signoff's netlist of the schematic gives the devices no diffusion areas, so the drain's own capacitance is about 10 aF. The kit's model meanwhile moves the 150/10 pair's drain charge with its gate at about -2 pF (``cdg``), so the small fall of ``TA`` at that moment set the voltage of a node with almost no capacitance of its own. A shorter time step (0.02 us), ``method=gear`` and tighter tolerances gave the same peak. With the xschem netlist, which carries diffusion areas, the peak from the operating point at 0 V input was 3.94 V, so the drain junctions alone do not hold the node. One cap_mim_m3_1 unit from each drain to ``GND`` (CDA and CDB) brought every run to at most 1.22 V. With the capacitors, the xschem netlist's runs at -40 C and 5.5 V (own runner, signoff's deck and start-up file) read 1.203 V at tt and 1.187 V at ss. A layout's wiring adds capacitance of its own, but the drains no longer depend on it.

The bench starts from the operating point at 0 V input, in which every node lies within 1 nV of 0 V. With ``uic`` ngspice would start from the included nodeset instead (section Start-up), and with the diffusion areas of the xschem netlist it put up to 2.7 V on ``DB`` within the first 0.1 us.

Supply rejection and noise
--------------------------

The ``psrr`` bench reads 25.5 to 29.6 dB at 1 mA and 21.6 to 29.7 dB at 10 mA, against the stretch row's 40 dB. At 10 kHz the loop gain is only 12 to 20 dB at 1 mA (crossovers of 40 to 99 kHz), and the rejection cannot exceed it by much, so the row would need several times the loop bandwidth. The ``noise`` bench reads 260 to 307 uV from 10 Hz to 100 kHz at 1 mA (stretch row, no limit).

Run time
--------

CI must end within 60 minutes on two cores, and the LDO's share is 45 minutes (*ustile architecture*, section CI; fifth review, V3). Each run of the ``startup``, ``load_step`` and ``stress`` benches that signoff wrote (``load_step`` and ``stress`` at commit 2481e07, ``startup`` at d289481, decks unchanged since) was run again alone on one pinned core, with signoff's deck and start-up file and one ngspice thread, while other jobs used the other cores. The wall times include loading the models (about 4.5 s a run).

.. list-table::
   :header-rows: 1
   :widths: 16 18 14 14 14 24

   * - Bench
     - Runs the rows need
     - tt (s)
     - ss (s)
     - ff (s)
     - All runs, one thread
   * - ``startup``
     - 18 (36 transients)
     - 18.8
     - 19.7
     - 19.2
     - 346 s (15.9 to 22.3 s a run)
   * - ``load_step``
     - 18
     - 10.0
     - 9.4
     - 7.8
     - 164 s (7.1 to 15.9 s a run)
   * - ``stress``
     - 9
     - 35.3
     - 35.6
     - 35.6
     - 319 s (30.7 to 41.4 s a run)

Each corner's figure is the mean of its six (``stress``: three) conditions. The 63 transients take 829 s on one thread, about 7 minutes on two cores. A schematic start-up transient of 1.1 ms takes about 6 to 9 s, against the 167 s of the architecture's synthetic deck of about the LDO's size with 2,000 RC elements. The whole ``signoff run signoff/ldo.toml`` took 166 s on 8 cores and 545 s (9.1 minutes) pinned to two cores (``taskset -c 0,1``), both at commit a0c52a3 on an otherwise idle machine but for a 12 s test run during the second.

The extracted netlist of step 7 is not built, so its time is projected. If each extracted transient is as much slower than the schematic as the synthetic deck is (about 19 to 28 times), the 63 transients need 4.4 to 6.4 hours on one thread and 2.2 to 3.2 hours on two cores, far beyond the 45 minutes. If extraction makes them three times slower than the schematic, they need about 41 minutes on one thread and 21 minutes on two cores, inside the share with the dc, loop and ac benches. Step 7 times one extracted run of each bench before the table is set. The benches are already short where that keeps their meaning: ``load_step`` starts from the operating point at 0.1 mA instead of simulating its settling, and ``stress`` bounds its time step to 0.1 us over the whole 900 us, where a bound near the four edges alone is the first shortening to try in step 7.

Probes on copies
----------------

Two design faults must be caught on the schematic. Each is a patch under ``tests/cases/`` whose first lines say that it is a deliberate test bug, and ``make probes`` applies each to a copy of the tree in ``build/probes/``, runs its bench with ``signoff sim`` at every corner and condition, and fails unless the row is missed. The ``[[fault]]`` entries of ``signoff/ldo.toml`` get their own patches with the layout.

.. list-table::
   :header-rows: 1
   :widths: 22 20 28 30

   * - Probe
     - Row
     - Range read
     - Verdict
   * - Cc cut to a tenth (nine units of 9.49 x 9.49 um, 1.68 pF at tt)
     - ``phase_margin``
     - 22.6 to 73.4 deg, least at 0.1 mA, ff, 125 C, 2.8 V
     - missed at all 18 conditions
   * - pass device at a quarter width (200/0.5 in 20 fingers)
     - ``dropout``
     - 358 to 589 mV, greatest at ss, 125 C
     - missed at all 9 conditions

With Cc cut to a tenth the least margin at tt and 27 C is 32.2 degrees at 2.8 V and 33.5 degrees at 5.5 V, close to the 31 to 32 degrees of the architecture's small-signal model (*ustile architecture*, section Loop). The shrunk units keep more perimeter than area, so they hold 10.2 % of Cc rather than 10 %.

Local loops
-----------

The pre-regulator and the bandgap op amp each close a loop of their own. ``python -m ustile.loops`` breaks each with a loop probe at every corner and temperature, at 2.8, 3.3 and 5.5 V input, and with and without 30 pF added on ``VPRE`` for the layout, and writes ``doc/ldo_loops.rst``. The least margins of that page's run are these.

.. list-table::
   :header-rows: 1
   :widths: 25 35 20 20

   * - Loop
     - Condition
     - Margin (deg)
     - Crossover (kHz)
   * - pre-regulator
     - ff, -40 C, 5.5 V, 30 pF on ``VPRE``
     - 70.3
     - 168.8
   * - bandgap op amp
     - ff, -40 C, 5.5 V, 30 pF on ``VPRE``
     - 54.0
     - 46.6

At 2.8 V and -40 C (tt and ss) M1 is cut off, and the pre-regulator's loop gain peaks at -3.1 and -7.3 dB without crossing 0 dB. The loop check gives such a run no passing figure, so these four runs are a listed miss, and the strict expected failure ``test_prereg_at_the_bottom_of_the_input_range_holds_45_degrees`` in ``tests/test_ldo_loops.py`` keeps it in.

Second figures
--------------

``tests/test_ldo_figures.py`` runs the ``ldo_dc`` and ``ldo_iq`` decks at tt, 27 C and 3.3 V on the project's own runner (signoff's start-up file, one thread a run), and 30 mismatch samples of ``ldo_dc`` there with seeds 1 to 30, and compares each figure with a second one. The figures below are from a run of its deck and runner functions at the commit that added this section, in which all 30 samples ran and read 2.4822 to 2.5126 V. In the same run the start-up branch carried 1.1e-7 nA at the nominal point and at most 1.4e-7 nA in any sample, read through the device probe that the ``dc`` deck then held. The same point and seeds now belong to the run of section Start-up branch, on signoff's netlist of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bench
     - Second figure
     - Band
   * - quiescent current
     - 28.14 uA
     - 28.1 uA, the sizing's current table
     - 0.8 to 1.25 times
   * - ``VOUT`` at no load
     - 2.5006 V
     - ``VREF`` x 55/27 = 2.5010 V
     - 0.5 %
   * - 3 sigma of ``VOUT`` over 30 samples
     - 20.3 mV
     - 23.6 mV, the sizing's root-sum-square of the mismatch terms
     - 0.6 to 1.5 times

The sizing's table held 26.7 uA before the bias block and the start-up release were sized, and the bench read 28.14 uA against it as well. One tap off in the string moves ``VOUT`` by 3.7 %, outside the 0.5 % band. The root-sum-square takes each term at its worst temperature, so it lies above the spread at 27 C.

``tests/test_ldo_dynamics.py`` does the same for the transient and ac benches, each at one point at 2.8 V input, on the xschem netlist with its diffusion areas. It also runs the ``load_step`` and ``startup`` benches' own measurement lines on stand-in outputs in ``tests/cases/``. The start-up branch is read from the ``startup`` deck with the probe that ``python3 -m ustile.startup_branch`` adds. The figures are from its run at the commit that added them, and the start-up branch's from its run at c374922.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Figure
     - Bench
     - Second figure
     - Band
   * - ``pm_deg`` at 0.1 mA, tt, 27 C
     - 73.27 deg at 10.78 kHz
     - 74.0 deg at 10.8 kHz, the sizing's small-signal model; 74.09 deg at 11.23 kHz, the sized amplifier's stand-in run again
     - 2.5 deg, crossover within 1.15 times; twice Cc reads 80.94 deg, outside
   * - undershoot at ss, 125 C, both dips from the output before the first step
     - 27.31 and 36.17 mV
     - 26.40 and 37.45 mV, the stand-in
     - 0.8 to 1.25 times
   * - MINJECT's drain current 1.1 ms after the ramp at tt, 27 C, no load
     - 9.07e-8 nA
     - 9.52e-8 nA, MINJECT's subthreshold current scaled from MPSHIFT (the same 2/4 device, EKV inversion 2.48) by its gate drive and slope factor 1.774
     - 1.5 times
   * - ``psrr_db`` at 1 mA, tt, 27 C
     - 25.52 dB
     - 25.37 dB: the pass device's gm + gds (10.6 and 0.70 mS) into its gds and the output capacitor, and the 12 mV of ripple on ``VREFS`` times 1/beta, both over 1 + T with T = 6.18 at -107 deg from the probe files
     - 2 dB
   * - ``noise_uv`` at 1 mA, tt, 27 C
     - 284.4 uV (284.6 uV at 3.3 V in signoff's run)
     - 284.2 uV, the reference's noise at ``VREFS`` (138.8 uV) times 55/27 with the string's thermal noise
     - 0.8 to 1.25 times

The bench's own ``dip_last_mv`` there is 38.23 mV, against 37.4 mV in signoff's run, whose netlist carries no diffusion areas. The stand-in run at the committed sizes reads 37.45 mV and 74.09 degrees, not the 35.1 mV and 73.85 degrees quoted for it before this step, and the comparison uses the run. The noise is mostly the pnp's flicker noise (Q1 alone 221 uV), and no device's noise term is negative or nan in the run: the three nfet_g5v0d10v5 in their linear region (the bandgap cascodes and a soft-start load) carry 21 to 37 mV and are not the fully-on switches of the kit's trap.

Layout
------

The LDO is laid out as one top cell over a cell for each block. Each block cell is drawn by ``cells/ldo/NAME.py`` from the library's devices and primitives, wired with ``ustile/route.py``, and written to ``build/gds/NAME.gds`` with the pins of its symbol labelled on metal and a substrate tap on ``GND``. Each is a ``[[cell]]`` of ``signoff/ldo.toml`` with the block's own schematic netlisted alone (``build/netlist/NAME.spice``), so DRC, LVS and extraction judge it before the top cell exists. ``bias`` and ``softstart`` are drawn. ``bandgap``, ``error_amp``, ``hold``, ``prereg``, ``output`` and the top cell are not drawn yet (steps 7b to 7d of the architecture), so ``ldo`` keeps ``layout = ""``.

The figures below come from ``signoff run signoff/ldo.toml`` at commit 7b6edd1 (the area is signoff's ``area_um2``, the wiring its ``wiring_fF`` of the ``rc`` extraction).

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 14 26

   * - Block
     - Extent
     - Area
     - Wiring
     - DRC, LVS, PEX
     - Geometric check
   * - ``bias``
     - 324.1 x 16.8 um
     - 5,456 um2
     - 475 fF
     - pass, pass, pass
     - ``GEOMETRY PASS bias`` (2 matches, 7 devices, 1 ring)
   * - ``softstart``
     - 61.3 x 181.6 um
     - 11,140 um2
     - 712 fF
     - pass, pass, pass
     - ``GEOMETRY PASS softstart`` (2 matches, 3 devices)

``bias`` (``doc/bias_layout.png``) holds two rows. The upper row is the pmos mirror, 42 fingers of 1.5/6 with one dummy at each end, whose pairs of fingers around a shared drain run ``BABDBCBCBA B ABCBCBDBAB`` (A MPREF on ``PB``, B MPTAIL, C MPRETURN, D MPDETECT), so every group is centred on the reference within the check's 0.01 um. MPULLREF stands at its left end and MPCLAMP and MPSHIFT at its right, their n-wells merged with the row's. Below it the nmos mirror, 42 fingers of 5/2 with one dummy at each end in the pair order ``DBADBDBABD C DBABDBDABD`` (A MNREF on ``NB``, B MNTAIL, C MNHOLD, D MNPULL), sits in a closed p-tap ring on ``GND``. RBIAS lies beside the ring as two 0.35/83.19 units along x with a dummy at each end on ``GND``, and MSTART, MFOLLOW and MSHIFT stand in a column at the right. The inner nets ``PB``, ``NB``, ``D0`` and ``X`` carry labels, which the geometric check needs.

``softstart`` (``doc/softstart_layout.png``) stands the eight RSS units upright at its left and the bank of eight CSS units (2 x 4 units of 30 um, top plates strapped on met4) over the string's upper part, its ``GND`` plate a shield over the resistors. At the string's foot the load mirror row (``ABBA``, MDLOADB on ``MB`` and MDLOADA on ``DOWN``) carries the dummies that share ``MB``'s strips, and above it the comparator row ``BBAABB`` (MDETECTB on ``VFB``, MDETECTA on ``VREFS``) sits in its own n-well on ``DETECT`` with its dummies wholly on ``DETECT``. MPULLDOWN stands apart beside the rows.

The block cells hold the pins only on small pieces of metal (``H2`` on a 0.32 x 0.26 um met2 track, ``VREF`` and ``NK`` on 0.26 um met1 strips in ``bias``), so the top cell will land its wires on pads of its own. Neither block is compact yet. The space below the pmos row beside RBIAS in ``bias`` and below the CSS bank in ``softstart`` is empty, and the pmos row of 42 fingers at L = 6 um sets the length of ``bias``.
