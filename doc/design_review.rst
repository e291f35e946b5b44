Design review table
===================

Each finding of the plan's design review has a row here, with what was done about it and what shows it. A row stays open until the part that covers it is built and its check runs in CI. The open rows name that part, and each one also stands on ``signoff/pending``. Cases from the second review of the plan are at the end.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 36 8

   * - Key
     - Severity
     - Fix taken
     - Covered by
     - State
   * - O1
     - serious
     - The benches measure the real output node, with the 50 fF load, the extracted wiring and the harmonics that the bank sees. The harmonic-sum model is ``equations.bank_load_ohm``, with the node capacitance split into its output and bank sides and the series C_C. It reduces to the article's R_N with no node capacitance, reproduces this finding's case (407 against 544 ohm), and is held against the article's RLC form, an exact solution of the resistive bank and transients of a bank alone at 1.5 and 0.4 GHz (``doc/equations.md``).
     - ``tests/test_equations.py``, ``tests/test_bankcheck.py`` (transients at 1.5 and 0.4 GHz with the ideal LO and at 1.5 GHz with the bench LO, within 1 dB), ``make bankcheck`` outside CI, and the twotone bench on the extracted netlist at every corner and band point (``signoff run``). The sizing flow predicts with the switched form of the same bank (``kranpath.stage``), and CI compares its predictions with the extracted figures at every corner and band point (``kranpath.prediction``, failing over 2 dB; ``doc/prediction.md``). The equations' own proof against ngspice is ``kranpath:proof:equations``.
     - closed
   * - O2
     - serious
     - The sizing flow (``kranpath.sizing``, ``doc/sizing.md``) sizes the pair, cascode, R_D, C_IN, switches, C_C, C_F and RAS together, scores every candidate at every corner and band point against every gain and selectivity row, and checks its best candidates' own operating points.
     - ``tests/test_sizing.py``, the record's predicted misses, and the spec rows of ``signoff run`` on the extracted block. The rows it misses stand on ``signoff/pending``.
     - closed
   * - O3
     - serious
     - The path capacitors float between the same-phase nodes of the two banks, so the tank left at 80 MHz is a quarter of that of grounded capacitors of the same area. C_C is 7.8 pF.
     - ``sel_db`` at every corner and band point on the extracted netlist. The sizing flow sizes C_F and C_C with the switched model of the whole node, blocker included.
     - closed
   * - O4
     - moderate
     - Three in-band tones at -5, +2.5 and +7.5 MHz, whose images miss each other, and a quadratic fit of 1/\|A_V\|^2 that gives the gain at f_LO. The fit is exact for a first-order bank only. With R_D beside the bank and C_C in series it reads low when the tones lie outside the bank's bandwidth (see the listed misses).
     - ``tests/test_measure.py`` (``test_first_order_bandpass`` with the peak off f_LO, ``test_unequal_gains_both_orders``), and ``make bankcheck`` for the residual.
     - open: the fit's residual error
   * - L1
     - serious
     - A current-reuse PMOS bleed carries most of the current, and a common-mode loop sets the output level at 0.66 VDD. M1 is 360 um and M3 120 um, so that every transistor keeps 50 mV above V_Dsat at 1.08 V. The bleed master's sink is a resistor (RAS), which needs no headroom of its own, and the bias diode MR1 takes its source from the ground under the input pair, so the core's ground drop does not come off V_GS(M1).
     - ``tests/test_opcheck.py`` runs the schematic's operating point at all five corners and fails a transistor with less than 50 mV above V_Dsat (V_DS keeps its sign, so a reversed device fails) or a reference more than 20% away from tt. The smallest margin is 83 mV (MB6 at ss_hot). The sizing flow holds the same 50 mV at every corner on its candidates' own operating points, and keeps the common-mode loop in range (the sense side carrying 0.25 to 0.9 of its tail). The extracted block is judged the same way at every corner by the bench ``opmargin`` and its row ``op_margin_mv`` (at least 50 mV, 53.4 mV at ss_hot on MB6 in the run of ``doc/loop.md``), and ``kranpath.cmshift`` holds its output common mode within 20 mV of the pre-layout netlist's in CI (5.7 mV at most).
     - closed
   * - L2
     - serious
     - Not built. The switch width is near the selectivity optimum in the starting point.
     - The planted fault ``kranpath:fault:switch_w_halved`` and the sizing record's selectivity with W halved.
     - open
   * - L3
     - moderate
     - The locked corners set the passives against the transistors (ss with bcs, ff with wcs).
     - The five corners of every spec row. The full crossing of process, supply, temperature and passives is ``kranpath:corners:crossings``.
     - open
   * - B1
     - serious
     - The starting point was worked from ngspice operating points of each device at its own density. The gm/ID tables in ``data/gmid/`` give g_m/I_D and every capacitance at each density, at every MOS corner and temperature of the locked corners.
     - ``tests/test_gmid.py``. The sizing flow reads them for the switches' conductance along the LO and for the V_GS moves of the cascode and its replica; the stage's small-signal values come from operating points of the candidates themselves (``doc/sizing.md``).
     - closed
   * - B2
     - serious
     - Floating path capacitors (7.8 pF between the banks, 15.6 pF per side for a differential signal) plus 0.6 pF to ground per node.
     - ``sel_db`` at ss_hot, the corner with the lowest R and C. The sizing flow scores C_F at every corner with the corner's cap section; ss_hot and 1.5 GHz binds, and the row stands on ``signoff/pending``.
     - closed
   * - B3
     - serious
     - The capacitors are sized with the area in view. The bounding box is measured by ``signoff`` from the layout.
     - The ``area_um2`` row (at most 100,000 um2) of ``signoff run``.
     - closed for the default band; the retarget is ``npath_gm_low``
   * - B4
     - serious
     - Every ngspice run uses one thread (signoff's own start-up file sets ``num_threads``, and ``kranpath.spice.run`` writes it beside each deck). The twotone bench uses KLU with abstol 1 nA, a step cap of 1/66.67 of the LO period and at most 15 ps, Newton started from the schematic's operating point of its own corner, and settles for 1.5 bank time constants (591 ns a run). ``.ci/run`` prints the cost table of every twotone run from ngspice's own counts and fails a run whose operating point needed stepping. Against the bench of commit 8d5ec26 (about 180,000 Newton iterations a run) a run now takes 93,000 to 146,000, see ``doc/starting_point.md``. The band still needs about 1.26 times the 2,320,000 iterations that are 2,500 CPU s at 1.077 ms an iteration; the rest has to come from a cheaper iteration (54% device evaluation of 134 transistor fingers, 38% LU of 1,123 equations), which is layout work.
     - The cost table that ``.ci/run`` prints, ``kranpath:bench:cpu_budget`` on ``signoff/pending``, and ``doc/starting_point.md``. Budgets of the later benches are set when those benches exist.
     - open, 1.26 times over budget
   * - B5
     - moderate
     - The tables are fine in V_GS (10 mV) only, with three values of V_DS and of V_SB, at the lengths sizing uses, 3.1 MB of plain text in ten files. ``make gmid`` sweeps them again outside CI.
     - ``tests/test_gmid.py`` sweeps a slice again (within 1%), checks a lookup between grid points against a direct operating point (within 2% of g_m/I_D, one pmos point missed, see the listed misses), and the capacitances against an .ac run.
     - closed
   * - R1
     - serious
     - C_C is in every bench, in the harmonic-sum model and in the transient of a bank alone (4 pF, ``doc/equations.md``). The sizing flow sizes it with its Metal5 plate on the output, and the layout trial counts its area.
     - ``tests/test_equations.py`` (``test_coupling_capacitor_costs_selectivity``), ``tests/test_bankcheck.py``, ``tests/test_sizing.py`` (the plate by hand).
     - closed
   * - R2
     - serious
     - The starting switch width (16 um) was chosen from runs at 8, 12, 16 and 20 um. ``make bankcheck`` sweeps 4 to 48 um in the model and in transients of a bank alone: with the ideal LO both peak at 16 um at 1.5 GHz and at 12 um at 0.4 GHz, and with the bench's LO the transient's flat peak lies at 24 um (``doc/equations.md``). The sizing flow takes, for each choice of the other sizes, the smallest width within 0.2 dB of that choice's best worst-case selectivity (32 um in the band file's sizing).
     - ``tests/test_sizing.py`` and ``kranpath:fault:switch_w_halved``.
     - open until the fault is planted
   * - R3
     - serious
     - The bleed is 80 um at L = 0.2 um. Its drain capacitance is on the output node of the sizing flow's model, and its output conductance, the largest on that node, comes from the candidates' operating points. The bleed itself is a topology cell; a longer bleed was studied in the review of attempt 3 and reads -0.13 to -0.66 dB of gain for at most +0.04 dB of selectivity.
     - ``kranpath:sizing:bias`` for the bleed's size.
     - open
   * - R4
     - moderate
     - The transient starts from the operating point without uic. Settling comes from the record: the band file gives settle and lookback in units of the bank's envelope bound 4 R_D (2 C_F + C_G) (1.5 and 0.5 of 94.9 ns), and the post step fails a run whose tone amplitudes differ by more than 0.05 dB between the last window and the window one lookback earlier. The measured envelope time constants are 15 to 30 ns, and at ff_cold and 0.7 GHz the amplitudes ring for about 150 ns, which one bound of settle did not cover. ``make accuracy`` holds the bench against a run with a quarter of its step cap, twice its settle time and the default tolerances on the extracted block (within 0.015 dB at tt at all three band points, ff_cold at 0.7 GHz and ss_cold at 1.5 GHz), see ``doc/starting_point.md``.
     - ``tests/test_measure.py`` (``test_settle_limit_amplitudes``, ``test_settle_limit_record``, ``test_unsettled_record``), ``tests/test_netlist.py`` (``test_bank_time_constant``), every twotone run of ``signoff run``, and ``make accuracy`` outside CI.
     - closed
   * - R5
     - moderate
     - The locked pending list names ``npath_gm_low``.
     - ``signoff lock`` in every ``signoff run``.
     - closed

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - Case
     - What held
     - Fix and coverage
     - State
   * - 1
     - Every bench started from the operating point with VDD applied, so a bias reference that cannot start would still pass.
     - The ``startup`` bench ramps VDD from 0 V in 10 ns and in 10 us with every node discharged (uic), at every corner on the extracted netlist, and the row ``startup_us`` requires the supply current to stay within 10% of its operating point from at most 5 us after the ramp. The post step also fails a run whose operating point or settled current lies under half the designed supply current (1.785 mA), because a deck whose operating point is itself the dead state would otherwise match it. ``tests/test_startup_bench.py`` runs the deck on the schematic at tt (3.57 mA, start_us 0.40), and ``tests/test_faults.py`` shows that it fails when the deck holds the reference dead (0.44 mA in the operating point and the transient, which the check without the floor passed). The start-up branch itself is not exercised, see the listed misses below.
     - fixed for a block that does not start; the start-up branch is a listed miss
   * - 2
     - Grounded path capacitors use a quarter of the differential capacitance that the same plate area gives.
     - The path capacitors float between the same-phase nodes of the two banks, with 0.6 pF to ground per node for common mode. At 1.5 GHz in schematic runs this gave 5 to 6 dB more selectivity than grounded capacitors of about the same area, at the same gain (``doc/starting_point.md``).
     - fixed

Common-mode loop
----------------

The common-mode loop has its own bench (``cmloop``, ``kranpath/cmloop.py``) and a row of the project's own, ``cm_pm_deg`` of at least 45 degrees at every corner on the extracted netlist. The loop is cut at the vbp heads of R_BP and its gain formed from Middlebrook's double injection, with the LO held low and with LO0 held at VDD. ``tests/test_cmloop.py`` holds the arithmetic against a two-pole stand-in whose figures were worked out in closed form (20 dB, 7.930 MHz, 60.40 degrees). On the schematic the bench repeats the one-off check of the first layout (tt 14.1 dB, 17.6 MHz, 86.5 degrees). Runs of ``signoff sim signoff/npath_gm.toml cmloop``:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - DC loop gain
     - Unity gain
     - Phase margin
   * - extracted
     - tt
     - 7.2 dB
     - 7.6 MHz
     - 105.8 degrees
   * - extracted
     - ss_hot
     - -12.6 dB
     - none
     - fails
   * - extracted
     - ss_cold
     - 5.9 dB
     - 7.3 MHz
     - 111.8 degrees
   * - extracted
     - ff_cold
     - 12.4 dB
     - 11.2 MHz
     - 84.6 degrees
   * - extracted
     - ff_hot
     - -9.8 dB
     - none
     - fails
   * - schematic
     - all five
     - 8.0 to 18.3 dB
     - 10.4 to 21.2 MHz
     - 74.8 to 105.6 degrees

The loop is stable wherever it regulates. At ss_hot and ff_hot on the extracted netlist it does not regulate: the outputs sit at 0.545 V against vref at 0.706 V, MA1 is off and vbp rests on the floor that MA3 and RAS set, so the bleeds are fully on and still too weak. On the schematic the same corners sit 43 mV under vref, near the same floor. The range of the bleed (RAS against MA3) is a lever of the sizing flow. The row stands on ``signoff/pending`` as ``npath_gm:spec:cm_pm_deg``.

Since the sizing flow's second attempt the loop's mirror into vbp (MA5) is three times MA4 and the target 0.58 VDD, and the flow steps RAS until the sense side carries 0.25 to 0.9 of the tail at every corner of the pre-layout netlist. In the clean-clone CI of commit 8fc2bb4 the extracted loop reads 52.5 degrees at tt, 53.7 at ss_cold, 77.4 at ff_hot and 34.3 at ff_cold, where its gain is 22.7 dB and the unity-gain frequency 34.2 MHz. At ss_hot it still has no crossing (-4.3 dB at most), because the bleeds' supply drop takes the outputs under the pre-layout netlist's and the loop out of range there.

The bias work after the review of the block after sizing (S2, S3, S5 below, ``doc/loop.md``) took the bleed master onto the bleeds' own source rail, cut the supply paths, lengthened R_BP to 30 um for a dominant pole near 1 MHz and centred the loop's range with RAS. The extracted loop now reads 85.3 to 95.8 degrees at the five corners, crossing unity once at 3.7 to 6.6 MHz, with the sense side carrying 0.29 to 0.83 of the tail (``cm_share``).

Review of the block after sizing
--------------------------------

The findings of ``../shared/design-review.md`` on the sized block that the bias work took up. S1 and S4 are floorplan and sizing work, still open on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 44 32 8

   * - Key
     - Severity
     - Fix taken
     - Covered by
     - State
   * - S2
     - serious
     - The bleed master MA3 stands beside the bleed row with its source on the bleeds' rail, in the layout and in the pre-layout netlist (``[wiring] bleed_vdd``, now 5.1 ohm from pin VDD to M5.s against 18.1 before). The rail reaches the supply trunk on a wide strap with via arrays, and the supply columns, the core ground trunk and the mirror row's feed were widened. RAS is stepped to centre the shares of all corners in the window.
     - The rows ``cm_share`` (0.25 to 0.9) and ``cm_out_v`` of the cmloop bench, ``kranpath.cmshift`` in CI (20 mV at every corner, 5.7 mV at most) and the row ``op_margin_mv`` on the extracted netlist, in every ``signoff run``. Figures of the run in ``doc/loop.md``.
     - closed
   * - S3
     - serious
     - R_BP is 30 um of rhigh, about 80 kohm, which puts the loop's dominant pole near 1 MHz with C_P. MA5 stays at three times MA4, because at one time MA4 the loop left its range at three corners. The sizing flow runs the cmloop bench on every candidate it verifies and refuses one under 50 degrees.
     - The row ``cm_pm_deg`` (at least 45 degrees at every corner, 85.3 to 95.8 in the run of ``doc/loop.md``) and ``tests/test_sizing.py``.
     - closed
   * - S5
     - moderate
     - MS3 takes its gate from n1, which MS1 does not drive.
     - ``make startupbranch`` outside CI, on the extraction of the run in ``doc/loop.md`` (``doc/startup.md``): with 52.7 kohm from n1 to VSS the block starts at every corner and ramp and no run hangs half on. The startup row ``startup_us`` in every ``signoff run``.
     - closed

Review of attempt 3: banks DC-coupled to a low output common mode
-----------------------------------------------------------------

The third sizing attempt (``doc/sizing.md``) proposed a complementary stage with the switches on the outputs at 0.25 to 0.3 V, to take C_C's plate and the bank node off the switched node. Before any layout the proposal and its estimate (``kranpath/dcbank.py``) were reviewed by a reviewer who had no part in them. The reviewer read ``kranpath/dcbank.py``, ``kranpath/stage.py``, the model parts of ``kranpath/sizing.py``, ``equations.bank_load_switched_ohm``, the gm/ID lookup and the parasitic table, ran ``python -m kranpath.dcbank`` on the record of attempt 2, ran variants of the same stage model in memory and read the gm/ID tables. No layout, extraction or transient was run for the review. Its verdict was that the change is not worth laying out, more firmly than the estimate shows. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 34 9 57

   * - Finding
     - Severity
     - Done
   * - The NMOS bleed at V_DS = 0.25 V has g_ds/I_D of about 1.0 /V against 0.42 /V for today's PMOS bleed, so r_out falls from 575 to about 330 ohm and selectivity by about 1.7 dB. The estimate left it out.
     - serious
     - Taken into the verdict. The corrected best case is about 14.2 / 10.6 dB at ss_hot and 1.5 GHz, so the change was not laid out.
   * - The PMOS pair at the same g_m is 2.48 times as wide, and its gate through C_IN costs about 1.5 dB of gain.
     - serious
     - Taken into the verdict, as above.
   * - The switch gap is today's, but with the source at V_CM the LO edge turns the switch on later (0.0525 of the period against 0.0443).
     - moderate
     - Taken into the verdict. ``dcbank`` keeps today's gap and says so.
   * - The bank-node bus is held at the 32 um layout's 70 fF while the switches grow to 64 to 96 um.
     - moderate
     - Named in ``doc/sizing.md``. Not modelled.
   * - Today's error amplifier cannot sense a 0.25 V common mode at ss_hot.
     - moderate
     - Taken into the verdict.
   * - The bank node's series resistance, 2.4 ohm from C_C's plate to each switch drain, is missing from R_SW.
     - moderate
     - Fixed in ``kranpath/stage.py`` (``bank_node_resistance``).
   * - Every coupling is taken to ground. OUTP to xp lies across C_C and is counted twice, and OUTP to OUTN should count twice for a differential signal.
     - moderate
     - Fixed in ``kranpath/stage.py``. The coupling across C_C adds to C_C, and the one to the other side counts twice. OUTP to c1p across the cascode is still taken to ground.
   * - A narrower cascode (+0.20 dB of selectivity at two thirds of today's width), a compact bank-node bus (+0.37 dB for half its wiring) and lower series resistance from the switches to C_F (+0.23 dB at 2 ohm) are worth about +0.8 dB together, inside today's architecture.
     - serious
     - The cascode's finger width (10, 15 or 20 um, with MC at the same width) is in the search. The search keeps the pair's margin, and with it the band file's sizing keeps 20 um. The bus and the path straps are floorplan work that is not done (listed below).
   * - LO feedthrough, headroom of the PMOS stack, the DC level of the path capacitors, a shield or a denser C_C, a flipped C_C and R_X.
     - minor
     - None needs action. A flipped C_C reads -0.04 dB, and R_X removed reads +0.05 dB.

Listed misses
-------------

These weaknesses were found and left. None of them is hidden by a passing check.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Miss
     - What was seen
   * - The start-up branch is not exercised
     - A study of the reference alone in batch ngspice (decks not kept in the repository) found no zero-current equilibrium at any corner: with p1 forced to VDD the loop still pulls p1 down with 142 pA at ss_cold and 9 nA at tt, from the off current of MB2, and the loop gain at low current is 5 to 15. The uic ramp of the start-up bench never visits the zero state either, because p1 lags VDD by 0.2 to 0.26 V. Parked in the zero state and released, the whole block without MS1 starts in 834 us at ss_cold and 9.2 us at tt, and with MS1 in 0.25 to 0.60 us. Only with an ideal test resistor that makes the zero state stable can the branch be seen working. ``make startupbranch`` runs that study on the extraction outside CI (``doc/startup.md``): with 61.4 kohm from p1 to VDD the block starts at every corner and ramp, and the copy without MS1 stays dead on the 10 us ramp but starts by itself on the 10 ns ramp at four corners, because p1 lags VDD there. The row ``kranpath:startup:branch`` carries this on ``signoff/pending`` since the locked list allows it.
   * - A sign swap of vin or vout is not caught
     - The twotone post step uses magnitudes only, so a deck that negated vin or vout would read the same figures. ``tests/test_deck_figure.py`` catches a single-ended vin (6 dB) and a missing input, not a whole sign swap, which does not change any figure.
   * - The stand-in's selectivity is small
     - The linear stand-in of ``tests/test_deck_figure.py`` has 0.89 dB of selectivity and a single pole, so a sel_db error under 0.2 dB passes and the error of the quadratic fit is not exercised.
   * - MOS fingers wider than the model card's range
     - The band file check now stops a size over the largest that the kit's PCell parameters take (10 um of gate length, 100 fingers, 100 fingers of 10 um in all, 1 mm of resistor or cmim), but it lets a MOS finger over 10 um pass, because the input pair, cascodes, bleeds, replicas and mirror rows use 16 to 20 um fingers, over the 10 um that the kit's PSP model card is fitted to. The row ``kranpath:layout:finger_width`` on ``signoff/pending`` carries it; narrower fingers add devices to every twotone run.
   * - The twotone bench is over its budget
     - About 2.9 million Newton iterations for the 23 twotone runs of one band against 2,320,000 (see B4). No solver set-up that keeps the bench within 0.03 dB of a finer run reaches it on today's extracted netlist; ``kranpath:bench:cpu_budget`` on ``signoff/pending`` has the figure of the last CI run.
   * - The bank's time constant is taken at typical sheet values
     - ``bank_tau_s`` uses rsh_rppd and cap_carea of the typical corner files at every corner; at the corners with high resistance and high capacitance the bound itself would be up to 1.21 times longer. The bound already lies 3 to 6 times above the measured envelope time constants (15 to 30 ns), and the settling check still fails a run that has not settled, so no figure depends on it.
   * - The accuracy check covers five points
     - ``make accuracy`` runs tt at 0.7, 1.1 and 1.5 GHz, ff_cold at 0.7 GHz and ss_cold at 1.5 GHz on today's extracted netlist, outside CI. Other corners, the mismatch samples and a resized block are not checked against a finer run, and the largest difference it found (0.014 dB at ff_cold, 0.7 GHz) uses half of the 0.03 dB.
   * - CPU seconds depend on the load
     - The same extracted run took 126 CPU s in a batch of seven runs on eight cores and 210 to 222 s among eighteen, so the CPU seconds of a CI run depend on how many runs share the machine. The budget is therefore held in Newton iterations, converted once at the cost of an iteration measured with the run alone (1.077 ms). That cost changes with the netlist, so the conversion has to be measured again when the layout changes.
   * - KLU's operating point rests on a first guess
     - The twotone bench runs KLU from the schematic's operating point of its corner (nodesets, one guess for each group of corners that the deck can tell apart, the ss corners sharing the mean of theirs). On the extraction of 2026-12-23 every corner converged in 10 to 12 iterations, and CI fails a run that needed stepping. A corner added to the limits file that shares supply and res section with another gets their mean, and one the deck does not know gets the tt guess; neither is checked until CI runs it.
   * - The wiring of R_B in the pre-layout netlist is taken from one extraction
     - ``[wiring] rb = "140 ohm"`` in the band file and the 10 um by which RBS is drawn short come from the extraction of commit d92c0fa (the extracted block then draws 3.58 mA at tt against the design's 3.57 mA). Nothing ties the value to a new extraction: a layout change that moves the heads or the bars of R_B needs ``make parasitics`` and the value taken again by reading the table.
   * - The input feed and the cascode node still cost more than 0.2 dB
     - In the loss split of doc/layout.md the input feed costs 0.47 dB and the cascode node 0.39 dB at tt and 1.5 GHz, against the 0.2 dB each that was aimed at. What remains is one Via2 column at the end of each gate rail (14 ohm from C_IN to the M1 gates, 14.6 ohm from C_P to the M5 gates), the coupling of gpp to gpn and xp and of gp to c1p (4.6, 3.1 and 4.2 fF), and on the cascode node the Metal1 over the 40 drain fingers and 7.4 ohm that take 12 mV of M1's V_DS.
   * - The lumped model of the loss split is a star per net
     - Each net's terminal groups get resistors to one centre, fitted to the extracted pairs, so a net whose groups lie far apart (OUTP with R_S) is modelled only roughly. All causes together read within 0.16 dB of the extracted gain and 0.07 dB of its selectivity; a single cause is not checked against anything finer.
   * - The floorplan is checked on four records
     - ``tests/test_floorplan.py`` builds the band file's record, the smallest and largest of the issue's ranges and C_F of 80 um (the first tiled size), and runs signoff's DRC and LVS on them. The eight C_F sizes of doc/layout.md were built and checked the same way once, outside the tests, and that run found a TopMetal1 spacing error at 80 um that is now fixed. Other mixes of C_F, switch width and input fingers are not built.
   * - The common-mode loop is further out of range at ss_hot and ff_hot
     - With R_B made up for its wiring the extracted block draws the design current, and the loop gain at DC fell from -12.6 and -9.8 dB to -19.9 and -16.0 dB at ss_hot and ff_hot. The bleed range is for the sizing flow (``npath_gm:spec:cm_pm_deg``).
   * - The extraction's node names change between runs of the same GDS
     - Two sign-off runs of one layout named and ordered the VDD wiring nodes differently, and with KLU's default pivot tolerance the second took 19 times the Newton iterations of the first (doc/starting_point.md, pivot tolerance). The bench now takes pivrel 0.1, with which both orders cost the same within 0.02%. Only those two orders were tried, so the iteration count of a CI run can still move with the order, and the budget row is held in iterations of whatever order that run got.
   * - A switch at the gap level is not fully off
     - At ff_hot the record's switch draws 4.2 uA with 0.25 VDD on its gate and 50 mV across it, a third of the 100 nA per square that the LO test takes as its threshold, while the next phase has started to rise. The test holds the switch under that threshold, not at zero.
   * - The harmonic sum and the article's RLC form part out of band
     - With no node capacitance they agree exactly at f_LO, but at f_LO + 80 MHz the RLC form lies 0.12 to 0.21 dB above the harmonic sum at 1.5 GHz and 0.27 to 0.73 dB at 0.4 GHz, against the 0.1 dB that the equations issue asked (``test_harmonic_sum_against_rlc_at_the_blocker``, an expected failure). The RLC tank detunes as f/f_LO - f_LO/f and the model's envelope as 2 (f - f_LO) / f_LO.
   * - The harmonic sum overstates selectivity at low f_LO
     - It leaves out the ripple that each capacitor takes in its own phase. Against the exact resistive bank it reads the blocker 0.3 to 0.5 dB low at 1.5 GHz and 1.0 to 1.5 dB low at 0.4 GHz, and against transients of a bank with kit switches and the ideal LO its selectivity is 0.2 to 0.5 dB high at 0.4 GHz (within the 1 dB asked). The switched model (``equations.bank_load_switched_ohm``) has no such error and is within 0.21 dB of those transients, so the sizing flow can check its result with it.
   * - The harmonic sum has no LO gaps
     - Against transients with the twotone bench's LO, whose phases leave 2.8% of the period between 50% crossings, nine of 28 points miss 1 dB: the blocker of 4 to 12 um switches (up to 1.67 dB, the model low) and the gain of 24 to 48 um switches (up to 1.20 dB, the model low). ``test_model_against_transient_with_the_bench_lo_narrow_switch`` holds one as an expected failure. The switched model with the gap is within 0.72 dB at every point.
   * - Figure 4(b) of the article rests on a C_S of our choice
     - The article gives no N-path capacitor for that figure, so ``make loadcheck`` sweeps C_S from 5 to 20 pF and the RX-to-TX difference with the filter on goes from 9.2 to 17.9 dB.
   * - The gm/ID lookup between V_DS grid values
     - V_DS is tabled at 0.05, 0.25 and 0.8 V. At a bleed-like pmos bias (tt, L 0.2 um, V_SG 0.655 V, V_SD 0.4 V, V_BS 0.1 V) the lookup reads g_m/I_D 2.3% low against a direct operating point (limit 2%, an expected failure in ``tests/test_gmid.py``), I_D/W 3.6% low, C_dd 6% high and g_ds 49% high, because the 0.25 V curve has barely left triode there. A fourth V_DS value would cut the g_m/I_D error to about 2.2% (a scratch study, not kept); the plan asks for three.
   * - The pre-amplifier's input impedance against equations (12) and (13)
     - Equation (13) misses the .ac run at every frequency from 0.7 to 1.5 GHz (abs(Z_in) 2.4 to 3.7 dB low, S11 10 to 19 dB low, limit 2 dB), because Z_L,A is under twice R_F. Equation (12) holds abs(Z_in) within 0.6 dB, and S11 within 0.8 dB with C_gd taken to ground but 2.23 and 2.45 dB apart at 1.3 and 1.5 GHz with the Miller factor of (14). The row ``kranpath:equations:preamp_zin`` stays on ``signoff/pending`` with these figures, and ``tests/test_preamp.py`` holds them as expected failures. The match holds at tt only (S11 about -7 dB at ss_hot), and the 200 fF load stands in for a next stage lighter than today's gm stage input.
   * - The twotone bench's quadratic fit reads the gain low
     - The three in-band tones span -5 to +7.5 MHz, wider than a bank's bandwidth, and with R_D beside the bank and C_C in series 1/\|Z_L\|^2 is not quadratic in the offset. In the bank of ``make bankcheck`` (1 kohm, 8 pF, 4 pF C_C) the fit lies 0.01 to 0.10 dB under the harmonic sum's own value at f_LO at 1.5 GHz and 0.25 to 0.51 dB under it at 0.4 GHz, and the transients follow the fit (``doc/equations.md``). A bank with a narrower band reads further low: the switched model with values near the block's (R_D 1.2 kohm, C_B 16.2 pF, C_C 7.8 pF, 170 and 60 fF on the two sides, estimated, not the record's) puts the fit 0.72 dB low at 0.7 GHz, 0.31 dB at 1.1 GHz and 0.16 dB at 1.5 GHz. The specification asks for the gain at f_LO and the bench takes it from the fit, so the sign-off figures understate it, which errs against the block and never in its favour. The sizing flow must predict the fit, not the value at f_LO, which ``kranpath.bankcheck.model`` already does. Tones nearer f_LO need a longer window, which the CPU budget does not have.
   * - The gm/ID tables are swept at 5 um fingers
     - The reference device has two 5 um fingers, while the input pair has 18 um fingers and the cascodes and bleeds 20 um. At equal current density an 18 um finger of sg13_lv_nmos (L 0.13 um, V_DS 0.25 V, tt) has 1.6 to 3.4% more g_m/I_D and a V_GS 28 to 37 mV lower than a 5 um finger, from 1 to 60 uA/um (one DC sweep of both, not kept). The sizing flow must either sweep the finger widths it uses or correct for this.
   * - The stage model reads gain high on large designs
     - Against the extraction the model read 0.42 to 0.68 dB of gain high in attempt 1 (22 fingers) and 1.06 to 1.47 dB in attempt 2 (28 fingers, with the model of the band file's sizing), over the 1 dB goal. The per-net table holds no effect of that size, and the attempt-2 extraction's own table moves it by 0.1 dB. The band file's ``[extraction]`` section takes the mean of attempt 2 (-1.34 dB of gain, -0.54 dB of selectivity) as one offset for every corner and band point, although the error spreads over 0.4 dB. The cause is not found. With the offset, attempt 4 read within 0.35 dB of gain and 0.15 dB of selectivity at every point.
   * - The floorplan reaches only part of the search
     - The layout draws C_IN up to 55 um (at 60 um its column shorts VDD to VSS, ``test_input_capacitor_past_the_floorplan_reach``, an expected failure) and the cascode row with six fingers only (seven fail M3.b, eight V3.b). ``band.py`` refuses both, so the sizing flow searches inside them. ``kranpath:layout:reach``.
   * - The sizing flow screens at the reference's binding points
     - The search scores every candidate at the two gain and two selectivity points that bind the topology's reference, and only its best 24 at every point, so a candidate that would bind elsewhere can be ranked too high. The operating points of the chosen candidate then judge every point.
   * - Three rounds may not bring the loop into range
     - RAS is stepped in 1/RAS to centre the shares of all corners in the window, and the rounds end at 20 ngspice runs. When they run out, the flow takes the best candidate it verified and writes its loop shares and failures into the record. The loop window (0.25 to 0.9 of the tail in MA1) rests on what the extractions of attempts 0 and 1 took from the share, not on a bound worked out from the loop. One length of RAS spreads the share over about half of the window (0.29 to 0.83 after extraction), because RAS's current follows VDD and temperature, so the margin to either end is 0.04 to 0.07. A sink transistor would hold it closer but has no headroom at ss_hot (``doc/loop.md``).
   * - The flow sizes no bias cell but MC and RAS
     - The constant-gm reference with its R_B split, the bleed M5, the mirror rows and the common-mode loop's pair are the topology's. The replica MC follows the cascode's finger width, and RAS sets the loop's range. ``kranpath:sizing:bias``.
   * - The coupling across the cascode is taken to ground
     - OUTP to c1p (14.6 fF) lies across M3, so most of its current returns through the cascode; the model loads the output with it. The review of attempt 3 names it.
   * - The DC-coupled study keeps today's gap, bus and R_X
     - ``kranpath.dcbank`` takes the switch gap, the bus wiring and R_X from the built node. The review worked out the gap and R_X and found them to move the figures by 0.2 to 0.3 dB and 0.05 dB, and the bus is not modelled.
