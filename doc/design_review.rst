Design review
=============

The design review checks the architecture of the wide-input LDO and its primitives (*ustile architecture*) against the specification before the parts are built. A fault found this way is fixed in the architecture and then held by a test, a signoff row or a run.

First review
------------

The first review read the requirements and the architecture, which was changed for each finding. No limit of the specification was eased. Its figures come from the first review's decks, which are not part of the project, and a figure from an ideal or behavioural amplifier around the kit's devices is marked as such. The last column gives the step of the order of work (*ustile architecture*, section Order of work) that adds the covering test, together with the pending key under which it is listed until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 15 10

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The pnp array row held Delta Vbe within 1 % of kT/q ln 8. The kit's model alone misses that figure by 1.06 to 1.33 % at all corners and temperatures (8 against 1 at equal currents from 10 nA to 20 uA), because of its Early voltage and current-dependent beta. No layout could pass.
     - high
     - The binding row compares the drawn array with unwired kit devices in the same deck, within 0.5 %. The comparison with kT/q ln 8 became a stretch row.
     - ``primitives:spec:pnp_array_dvbe`` and the stretch row ``pnp_array_dvbe_ideal`` of ``signoff run signoff/primitives.toml`` on ``pnp_array``, and ``tests/test_pnp_bench.py``
     - met in steps 4 and 5 (commit 45aab02); the binding row reads below 2e-8 % at every corner and temperature, and the stretch row reads 1.08 to 1.33 % against its 1 % limit, so it is missed by 0.08 to 0.33 percentage points, as the finding predicts
   * - R2
     - A test cell holding only a guard ring fails signoff's LVS, which refuses a schematic without a device (taps count as wires). No pending row may cover ``lvs``.
     - high
     - Each ring test cell encloses a device that is also in its schematic. The n-well ring holds the isolated-p-well nfet_g5v0d10v5 of the pre-regulator.
     - the drc and lvs checks of ``signoff run signoff/primitives.toml`` on ``ptap_ring`` (an nfet_g5v0d10v5 inside the p-tap ring) and ``nwell_ring`` (the isolated-p-well follower inside the n-well ring), and ``tests/test_guard_ring.py``
     - met in step 2 (commit 0a3efcc)
   * - R3
     - The geometric check grouped devices by net. A mirror's fingers share their gate, and its groups could not be told apart. An end dummy on shared diffusion has a terminal on a signal net, and the rule that every terminal sits on a supply counted no dummies.
     - medium
     - Groups are named by the terminal that separates them (drain, emitter, top plate or end nets). A dummy is a device with its gate and its outer terminal on supplies. Dummies that are not fully shorted are in the schematic.
     - the items ``centroid/OUT``, ``centroid/DN`` and ``dummies/ROW`` of ``make geometry`` on the mirror and pair cells, and the group and dummy cases of ``tests/test_geometry.py`` (a finger in two groups, an unnamed group, one dummy fewer and one more at each end, a dummy with its outer strip on a signal net)
     - met in step 2 (commit 0a3efcc)
   * - R4
     - At the dropout reading point (2.75 V input, ss, -40 C) M2 at W/L = 50 and 30 to 40 uA leaves 1.77 to 1.78 V on ``VPRE``, only 15 to 30 mV above the reference's planned floor of 1.75 V. Any drop across R3 stops the reference before the pass device runs out of headroom. The headroom table was also labelled as a gate-source voltage when it gives ``VPRE``.
     - medium
     - M2 is at least 100 um wide (1.83 V at 2.75 V and 40 uA), M1 is cut off at the bottom of the input range, and the reference works from 1.70 V at ss and -40 C. The table was relabelled.
     - the ``dc`` and ``dropout`` benches swept to 2.7 V input at ss and -40 C (``ldo:spec:vout``, ``ldo:spec:dropout``)
     - added in step 6, pending as ``ldo:spec:vout`` and ``ldo:spec:dropout``
   * - R5
     - The quiescent current budget of 80 uA at tt did not close. Currents derived from the reference grow 1.57 times from tt at 27 C to ff with low resistance at 125 C, and R3's drop grows from about 0.8 to 3.0 V between 3.3 and 5.5 V input. That corner came to about 120 uA before any resistor temperature coefficient.
     - high
     - The budget is set at the worst corner (85 uA there, 53 uA at tt). Amplifier and driver bias come from ``VREF`` over a resistor, and R3 is at least 600 kOhm.
     - ``ldo:spec:quiescent_current`` at ff, 125 C and 5.5 V, and the current budget of the sizing report
     - added in steps 3 and 6, pending as ``ustile:sizing:sky130`` and ``ldo:spec:quiescent_current``
   * - R6
     - ngspice 45 ignores res_xhigh_po's temperature coefficients (tc1 = -2.47e-3/K), because the kit models the body as a voltage-dependent resistor. A 1.41 x 100 um body reads 147.75 kOhm at -40, 27 and 125 C alike. Every figure at -40 and 125 C misses the coefficient, including Iq, the Rz Cc zero and R3.
     - high
     - The limitation is stated in the architecture. Voltages are set by ratios, the sizing budgets currents with the coefficient, and a study bench applies it by hand to the iq, loop and startup benches and lists any miss. Case S1 shows that ratios alone do not protect ``VREF``.
     - ``ustile:study:resistor_tc``
     - added in step 8, pending as ``ustile:study:resistor_tc``
   * - R7
     - No accuracy budget stood behind the 30-sample output row. The bandgap op amp's offset reaches ``VOUT`` about 21 times, and a pair that just meets the primitives' mismatch row gives an output sigma of 35 to 39 mV, and the largest of 30 samples reaches 70 to 95 mV against 75 mV. Core resistors of 1.41 x 7.5 um alone gave a sigma of 8.5 mV at ``VREF`` (ideal amplifier).
     - high
     - The architecture carries an accuracy budget (*ustile architecture*, section Accuracy) with an op amp sigma of at most 0.6 mV, core resistors of at least 100 um2 and a total of 69 mV. The 30-sample run is made on the schematic before layout. Case S3 corrects the offset gain that this budget uses.
     - ``ldo:spec:vout_mismatch`` and its 30-sample schematic run
     - added in step 6, pending as ``ldo:spec:vout_mismatch``
   * - R8
     - At no load the pass device can only source current, and a start-up overshoot decays at about 5 mV/ms on 1 uF through the feedback string. A behavioural amplifier around the kit's pass device read 2.585 to 2.638 V 1 ms after the ramp against a limit of 2.575 V, with a no-load phase margin of 23 to 32 degrees.
     - high
     - The reference ramps into the amplifier (soft start), the amplifier does not wind up in dropout, and a pull-down on ``VOUT`` turns on only when ``VFB`` exceeds ``VREF`` by about 2 %. The no-load phase margin is printed as a stretch row.
     - ``ldo:spec:startup`` at no load and the stretch row ``phase_margin_no_load``
     - added in step 6, pending as ``ldo:spec:startup``
   * - R9
     - The undershoot budget left out 1/beta (the static term is 19 mV, not 9 mV) and used the 10 mA crossover for a step that starts at 0.1 mA, where the same formula gives 193 mV. At 2.8 V input the pass gate swings 0.7 to 0.9 V. An ideal amplifier around the kit's pass device gave 17 to 28 mV, worst at ss, 125 C and 2.8 V.
     - low
     - The formula was dropped. The undershoot is designed against a large-signal transient at ss, 125 C and 2.8 V, which is also the sizing's second simulation.
     - ``ldo:spec:undershoot`` and the sizing's transient comparison
     - added in steps 3 and 6, pending as ``ustile:sizing:sky130`` and ``ldo:spec:undershoot``
   * - R10
     - The geometric check failed only on a missing file or net. An expectation file with a misspelt section, or one that named nothing, printed GEOMETRY PASS.
     - low
     - The check fails on unknown keys, on zero items, and on any ring, row or group in the layout that the expectation does not name.
     - ``tests/test_geometry.py``: missing, garbled (not TOML) and empty expectation files, an unknown key at the top and in a row, a file that names no item, and an unnamed group, row and ring in the layout, each of which must fail; ``tests/test_geometry_devices.py``: the same for strings, MIM arrays and pnp arrays
     - met in step 2 (commit 0a3efcc), and for the resistor, MIM and pnp cells in steps 4 and 5 (commit 45aab02)

Second review
-------------

The second review's cases were found by reading the architecture after the first review's fixes. All four concern parts that are not built yet. Their arithmetic was recomputed by hand, and only the central number of S1 was simulated. The fix of each case is the rule that the named later step must build, and the covering row is an existing pending row. The sizing (step 3, ``doc/sizing.rst``) met S3 and carries S1's shift in its accuracy budget. S2 and S4 have their parts sized there, and their benches come with the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 38 6 7 24 12 8

   * - ID
     - Finding and failing case
     - Verdict
     - Severity
     - Rule for the later step
     - Covered by
     - Status
   * - S1
     - The core current is Delta Vbe over a resistor, and the card's coefficient makes that resistor 0.784 times its 27 C value at 125 C. The current rises 1.28 times. ``VREF`` is a Vbe plus a resistor ratio times Delta Vbe, and only the second term is set by ratios, while the Vbe follows the absolute current. By hand the shift is 34.3 mV x ln 1.28 = 8.47 mV at ``VREF``. Run by ``doc/runs/review_s1.spice`` (one pnp_05v5_W3p40L3p40 at tt and 125 C, 2.0 and 2.56 uA forced into the emitter): ``vbe_mv = 508.768``, ``dvbe_mv = 8.62546``, ``hand_mv = 8.46975``, which puts the model 1.8 % above the hand figure. At ``VOUT`` this is about +18 mV at 125 C, and about -7 mV at -40 C by hand (1.18 times the resistance). The accuracy budget already uses 69 of 75 mV. Signoff's models leave the coefficient out. ``vout`` and ``vout_mismatch`` can then pass while hot parts leave 2.425 to 2.575 V.
     - held
     - high
     - The accuracy budget carries the resistor coefficient's Vbe shift as its own span term. The mismatch terms are cut until the total fits within 75 mV, which leaves about 32 mV for their root-sum-square when the other terms stay as planned. Together with S3 this holds the op amp term to about 23 mV (sigma about 0.15 mV at the offset gain of 52) unless the core resistor term is cut as well. The coefficient study also runs the ``dc`` bench with its 30 mismatch samples and the ``reference`` bench at -40 and 125 C, and lists any miss.
     - ``ustile:review:s1_reference_tc``, ``ustile:study:resistor_tc``, ``ldo:spec:vout_mismatch``; the sizing's accuracy budget (``doc/sizing.rst``)
     - budget in step 3: the shift is simulated by scaling the sized core's resistors by the card's coefficient at each corner, 19.3 mV at ``VOUT`` at ss and 125 C, 1.3 mV over its 18 mV line while the total closes; study in step 8
   * - S2
     - After a load release from 10 to 0.1 mA the output rises about 28 mV, below the pull-down threshold of 50 mV (2 % of 2.5 V). At 0.1 mA the 1 uF output needs 280 us to fall back. The amplifier meanwhile sees 13 mV at its input, and 0.2 uA from gm1 = 15 uS charges Cc = 15 pF by about 1.7 V in the first 0.2 ms while the pass gate sits at ``VIN``. A 10 mA step 0.2 ms after the release must first undo that charge through Rz at a mid-band gain of 60, which needs about 30 mV at the amplifier's input, or about 60 mV at ``VOUT`` against the 50 mV limit. The planned bench steps only once from a settled 0.1 mA and would not see this. The 60 mV is a hand estimate and was not simulated.
     - held
     - medium
     - The error amplifier must not wind up while ``VOUT`` is above its target and the pass gate is at ``VIN``, just as it must not in dropout. The ``load_step`` bench steps the load 0.1, 10, 0.1 and 10 mA with about 0.2 ms before the last step, and prints the larger of the two dips as ``undershoot_mv``.
     - ``ustile:review:s2_windup``, ``ldo:spec:undershoot``; ``tests/test_sizing_loop.py`` runs the sequence on a transistor-level stand-in of the sized amplifier
     - sized in step 3: the first stage is clamped where the driver still carries 5 % of its pull-up, gm1 Rz is raised to 75 for the hot corners, and the stand-in dips 35.7 mV at ss and 34.9 mV at ff, 125 C and 2.8 V. On the schematic (step 6) the ``load_step`` bench of ``signoff run signoff/ldo.toml`` runs the sequence at every corner and condition: the last dip is the larger at 2.8 V and 125 C (40.5 mV at ff, against 24.9 mV on the first step) and the sequence's worst is within the 50 mV limit (``doc/ldo.rst``, section Load steps)
   * - S3
     - The bandgap op amp's inputs are taken from taps above the diodes. With ``VREF`` at 1.2 V, a hot Vbe of 0.45 V and the tap at 0.9 V, a tap passes (1.2 - 0.9)/(1.2 - 0.45) = 0.4 of the difference between the branches. The fraction is fixed by the resistor ratio and holds at all temperatures. The offset then reaches ``VREF`` 10/0.4 = 25 times and ``VOUT`` about 52 times, not 21. An op amp sigma of 0.6 mV gives about 94 mV at 3 sigma against the 38 mV budgeted.
     - held
     - high
     - The sizing computes the op amp's offset gain with the tap fraction included and sizes its input and load devices for that gain. With the planned taps the 38 mV term needs a sigma of about 0.24 mV, about six times the planned area of 500 um2 for each device. S1 needs a smaller sigma still.
     - ``ldo:spec:vout_mismatch``; the sizing's accuracy budget (``doc/sizing.rst``) and ``tests/test_sizing_bandgap.py``, which compares the linear model's offset gain with a run of the sized core with an offset source
     - met in step 3: offset gain 13.0 at ``VREF`` with the taps at f = 0.94, input sigma 0.25 mV, 19.6 mV at ``VOUT``; the 30-sample run of the LDO is step 6
   * - S4
     - Near zero core current the diodes take all of ``VREF`` and the resistors drop almost nothing. The op amp's inputs then differ by microvolts. Its offset can be 1.8 mV at 3 sigma (0.72 mV after the S3 sizing). With one sign of offset the op amp holds the core at zero current once the start-up path lets go. The plan only asks for a start-up path that cannot hold the core at zero current. The startup row carries no mismatch samples, and ``vout_mismatch`` uses operating points, which can settle in either state.
     - held
     - high
     - The start-up path keeps driving the core until ``VREF`` is close to its final value, well beyond the point where the core's input difference exceeds the worst op amp offset. The ``startup`` bench is also run over fixed-seed mismatch samples at -40 and 125 C (the locked row carries none), and any sample that misses is listed.
     - ``ustile:review:s4_startup_offset``, ``ldo:spec:startup``
     - start-up path sized in step 3 (it injects into ``VREF`` and lets go on the op amp's tail current); mismatch runs in step 8

Third review
------------

The third review read the second review's fixes with only the requirements and the architecture in hand. It ran small decks on the model library that signoff loads (``libs.tech/combined``), with an ideal op amp or amplifier around the kit's devices, and built nothing of the design. Those decks are not part of the project. The architecture was changed for each finding, and no limit was eased. Each case is listed under its own pending key until the step that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 30 18

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the architecture
     - Covered by
   * - T1
     - The op amp forces the two taps equal, so a ratio error of either tap divider acts as an offset and is magnified by 1/f like the op amp's own. At f = 0.4 a 30-sample run of the core (300 um2 resistors, ideal op amp) gave a sigma of 17.5 to 30.3 mV at ``VREF``, against 2.1 to 3.5 mV for the same core without taps. The offset gain with the current-ratio term is 28 at ``VREF``, not 25. The locked row has no statistic, so all 30 samples must hold. An Avt of 9.9 mV um read for nfet_g5v0d10v5 did not stand, since 120 diode-connected instances at W = L = 10 um gave 7.95 mV um, close to the card's 8.2.
     - high
     - Taps at f of at least 0.9 with an nfet_01v8 input pair (common mode 0.52 to 0.84 V, gate-source voltage 0.40 to 0.57 V), core resistors sized for the tapped sensitivity of 1.7 V (about 2,400 um2 each), and the accuracy budget rebuilt on the model library's coefficients and on the worst of 30 samples.
     - ``ustile:review:t1_tap_resistor_gain``, ``ldo:spec:vout_mismatch``; sized in step 3 (taps at f = 0.94, resistors from the core's linear sensitivities), and ``tests/test_sizing_bandgap.py`` holds the resistor and pnp terms against 30-sample runs of the sized core with an ideal op amp, each with mismatch on one kind of device. On the schematic (step 6), ``vout_mismatch/schematic`` of ``signoff run signoff/ldo.toml`` passes with all 240 samples of its eight conditions within the row (2.4662 to 2.5096 V, ``doc/ldo.rst``, section Figures on the schematic), and ``tests/test_ldo_figures.py`` holds the spread of 30 samples at tt, 27 C and 3.3 V against the sizing's root-sum-square (3 sigma 20.3 mV against 23.6 mV, ``doc/ldo.rst``, section Second figures)
   * - T2
     - The kit's models that signoff loads stop near L = 20 um, so the planned long loads of low gm/Id do not exist. Five 40/20 devices in series for a gm/Id of 3.8 need 1.68 V at ss and -40 C, which leaves 22 mV for the input drains above the 1.70 V floor.
     - high
     - Every MOS at L of at most 20 um. The loads take at most about 1.33 V at ss and -40 C, and their gm_p/gm_n of about 0.4 is carried in the budget.
     - ``ustile:review:t2_load_headroom``; the sizing shows the first stage at the 1.70 V floor from operating points (loads 1.23 V, 0.13 V beyond 4 kT/q on the pair's drains, 15 mV on the tail at ff and 125 C); the ``dc`` bench at 2.7 V input at ss and -40 C (``signoff sim signoff/ldo.toml dc --corner ss --schematic --at vdd=2.7,3.3 --at temp=-40``, ``doc/ldo.rst``, section Floor) reads ``VPRE`` at 1.869 V and ``VREF`` 0.19 mV above its value at 3.3 V
   * - T3
     - After a load release the pass gate sits at ``VIN``, so the last 10 mA step must move it by the whole gate-source voltage (1.77 V at ss, 125 C and 2.8 V). An ideal amplifier around the kit's pass device dipped 26.5 mV on a single step but 53.3 mV on the last step of the sequence, with or without a first-stage clamp.
     - high
     - ``VGATE`` is held one pass-replica gate-source voltage below ``VIN`` (replica at about half the feedback string's current). The same stand-in held 0.64 V below ``VIN`` dipped 38.6 mV. The sequence is run again at transistor level at ss, 125 C and 2.8 V.
     - ``ustile:review:t3_gate_hold``, ``ldo:spec:undershoot``; the hold is sized in step 3 and ``tests/test_sizing_loop.py`` runs the sequence at ss and ff, 125 C and 2.8 V. The schematic's ``load_step`` runs dip 37.4 mV at ss and 40.5 mV at ff, 125 C and 2.8 V on the last step, in the run of ``doc/ldo.rst``, section Figures on the schematic
   * - T4
     - A synthetic deck of about the LDO's size took 167 s on one thread for a 1.1 ms start-up. A start-up mismatch sweep of 120 transients would need about 340 core-minutes against the LDO's 70.
     - high
     - The start-up mismatch sweep moves to the step 8 study outside CI, with misses listed. Steps 6 and 7 time one schematic and one extracted transient of the startup and load_step benches, and the CI budget is corrected from them.
     - ``ustile:review:t4_transient_time``; the 63 schematic transients take 851 s on one thread (``doc/ldo.rst``, section Run time), and the extracted ones of step 7 are not timed yet, so the row stays open for them
   * - T5
     - Releasing the start-up path within 100 mV of the final ``VREF`` cannot be set, because a threshold detector moves 0.29 V between corners (0.877 V at ss and -40 C, 0.592 V at ff and 125 C). A subthreshold detector still carries about 3 % of its drive at the final point, about 40 mV at ``VOUT`` if it pulls on the op amp.
     - medium
     - The path injects into ``VREF`` alone and lets go on the op amp's own tail current. The startup bench prints the branch current left at the final point, which is held against a 3 mV term of the accuracy budget.
     - ``ustile:review:t5_startup_release``, ``ldo:spec:startup``; the release is sized in step 3 (at most 26 % of the tail's final current). The schematic's release senses the op amp's load current (``doc/ldo.rst``, section Parts set on the schematic), and ``python3 -m ustile.startup_branch`` reads the branch current on the schematic (``doc/ldo.rst``, section Start-up branch). At the final operating point of the ``dc`` deck it is 1.1e-7 nA at tt, 27 C and 3.3 V and at most 1.4e-7 nA over 30 mismatch samples there. 1.1 ms after the ramp of the ``startup`` deck it is at most 6.4e-4 nA (ff, 125 C, 5.5 V), as at the final operating point. The two benches printed the same figures themselves until no bench of ``signoff/ldo.toml`` read a device by name (fifth review)

Fourth review
-------------

The fourth review read the sizing before the schematic was drawn, with the requirements, the architecture and the sizing report in hand, and ran small decks of the sized pre-regulator, core and hold on the model library that signoff loads. It built nothing of the design. Both findings changed the architecture, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the architecture
     - Covered by
   * - U1
     - The pre-regulator's local loop was sized from a dc sweep alone. M2 is a follower driven from the 1 MOhm R3, so capacitance on ``VPRE`` makes a complex pole pair near the loop's crossover of 3 to 5 MHz. At 5.5 V input, 1 pF on ``VPRE`` left 5.8 to 8.6 degrees at every corner and 3 pF left -9 to -19 degrees. With 3 pF a transient oscillated at 1.77 MHz between 2.05 and 2.71 V at tt and 27 C, above the 2.6 V that the nfet_01v8 devices allow. The op amp's n-wells alone put about 1 pF there.
     - high
     - About 10 pF of cap_mim_m3_1 from M2's gate to ``GND``. The project's own loop bench breaks this loop at every corner and temperature at 2.8, 3.3 and 5.5 V input, with 30 pF added for the layout.
     - ``ustile:review:u1_prereg_loop``, ``ldo:spec:thin_oxide_stress``, ``ldo:spec:startup``; CP is six MIM units (10.9 pF), and ``python -m ustile.loops`` (``doc/ldo_loops.rst``) reads at least 70.3 degrees wherever the loop crosses 0 dB, with and without 30 pF. At 2.8 V and -40 C (tt and ss) M1 is cut off and the loop gain stays below 0 dB, which the loop check counts as no passing figure, so the row stays open. ``tests/test_ldo_loops.py`` reruns the worst case.
   * - U2
     - The CI table counted 18 start-up transients, but the locked row reads at no load and at 10 mA, so it needs 36, and the stress row adds 9. With 18 load_step runs that makes 63 transients, about 141 minutes on one core at the synthetic deck's 167 s a run.
     - medium
     - The count is in the architecture's CI section. One schematic transient of each bench is timed with these counts, and the CI table is set from those figures before layout.
     - ``ustile:review:t4_transient_time``, ``ustile:review:u2_transient_count``; one schematic run of each transient bench was timed at every condition on one thread, 851 s for the 63 transients (``doc/ldo.rst``, section Run time), which closes U2. The extracted part stays under T4

Fifth review
------------

The fifth review read the layout plan (the architecture's sections Layout and CI and the steps 7a to 7f of its order of work) before any block was drawn, with the requirements, the architecture, the schematic and its benches and signoff's own help in hand. It read the code of the geometric check and ran two small ngspice decks, which showed that a ``.nodeset`` on a node that does not exist prints a warning and is dropped, while a ``let`` on a vector that does not exist is an error. Each finding changed the architecture, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the architecture
     - Covered by
   * - V1
     - ``prereg_short`` is a layout patch, so LVS fails and a bench reaches only the nets that the top cell labels. The rails check of eight benches read the bandgap's tap ``x1.xbandgap.ta``, and on a deck without that node ngspice stops with ``RHS ... invalid``. The line run is then void, and the fault counts as a crash instead of a catch. ``pass_quarter_width`` would fare the same if its patch touched the layout alone. The nodeset's 132 inner entries are dropped with a warning in that case, and on a clean extraction the junctions of series resistors that netgen merges can lose their names as well.
     - high
     - Every check of a bench that a fault runs reads only the LDO's top-level nets, which the top cell labels. The operating point must be found without the nodeset's inner entries, with another convergence aid where one is needed, and never with a weaker rails check. The logs of the first extracted run are read for dropped nodeset entries, each listed with its reason, and each fault is run once on its copy before CI and must show its row's figure.
     - ``tests/test_ldo_decks.py`` reads every netlisted bench of ``signoff/ldo.toml`` and fails on an inner net such as ``x1.xbandgap.ta`` in a rails check. It also holds each check to ``VOUT`` and the instance's ``VFB``, ``VGATE``, ``VREF`` and ``VPRE``, each between -0.5 V and the input plus 0.5 V, after every operating point and with an Error line when it fails, and ``tests/test_ldo_dynamics.py`` voids the step bench's run on a stand-in whose ``VPRE`` or ``VREF`` lies 10 mV outside the rails. The benches meet it from step 7a on (``doc/ldo.rst``, section Operating points), and every binding row is met on the schematic with the new check (same page, section Figures on the schematic). The operating point without the inner entries, the list of dropped entries and each fault's run on its copy are open for step 7e under ``ustile:review:v1_fault_nets``
   * - V2
     - The geometric check failed a ring unless its hole held every device of the cell, allowed one closed shape for each net and layer, and failed on any MOS row, string or MIM array that the expectation did not name. On ``output`` the 57 string bodies lie outside the pass device's rings, and on ``bandgap`` the 32 load fingers, the cascodes, the start-up devices and seven MIM plates lie outside its ring. The top cell holds about 20 rows that no expectation names. No block could pass.
     - high
     - A ring of a block names the groups and devices that its hole must hold, several rings may share a net, and devices that match nothing are listed by net. The top cell places the block cells unchanged and is not checked again.
     - the block expectation of step 7a (``doc/geometry.rst``) and ``tests/test_geometry_block.py``: a device just outside its ring fails, a matched row that the expectation does not name fails, also when it is named as devices, and two named closed rings on one net pass. ``make geometry`` runs the check on ``bias`` and ``softstart`` from step 7a, and on each other block with the block in steps 7b to 7d
   * - V3
     - The rule of three times the schematic's time counted only the transients. Extraction slows the dc, AC and mismatch runs too, so three times the schematic's 545 s on two cores is 27 minutes for the benches alone. That left 8 of the 35 minutes for two DRC decks, LVS and extraction of eight layouts, and for four fault copies, each extracted again and run on its row (9 line, 9 dropout and 18 loop runs).
     - high
     - The LDO's share of CI is 45 minutes and the primitives' 5 (69 s measured). Step 7b times the extracted bandgap inside the schematic LDO with ``rc`` and with ``c``. Step 7e runs the whole configuration with its faults pinned to two cores and sets the CI table, the extraction mode and any shortening from ``report.json`` before the rows enter CI.
     - ``ustile:review:t4_transient_time``; open for the timing runs of steps 7b and 7e. The share is carried into ``doc/ldo.rst``, section Run time
   * - V4
     - Step 7b held five blocks (about 40 devices, 23 MIM units, five resistors cut into series units, three expectation files and finger counts that rerun the schematic rows), and step 7c held the pass device, the string, all wiring, the first extraction and the bench repairs. Each was well over one issue of about three hours with its flow runs.
     - medium
     - Step 7 is six steps: ``bias`` and ``softstart`` with the routing and the block flow (7a), ``bandgap`` (7b), ``error_amp``, ``hold`` and ``prereg`` (7c), ``output`` and the top cell (7d), the extraction and the bench repairs (7e), and the rows in CI with the faults and the datasheet (7f).
     - the order of work (*ustile architecture*, section Order of work). The bench repairs that need no extraction were made in step 7a (V1 and the two benches' defects below)

Two minor findings changed the architecture's text. A MIM bank can stand only over resistors of its own block, which saves about 6,000 um2, so that cannot bring the area estimate of 0.13 mm2 near the 0.1 mm2 of the stretch row ``area``. The row is now expected to be missed and printed, and it is not measured until the top cell exists (step 7d). The block scripts are ``cells/ldo/NAME.py``, which neither the test cells' make rule nor the geometric check's default paths reached. The architecture names the make rule for the drawn blocks and the expectation path ``cells/ldo/NAME.geometry.toml``, and both came in step 7a, the rule with the routing and the path with the block expectation (V2), where ``tests/test_geometry_block.py`` holds that the check finds a block's expectation under ``cells/ldo``.

The same reading noted two defects of the benches, both mended in step 7a and held by ``tests/test_ldo_decks.py``. The ``loop`` and ``psrr`` benches found their operating point and ran the rails check at the netlist's load and only then altered the load, and ``reset`` drops an earlier ``alter``, so the check guarded another operating point than the one analysed. Both now alter the load after the ``reset`` and before the ``op``, as the ``dc`` bench did, and so does the ``noise`` bench, whose load did not change. The test fails on an analysis at another load than its checked operating point and on a load altered between an operating point and the next ``reset``. The ``dc`` and ``startup`` benches read the start-up branch current through a device probe of MINJECT, which an extracted netlist renames, and in the review's copy of the schematic netlist with every MOS split into its fingers the whole ``startup`` run was void. No bench of ``signoff/ldo.toml`` now reads a device by name, and ``python3 -m ustile.startup_branch`` reads the branch current on the schematic (``doc/ldo.rst``, section Start-up branch).
