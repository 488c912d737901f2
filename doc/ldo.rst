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
     - Q1 and eight Q8 units of the 3x3 pnp array, the branch strings RA and RB of 17 units of 5.73/123.94 with taps one unit below ``VREF`` (f = 0.94), and R1 as five series by three parallel units. The op amp has an nfet_01v8 input pair (150/10), thick-oxide cascodes, pfet loads (160/20) and MOUTPUT (18/2) driving ``VREF``, with CM (five MIM units) from its output to ``VREF``. MINJECT and MSENSE form the start-up path.
     - ``VPRE``
   * - ``bias``
     - ``VREF`` over RBIAS (1.23 MOhm) sets 1 uA, which a pmos and an nmos mirror copy to the error amplifier's tail, its first-stage clamp, the bandgap op amp's tail, the gate hold, the driver's pull-up and the soft start's comparator.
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
     - RSS (eight units, 10 MOhm) and CSS (eight MIM units, 14.5 pF) from ``VREF`` to ``VREFS``, the error amplifier's reference input, and a comparator that turns on MPULLDOWN on ``VOUT`` when ``VFB`` exceeds ``VREFS`` by about 2 %
     - ``VIN``

Parts set on the schematic
--------------------------

The parts below were set with operating points of the schematic. The sizing derives each of them as well (``doc/sizing.rst``), and where a derivation asks for another value, the schematic's value is kept and the sizing report lists both. The currents of the table are read from the ``dc`` bench's deck at tt, 27 C and 3.3 V, at no load, with the device currents printed.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Branch
     - Devices
     - Current
   * - reference
     - MFOLLOW into RBIAS, MPREF
     - 1.00 uA
   * - level shift of ``VREF``
     - MPSHIFT into MSHIFT
     - 249 nA
   * - error amplifier tail
     - MPTAIL (11 fingers of MPREF's 4)
     - 2.75 uA
   * - first-stage clamp
     - MPCLAMP into MCLAMPREF and MCLAMPREPLICA
     - 253 nA
   * - nmos mirror reference
     - MPRETURN into MNREF
     - 1.03 uA
   * - bandgap op amp tail
     - MNTAIL into ``SINK``
     - 1.99 uA
   * - gate hold
     - MNHOLD through MSHIFT and MREPLICA
     - 261 nA
   * - driver pull-up reference
     - MNPULL into MPULLREF
     - 2.10 uA
   * - driver pull-up
     - MPULLUP (5 fingers of MPULLREF's 1)
     - 10.2 uA
   * - soft-start comparator tail
     - MPDETECT
     - 500 nA
   * - start-up release sense
     - MSENSE into RSTART
     - 393 nA
   * - start-up injector
     - MINJECT into ``VREF``
     - 0.1 fA

**Bias.** MFOLLOW's source sits one gate-source voltage of MSHIFT above ``VREF``, and the two run at the same current density, so RBIAS sees ``VREF`` and carries ``VREF``/RBIAS. MSTART, from ``VIN`` with its gate on ``VPRE``, lifts the shift node when the mirror carries nothing and is off once it conducts (0.8e-24 A at the operating point). The pmos mirror is built of 2/4 fingers at 0.25 uA each, and the nmos mirror of 5/2 fingers at 0.125 uA each, so every output is a whole number of fingers.

**Pre-regulator compensation.** CP is six MIM units, 10.9 pF, from M2's gate to ``GND``. The local loops page (``doc/ldo_loops.rst``) gives its margins.

**Bandgap op amp.** CM is five MIM units (9.1 pF) from the op amp's output ``OA`` to ``VREF``, inside the 5 to 20 pF that settled in the sizing's stand-in. The thick-oxide cascodes MCASCODEA and MCASCODEB have their gates on ``VPRE``, so the nfet_01v8 pair's drains stay one threshold below ``VPRE`` whatever the output stage does (0.92 and 0.93 V at ss, -40 C and 3.3 V). The cascodes take no headroom from the loads, which hang from ``VPRE`` above them.

**Start-up.** MINJECT, a pfet from ``VPRE``, pushes current into ``VREF`` while its gate ``SU`` is low. MSENSE copies half of a load's current of the op amp into RSTART (5 MOhm), so ``SU`` rises to ``VPRE`` once the op amp carries its tail current, and MINJECT lets go. At the operating point MINJECT carries 0.1 fA at tt and 27 C, and 3 fA at ss and -40 C.

**Soft start.** RSS and CSS make a time constant of about 145 us between ``VREF`` and ``VREFS``, which passes the overshoot of ``VREF`` towards ``VPRE`` during the input ramp (25 to 40 us in the sizing's stand-in) to the error amplifier reduced several times.

**Pull-down.** The comparator's input devices are of 1:2 width (MDETECTA on ``VREFS``, MDETECTB on ``VFB``) over a mirror of equal devices. At balance MDETECTB takes two thirds of the tail, and ``DOWN`` sits low. The currents cross when ``VFB`` exceeds ``VREFS`` by n kT/q ln 2, about 25 mV or 2 % in weak inversion, and then MPULLDOWN sinks current from ``VOUT``. At the operating point the pull-down carries 2.3 pA.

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

``signoff run signoff/ldo.toml`` holds every row on the schematic at tt, ss and ff and at each condition of the row. The table gives its run on 8 cores at the commit that added this section (23 s in all). Every run of every bench gave a figure.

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
     - 2.4662 to 2.5096 V (240 values)
     - 2.4662 V at tt, 125 C, 2.8 V, sample 17
   * - ``dropout``
     - at most 300 mV
     - 88.8 to 150.2 mV
     - 150.2 mV at ss, 125 C
   * - ``line_regulation``
     - -5 to 5 mV/V
     - -0.36 to 0.57 mV/V
     - 0.57 mV/V at ss, 125 C
   * - ``quiescent_current``
     - at most 120 uA
     - 23.4 to 38.4 uA
     - 38.4 uA at ff, 125 C, 5.5 V
   * - ``reference_drift`` (stretch)
     - at most 50 ppm/C
     - 31.9 to 35.0 ppm/C
     - 35.0 ppm/C at ss

The rows ``phase_margin``, ``undershoot``, ``startup`` and ``thin_oxide_stress`` have no bench yet.

Operating points
----------------

The kit's res_xhigh_po body resistance depends on the voltage across it, and turns negative beyond about 180 V across a segment. When the first Newton steps of an operating point start far from the answer, gmin stepping can carry the strings' inner nodes there, where ngspice either overflows the model (an Error line, which voids the run) or settles on a solution with a string node at kilovolts. Every LDO bench therefore starts from ``benches/ldo_nodeset.spice``, which ``python3 benches/ldo_nodeset.py`` writes from runs at tt at -40, 27 and 125 C and at 0, 1 and 10 mA, with the nodes that follow the input written against ``{vdd}``. Each bench sets ``nodeset_temp`` and ``nodeset_load`` to pick the nearest entry, and runs with ``reltol=1e-4``, since at the default tolerance an operating point could stop 0.5 mV from the answer. After each operating point five nodes are held between -0.5 V and the input plus 0.5 V. A point outside is rerun once with ``nodedamping``, and a second miss prints an Error line, so the run gives no figure instead of a false one. ``.option optran`` is set so that a failed operating point is reported as such instead of being replaced by a short transient.

Benches
-------

The benches are xschem testbenches under ``benches/``, netlisted by ``make benches`` to ``build/bench/`` and entered in ``signoff/ldo.toml``. Each holds the LDO with ``VSENSE`` on ``VOUT``, 1 uF with 10 mOhm ESR and a current load on ``VOUT``, and starts its operating point from ``benches/ldo_nodeset.spice``, which ``signoff/ldo.toml`` includes.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Bench
     - Prints
     - Method
   * - ``ldo_dc``
     - ``vout`` at no load and at 10 mA, ``vref_v``, ``vpre_v``, ``startup_branch_na``
     - two operating points; the branch current is MINJECT's drain current at no load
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

``tests/test_ldo_figures.py`` runs the ``ldo_dc`` and ``ldo_iq`` decks at tt, 27 C and 3.3 V on the project's own runner (signoff's start-up file, one thread a run), and 30 mismatch samples of ``ldo_dc`` there with seeds 1 to 30, and compares each figure with a second one. The figures below are from a run of its deck and runner functions at the commit that added this section, in which all 30 samples ran and read 2.4822 to 2.5126 V. In the same run the start-up branch carried 1.1e-7 nA at the nominal point and at most 1.4e-7 nA in any sample.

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
