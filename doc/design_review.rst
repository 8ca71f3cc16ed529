Design review findings
======================

The plan of the front end went through two design reviews before any block was built. The first review gave the findings R1 to R10, and the plan was corrected for each. The second review, by reading the plan and the specification, gave the cases S1 to S3, which are taken into the design as rules for blocks that are not built yet. The table names the test or run that covers each finding and says whether it exists in this release. Everything marked pending is also a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 8 22 15

   * - Finding
     - Failing case
     - Fix
     - Severity
     - Test or run
     - Status
   * - R1
     - A PMOS input pair has no headroom at ``VREF``: ``pfet_01v8`` needs a source-gate voltage of 1.19 V at ss and -40 C, above a 1.62 V supply less its tail.
     - NMOS input pair with ``VREF`` at 0.9 V.
     - serious
     - ``yardsizer size`` prints every device's operating point at ss, -40 C and 1.62 V with the tail's drain-source voltage. The ``ota_loop`` bench prints ``tail_vds`` at every corner and both supplies, held by the own row ``ota_tail`` (at least 0.15 V).
     - exists
   * - R2
     - A flatness condition with ``Ns`` squared scores a design with every count doubled at 0.50.
     - ``Nh*Nf*Nr*M*Si*VREF*Cu = Nc*Ns*A``, and an invariant test computed apart from the sizing.
     - serious
     - Tool test with every count scaled by 2, and a case pinned to ``Ns = 2``.
     - pending, the joint integer search is not built
   * - R3
     - Swapping the two non-overlap phases at the generator equals a half-period delay, so no check can catch it.
     - Advanced phases for the top-plate switches. The fault swaps the phases of the bottom-plate switches only, which turns ``Cs`` into positive feedback.
     - serious
     - Fault ``phase_swap`` on ``spec:fc``: the patch exchanges ``P1`` and ``P2`` (and their complements) on the bottom-plate switches of ``sc_lowpass`` in the netlist template, and the layout follows it. The ``step`` bench prints its figures when the pole lies above 1, and the row reads ``fc_err_pct`` of -199.6% to -201.2% at the nine corners (8-core ``signoff run`` at commit 0e24642).
     - exists, caught
   * - R4
     - The CI budget does not close when records wait for the filter to settle.
     - Records start from a stored operating point, the 10 Hz level is found by shooting, short sine bursts above 50 kHz.
     - serious
     - ``.ci/run`` prints the time of each step. On two cores (``taskset -c 0,1``) a clean clone at commit d61201a took 3052 s: ``make test`` 752 s, ``make`` 20 s, ``signoff run`` 2280 s, of which the rows took 1564 s and the faults 716 s. The benches start from an operating point held by switches, run at a relative tolerance of 5e-3 and simulate netlists whose parallel fingers are joined. A timed extracted ``step`` run costs 4.4 to 4.9 s of one core per simulated microsecond (ss, -40 C and tt), ten times the plan's 0.5 s, so the flatness records of the plan would take about 240 core-minutes against the 18 left. The CI time guide gives every bench. A timed extracted ``flatness`` run is pending.
     - partly, the CI time is measured and the plan's budget does not close
   * - R5
     - A magnitude-only flatness figure cannot see a reversed coil.
     - One sign convention, a ``polarity`` figure and a coil-swap fault.
     - serious
     - Own row ``polarity`` (``step.polarity`` from 0.5 to 1.5 at the nine corners) and the fault ``coil_swap``, which exchanges the two coil sampling connections in the netlist and the layout. The row reads 0.970 to 0.983 on the design and -0.924 to -0.967 under the fault (8-core ``signoff run`` at commit 0e24642).
     - exists, caught
   * - R6
     - A floating coil sampled on both terminals loses its gain into a charge island.
     - ``COILN`` is tied to ``VREF`` inside ``sc_lowpass``.
     - serious
     - ``COILN`` is tied to ``VREF`` inside ``sc_lowpass`` by four resistors in parallel (``res_xhigh_po_0p35``, 0.51 um, 880 Ohm together), because two ports on one net do not pass LVS. The ``step`` bench models the coil floating with 0.2 pF to the substrate, and its combined step gives a polarity near 1, so the coil's gain is within a few percent of the Hall path's. The ``coil_tone`` bench and the rows ``coil_cap`` and ``coil_cap_low`` hold the coil gain with 3 pF within 0.05 dB of 0.2 pF at 1 MHz (see C2). ``flatness`` with both blocks is pending.
     - partly, ``flatness`` is pending
   * - R7
     - The Hall bias loop as first drawn had positive feedback and latched within about 67 ns.
     - ``X`` on the non-inverting input of the loop amplifier, with a grounded capacitor.
     - moderate
     - ``startup`` with the clock before and after ``VDD`` (own rows ``startup`` and ``startup_late``), and ``ih_clock`` at the nine corners and both supplies. A rise of ``X`` raises ``G`` in ``loop_amp``, and ``bias_loop`` shows the loop settling without overshoot at 4 MHz and 8 MHz.
     - exists
   * - R8
     - An ideal plate current lets binding rows pass before the real bias exists.
     - ``hall_bias`` is built before ``sc_lowpass``, and every bench that judges a binding row holds both blocks.
     - moderate
     - Every binding row stays on the pending list until both blocks exist. The ``ih_clock`` benches hold the real ``hall_bias`` with the plate as a 2 kOhm resistor, and no bench of ``hall_bias`` has an ideal current in the signal path.
     - holds, the only binding row judged is ``ih_clock``, on the real bias
   * - R9
     - The unit capacitance and its corners were understated.
     - The tool reads ``ca`` and ``dw`` from the kit's cap parameter files.
     - moderate
     - Test ``unit-cap-corners`` expects 34.45 fF, 40.18 fF and 29.27 fF. ``sc_lowpass`` takes its counts from the case and the switch sizing takes the capacitors at the MiM high corner. Magic's extraction adds 2.1% to 3.4% to each unit of ``sc_lowpass`` (metal4 over metal3 under the small top contacts, which silicon does not have), so ``Cs/Cf`` reads about 1% high. The rounding report against a hand value is pending with the joint search.
     - partly, the unit capacitance is read from the kit
   * - R10
     - Sampling both terminals of a balanced source half a period apart costs ``cos(pi*f/(2*fclk))``, -0.17 dB at 1 MHz.
     - The coil samples in one phase. ``predict``, the Verilog-A model and the budget carry the term for the Hall path.
     - moderate
     - ``predict`` test against the closed form, and ``flatness`` at 1 MHz. In ``sc_lowpass`` the coil capacitor samples ``COILP`` at the end of phase 1 against ``COILN``, which ``RT`` holds at ``VREF``, so the coil path has no half-period term. The Hall capacitor samples ``HALLP`` in phase 1 and ``HALLN`` in phase 2 and keeps the term.
     - pending, ``predict`` is not built
   * - S1
     - With P and N exchanged on both the Hall and the coil switches, ``OUT`` falls at -2 V/T, and ``flatness``, ``fc``, ``ih_clock`` and ``step.polarity`` all pass.
     - ``step`` prints the settled change of ``OUT`` over the field step with its sign, and an own row holds it near +2 V/T at every binding corner.
     - serious
     - Own row ``sensitivity`` (``step.sensitivity_v_per_t`` within 5% of the sized 1.995 V/T at the nine corners) and the fault ``hall_coil_inverted``, which exchanges P and N on the Hall and the coil switches in the netlist and the layout. The design reads 2.027 V/T to 2.063 V/T, the fault -2.026 V/T to -2.063 V/T with a polarity near +1 (8-core ``signoff run`` at commit 0e24642).
     - exists, caught
   * - S2
     - The ``ota`` cell cannot close the ``hall_bias`` loop. At 8 MHz ``Cr`` loads ``X`` with 88 kOhm, so 14 pF at ``X`` puts a pole at 0.13 MHz, and a 60 degree margin needs a crossover near 17 kHz, far below the OTA's 25 MHz.
     - A separate single-stage loop amplifier with the mirror-gate capacitor as the dominant pole and its crossover well below the pole at ``X``.
     - serious
     - ``bias_loop`` at 4 MHz and 8 MHz at tt, ss, -40 C and ff, 125 C (own rows ``bias_loop_8m`` and ``bias_loop_4m``, overshoot at most 10%), with ``loop_amp`` as the single-stage amplifier.
     - exists
   * - S3
     - The start-up bench begins with the bias nodes charged from a stored operating point, so it passes without a start-up path.
     - ``startup`` takes no stored values. ``VDD`` ramps with every inner node discharged, and the late clock starts only after the mirror current has reached zero.
     - serious
     - ``startup`` from discharged nodes, both clock orders. ``hall_bias`` has no start-up path, because ``loop_amp`` is biased from ``VDD`` through its own resistor and pulls ``G`` down whenever ``X`` is below ``VREF``, so the fault ``startup_removed`` has nothing to remove.
     - exists, no start-up path to plant a fault on

The arithmetic of S2 was repeated for the reference case: ``1/(Nr*Cu*fclk)`` is 88.5 kOhm with ``Nr = 41`` and ``Cu = 34.445 fF``, and 14 pF gives a pole at 128 kHz. S2 and S3 are now covered by the ``bias_loop`` and ``startup`` benches of ``hall_bias`` (see the Hall bias guide). S1 was simulated with ``sc_lowpass`` built. Under the fault ``hall_coil_inverted`` the ``step`` bench on the schematic at tt still reads an ``fc_err_pct`` of 0.14% and a polarity of 1.03, both within their rows, and the sensitivity row fails at every corner on the extracted netlists.

Review of the landed OTA and of the ``hall_bias`` plan
------------------------------------------------------

The findings O1 to O9 came from the design review of the landed OTA, which looked at the circuit, the layout with its guard ring check, and the OTA's own tests. H1 to H4 came from the review of the revised ``hall_bias`` plan. This release answers O1 to O9, and the status column says where a row is still missed. H1 to H4 concern ``hall_bias``, which is built in this release, and the status column gives the rows that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 8 22 15

   * - Finding
     - Failing case
     - Fix
     - Severity
     - Test or run
     - Status
   * - O1
     - The OTA's input offset, 4.4 mV sigma in 30 mismatch samples at tt and 1.62 V, is multiplied by 69 at ``OUT`` and drives a third of the samples out of the output range. The PMOS current sources and the NMOS mirror gave most of it.
     - ``yardsizer size`` predicts the offset of every matched pair from the kit's mismatch terms and chooses the lengths and current-source gm/ID that meet 1.1 mV. The reference case predicts 1.06 mV.
     - serious
     - Bench ``ota_offset`` and the own row ``ota_offset`` (every one of 40 samples within 0.3 V at ``OUT``). Test ``offset-monte-carlo`` compares the predicted sigma with 40 samples of the schematic within a factor of 1.4.
     - exists, met
   * - O2
     - The input pair had no dummies, and M1 held both row ends, which the kit's stress model turns into a systematic offset.
     - Two dummy fingers at each end of every pair row, gates on ``VSS``, outer columns on ``TAIL``.
     - serious
     - ``layout/check_dummies`` in ``make`` and ``tests/layout.test``, and the ``pair_lod`` bench with ``sa`` and ``sb`` of the drawn fingers.
     - exists
   * - O3
     - The guard ring check counted contacts per quarter, so a ring contacted only at two opposite corners passed.
     - Contacts are judged per side, with the longest uncontacted stretch of each side held to ``--max-gap`` (2 um).
     - serious
     - Guard test cases with corner contacts and with gaps of 2.005 um and 1.995 um.
     - exists
   * - O4
     - The check took a ``VSS`` label on the ring's own metal as its connection.
     - The ring's net must hold every top-level ``VSS`` label of the cell.
     - serious
     - Guard test case with the ring's own label, which must fail.
     - exists
   * - O5
     - The check saw only devices in subcells, and the Miller capacitor was painted flat in ``ota``.
     - The check fails on device layers painted in the checked cell, and the Miller capacitor is its own cell ``ota_cc``.
     - serious
     - Guard test cases with a flat nfet inside and outside the rings.
     - exists
   * - O6
     - The zero resistor at 1.5 times its cancelling value left a slow doublet.
     - The zero sits at cancellation. Settling is measured after a charge step.
     - moderate
     - Bench ``ota_settle`` and the own row ``ota_settle`` (at most 50 ns).
     - exists, missed at one corner, see ``signoff/pending``
   * - O7
     - The row ``ota_a0_check`` compared two identical instances and could not fail, and A0 was measured at ``OUT`` = ``VREF`` only.
     - Bench ``ota_gain`` measures A0 with ``OUT`` at ``VREF`` and ``VREF`` +- 0.3 V. The comparison of two methods became a test.
     - moderate
     - Own row ``ota_swing`` (at least 86 dB), test ``bench-schematic-a0``.
     - exists, met
   * - O8
     - The PMOS cascodes ran in weak inversion, where the kit's pfet model is not trusted.
     - Every PMOS runs at an overdrive of at least 0.1 V, and the sizer refuses a design below it, naming the device. The gm/ID tables are swept at the finger widths of the case.
     - moderate
     - Test ``size-overdrive``, and the second-deck tests of the tables in ``tests/gmid.test``.
     - exists
   * - O9
     - A mutation draw let 11 of 20 product changes through the tests.
     - A test for each survivor, second-deck checks of ``id_w``, ``cgg_w`` and ``vdsat``, and the predictions held against the extracted bench in both senses.
     - serious
     - ``tests/gmid.test``, ``tests/size.test``, ``tests/offset.test``, ``tests/bench.test``, ``tests/guard.test``, ``tests/predict.test``. The gain prediction is a listed miss (``miss-predict-a0``).
     - exists
   * - H1
     - The start-up of ``hall_bias`` is slew-limited when the loop amplifier's output current is divided by a mirror.
     - A largest amplifier current of at least ``CG`` x 1 V / 50 us, and ``G`` clamped past the mirror's off point.
     - serious
     - ``startup`` bench from discharged nodes, both clock orders, own rows ``startup`` and ``startup_late`` (at most 150 us). The own row ``loop_amp_imax`` holds the amplifier's lesser output current at 0.3 uA or more.
     - partly, the start-up rows exist; ``G`` is not clamped (pending row ``yardsizer:hall_bias:clamp``)
   * - H2
     - Standard-threshold switches at 0.9 V barely conduct at ss, -40 C and 1.62 V, so the charge packet depends on the clock.
     - Low-threshold transmission gates sized for an on-resistance times ``Cr`` of at most one eighth of a phase.
     - serious
     - ``yardsizer size`` sizes the transmission gates from an ngspice run at ss, -40 C and 1.62 V (11.3 time constants in half a period against 8). ``ih_clock`` at the nine corners and at 1.8 V and 1.62 V, own rows ``ih_clock_low`` and ``mirror_ratio_*`` and the specification's ``ih_clock``.
     - exists
   * - H3
     - The loop amplifier's finite gain was missing from the budget of ``Ih``.
     - ``loop_amp`` has at least 40 dB, and the term is carried in the prediction.
     - moderate
     - Own row ``loop_amp_a0`` (at least 40 dB over the range of ``G``). The term is in the prediction of ``k``, and the own rows ``ih_err_*`` hold the Hall current within 1.5% of it.
     - partly, ``ih_err_*`` read 5% high on Magic's netlist, whose MiM plate coupling adds 5.7% to ``Cr`` (pending with a ``tool:`` reason); without it the error is 0.05% or less at tt
   * - H4
     - The ``phases`` bench never ran at 1.62 V.
     - The nine corners at 1.8 V and 1.62 V.
     - moderate
     - Own rows ``clock_gap``, ``clock_gap_max`` and ``clock_advance`` on the ``phases`` bench, at the nine corners and at 1.62 V and 1.8 V. The extracted ``clockgen`` opens at least 4.62 ns (ff, -40 C, 1.8 V) with an advance of at least 1.38 ns.
     - exists, met

Review of the landed ``hall_bias`` and ``sc_lowpass``
------------------------------------------------------

The findings C1, N1 and C2 came from a circuit review of the landed blocks, which ran short simulations at a tighter tolerance than the benches, and M1 from a random draw of 24 small changes to the product code, run against the tests. C1, N1 and C2 are repairs of the circuit and the benches, M1 of the tests.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 8 22 15

   * - Finding
     - Failing case
     - Fix
     - Severity
     - Test or run
     - Status
   * - C1
     - The PMOS halves of the four-unit transmission gates on ``T`` left 3.6 fC a period on ``VG``, so ``OUT`` sat 15 mV to 178 mV above ``VREF`` without mismatch. No row read the DC level of ``OUT``, and the benches' tolerance hid it.
     - PMOS alone on the top plate, sized by the settling rule at ss, -40 C and 1.62 V (four units), and of equal unit totals the fewest top-plate units. The ``step`` fit prints the fixed point of ``OUT`` from its two runs without a field.
     - serious
     - Own rows ``out_fixed`` (nine corners, 1.8 V) and ``out_fixed_low`` (nine corners, 1.62 V, the runs without a field alone), within 50 mV. ``make top-switch-study`` changes the top-plate switches alone on the schematic: 5.5 mV against 88.4 mV at tt. Tests ``fixed-*`` in ``tests/step_fit.test``.
     - exists, figures in the SC low-pass guide
   * - N1
     - At a relative tolerance of 5e-3 and a 20 ns step, ``fc_err_pct`` read +1.47% against +0.46% and the fixed point of ``OUT`` 0.015 mV against 106 mV at tt.
     - Every bench states its tolerance, and each was run once at tt against reltol 1e-4 with steps of 1 ns or less. ``step`` and ``coil_tone`` run at 1e-4 with 1 ns steps.
     - serious
     - The convergence table of the CI time guide, made with ``benches/converge.tcl``, and ``tests/tolerance.test``, which fails when a deck loses or changes its tolerance lines.
     - exists
   * - C2
     - The 3.5 kOhm tie of ``COILN`` cost a 3 pF coil 0.18 dB (tt) to 0.26 dB (ss, -40 C, 1.62 V) of coil gain at 1 MHz.
     - Four tie resistors in parallel (880 Ohm).
     - moderate
     - Bench ``coil_tone`` (``sc_lowpass`` alone, coil at full scale, 1 MHz, 0.2 pF and 3 pF), own rows ``coil_cap`` (tt, ff at 125 C) and ``coil_cap_low`` (ss at -40 C, 1.62 V), within 0.05 dB; ``tests/coil_fit.test``. The ``flatness`` bench will hold it with both blocks.
     - exists
   * - M1
     - Seven changes to the product survived the tests: the wrapped phase in the loop margin, the offset search's stop test inverted, the usage on standard error, space-separated gm/ID tables, the outline estimate without pfet lines, one resistor end kept per net in the ``sc_lowpass`` channel, and the order of the ``hall_bias`` switch lines.
     - A test for each, shown to fail under the change and to pass on the product.
     - moderate
     - ``loop-past-180`` (``tests/size.test``), ``search-past-least-area`` (``tests/offset.test``), ``help-stdout`` and ``rows-outline-n-p`` (``tests/survivors.test``), ``gmid-reads-spaces-as-tabs`` (``tests/gmid.test``), ``channel-shared-net`` (``tests/sc_lowpass_layout.test``), ``hall_bias-switch-lines`` (``tests/hall_bias_layout.test``).
     - exists
