Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below has the failing case they worked through, its
severity, what the design does about it, and the test or run that covers it now. A run named here
is a bench of ``signoff/sram64x4.toml``; "pending" means the part that would show it is not built
yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The trim LSB follows the latch pair's overdrive, about 1.7 times larger at fs than at sf.
       A window of 3.4 to 4.8 mV either misses the 50 mV reach at sf or leaves a one-LSB residual
       above 5 mV at fs.
     - serious
     - A half-unit leg, on only while CAL is high and opposite the active legs, makes the search
       round to the nearer code, so the residual is at most half an LSB. The LSB is sized at sf.
     - ``trim`` (span_mv, lsb_mv) and ``offset`` (trimmed_mv, 20 seeds) at all five corners
   * - R2
     - An offset-binary code switches all 31 units at the step from 15 to 16, exactly where most
       amplifiers end, and that step's mismatch leaves 6 to 9 mV.
     - serious
     - Sign and magnitude, binary legs on each side, each unit leg a separate long-channel
       instance of at least twice the minimum area.
     - ``trim`` (worst_step_lsb), ``offset`` with 20 seeds a corner
   * - R3
     - The isolation PMOS is on until SAE, so the cell also discharges the data line and the latch
       node. Minimum unit legs would make that node 55 to 110 fF and the differential 25 to 40 mV.
     - serious
     - Weak long-channel unit legs keep the latch node small. SAE is timed on the whole sensed
       node (bitline, data line and latch).
     - ``read`` (bl_diff_mv, energy_pj) at all corners
   * - R4
     - A model that takes I t / C from the wordline's 50% point reads 15 to 40% high.
     - serious
     - The model integrates the cell current over the simulated far-end wordline into the
       bitline, data line and latch node with the mux and isolation resistances between them, and
       adds the coupled charge of the half-selected neighbours (design note "Read model").
     - ``model`` (bl_diff_error_pct, row model_bl_diff) at all five corners
   * - R5
     - A latch equaliser on PCH_B stays on through SAE in calibration, and one on SAE shorts BL to
       BLB through the mux during every read.
     - serious
     - sram_ctrl drives a separate SAEQ_B that releases at the clock edge in every mode. Only
       PCH_B is held by CAL.
     - ``offset`` (calibration converges, trimmed_mv), ``read``
   * - R6
     - Bridges with their default 1 ns delays bring the new code after SAE, so the search runs a
       comparison behind.
     - serious
     - Bridge and d_cosim delays of 20 ps, 50 ps edges, and the logic updates the code on the
       falling edge.
     - ``offset`` prints trim_setup_ns, held to at least 1 ns by the project row trim_setup
   * - R7
     - 68 dummy cells holding states leak like live cells, and never written they can sit at the
       metastable point.
     - serious
     - Every dummy device is tied with no drain-source voltage. Live cells get an ``.ic`` state.
     - ``leak`` (array_ua at ff, 105 C)
   * - R8
     - RST_N released near a clock edge at ss leaves some flops in reset for one more edge, and an
       amplifier ends untrimmed.
     - serious
     - A two-flop reset synchroniser with asynchronous assert in ``rtl/sram_trim.sv``. Benches hold
       RST_N low over at least two rising edges.
     - ``fsm`` (fsm_bench, fsm_reset): ``tb/sram_trim_tb.sv`` releases RST_N close to both
       clock edges; ``fsm_flow`` times the routed logic at the slow and fast corners with a 5%
       derate (fsm_setup_slack, fsm_hold_slack), the release of RST_N under a one-period bound
   * - R9
     - With WE high during calibration the write driver fights the held precharge.
     - minor
     - WEN is gated by CAL in sram_ctrl.
     - ``checkerboard`` from reset
   * - R10
     - Calibration compares at VDD while a read fires below it, so a large correction is off at the
       read common mode.
     - minor
     - The offset deck measures the residual at VDD less 50 mV. A copy of it that searched at both
       common modes (tt, samples 1 to 3) found the two residuals within 1.5 mV of each other, once
       the trim's memory of earlier decisions was removed (design note "The trimmed offset was larger
       than the trim step").
     - ``offset``
   * - R11
     - The first read after calibration may return what Q already holds, so no access edge is
       found.
     - minor
     - The read deck first reads another word of opposite data, and the access measure fails on a
       bit that does not change.
     - ``read`` (access_ns), tests/test_measure.py
   * - R12
     - A fault that fails only at sf is caught only by the long checkerboard, and one ngspice
       process for each margin evaluation is too slow.
     - minor
     - Faults aim at short benches: a long-channel write driver at the far-cell ``write`` bench,
       trim legs on the wrong side at ``trim`` and ``model``. The estimator batches its evaluations.
     - the sign-off's faults check (five planted faults); tests/test_mpfp.py

A second review of the plan, also by reading only, found one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The calibration logic keeps its clock after DONE. About 27 registers clocked in every read
       would add roughly 0.4 pJ to a read budget of 1.3 pJ, and the read bench cannot see it
       because the co-simulated logic draws no supply current.
     - serious
     - ``rtl/sram_trim.sv`` gates the clock of every register, the reset synchroniser included,
       once DONE is high, and reset opens it again. The routed logic's energy in a cycle after
       DONE (0.027 pJ at tt) is added to the read energy. The first cycle after DONE still pays
       the fall of the last gated pulse (0.476 pJ), which stands in ``signoff/pending``.
     - ``fsm_flow`` (idle_energy_pj, done_cycle_energy_pj) and the goals
       read_energy_with_logic and read_energy_trimmed_with_logic

The first landing was run whole on a clean clone and its read waveforms and netlists were read as a
further review, with the change of trim given to one more reviewer. The plan now carries each fix
below. "Covered by" names a bench of ``signoff/sram64x4.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R13
     - The wordline fell 0.5 to 0.6 ns after SAE, so every bitline of the read row kept falling to
       about 0.3 V after the decision.
     - serious
     - A branch off the delay chain (``stop``) ends the read wordline through WLEN, and SAE waits
       six more stages. A shorter pulse that would hold the largest swing to 300 mV at ff was lost
       in the decoder under mismatch (design note "The read wordline pulse"), so the pulse is set
       where it always forms, and the swing stays above 300 mV at some corners.
     - ``read`` prints bl_swing_mv and wl_at_sae_mv, held by the project rows bl_swing (pending)
       and wordline_off_at_sense at every corner
   * - R14
     - read_energy passed only without mismatch; the five samples at tt read 1.50 to 1.55 pJ.
     - serious
     - The small-swing read and the shared bias. The project row read_energy_trimmed holds the five
       samples at tt to 1.5 pJ.
     - ``read`` at tt, five samples
   * - R15
     - A width trim on the input pair adds 3 to 5% to the latch node for each enabled leg and
       reverses the step.
     - serious
     - The current-sink trim stays, as a departure from the specification's architecture. No limit
       changes.
     - ``trim`` (span_mv) and ``offset`` (trimmed_mv) at every corner
   * - R16
     - The triode trim reference made the step 19% larger at 1.32 V than at 1.08 V.
     - serious
     - A constant unit current was built and measured. It moved the step 12% the other way, because
       the latch's own gain rises with the supply, and it spread the step from 3.3 to 9.3 mV over
       the corners. The shared bias now sums a core and a triode reference (R32), and the step moves
       by 2 to 7% over the supply (design note "The shared trim bias"). Its unit current still
       follows the supply, which stands in ``signoff/pending``.
     - ``trim`` at every corner; the supply crossing in doc/notes/crossings.md; ``bias``
       (startup_ns, project row trim_bias_startup)
   * - R17
     - The amplifier had 182 devices, and the whole sign-off took about 490 CPU-minutes.
     - serious
     - The decode moved into ``rtl/sram_trim.sv``, the bias into one shared block, and each binary
       group of legs became one device of the group's area, so the amplifier has 72 devices. The
       offset deck was shortened and runs at reltol=2e-4, the read deck at 5e-4, and the large
       decks use KLU (design note "Whole-macro runs were ten times slower than planned"). The
       sign-off still sums 227 CPU-minutes, over the budget of 200, which stands in
       ``signoff/pending``.
     - run times of the whole ``signoff run``
   * - R18
     - The bias switch dropped 50 mV while CAL was high, and the bias settled for 16 ns after CAL
       fell.
     - minor
     - The shared bias has no switch and no input from CAL, so calibration and reads see the same
       bias. The first reads after DONE are those of the read and checkerboard benches.
     - ``read``, ``checkerboard``
   * - R19
     - The per-amplifier references drew 12 uA at code 0 and up to about 250 uA at full codes.
     - minor
     - One bias block of 15 to 28 uA replaces the four references and their boost copies; the legs
       still draw their code's current. The datasheet will report the macro's standby current.
     - ``bias`` (supply_ua)

The drawn core was then reviewed, and the power-down input planned from that review was reviewed
once more, by reviewers who saw the requirements and the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R21
     - At ss, 1.08 V and -20 C (a crossing) the trim reached 42.5 mV, because the unit current fell
       to 0.91 uA.
     - serious
     - The bias was resized and, after R32, rebuilt: the trim reaches 62.8 mV there and at least
       53.4 mV at every corner and crossing at both ends of the supply, with a mean step of at most
       5.2 mV.
     - ``trim`` (span_mv, lsb_mv) at every corner; ``make trim-table`` (design note "The shared trim
       bias", section "Reach")
   * - R23
     - The bias blend was accepted on a 7% move of the step over the supply at tt, while its unit
       current moves by 23 to 48% at the other corners.
     - serious
     - The trim was measured at 1.08 and 1.32 V at the five corners and four crossings, and the bias
       is chosen on reach, because no bias holds a calibration over the whole supply (R22) and
       calibration is repeated after a supply change.
     - ``make trim-table``; ``bias`` (supply_pct) at every corner
   * - R24
     - Between clock edges the macro draws 25 uA at tt without mismatch and up to 44 uA with the
       trim codes of the read bench's mismatch samples, 40 to 70 times the array's leakage at ff
       and 105 C, because the trim bias and every enabled leg run all the time.
     - serious
     - PD, sampled like WE, turns the bias off and stops the control block's clock while the codes
       are kept, and DONE returns after a wake count of 18 cycles (design note "Power-down").
     - ``standby`` (standby_ua, wake_bits_ok) at ff, 1.32 V, 105 C; ``offset`` after a power-down
       and wake (trimmed_mv, wake_ns, sleep_bias_mv) at every corner
   * - R27
     - Waking from power-down, BIAS starts at VSS and charges the leg gates through six unit
       currents, and 1% of BIAS is 3 to 5% of the unit current.
     - serious
     - The wake count is set by the unit current's settling to 1% from the off state: at most
       71.1 ns over the five corners and four crossings, 78.7 ns over 40 mismatch seeds at ss,
       against the 90 ns of 18 cycles. The control block stays halted through the wake, so no
       read fires on a settling bias.
     - ``bias`` (wake_unit_ns, project row trim_bias_wake) at every corner; ``offset`` after a
       power-down and wake; the crossings' bias runs (``make crossings``)
   * - R28
     - A supply change in power-down followed by RST_N calibrates on a bias that is still
       starting.
     - serious
     - RST_N clears SLEEP asynchronously, so the bias restarts while RST_N is low, and the
       datasheet asks for RST_N low for at least 18 cycles in power-down, the wake count.
     - ``fsm`` (reset in power-down); ``make standby-reset`` (RST_N low for 18 cycles in
       power-down at ss, 1.08 V, 105 C with fast passives, outside CI)
   * - R29
     - The bias had no off state: the triode reference and the start-up pull-up conduct with their
       gates at VSS.
     - serious
     - Series switches on both, the start-up node clamped, the mirror and output gates pulled to
       VDD, BIAS and every inner node pulled to a rail. The block draws 0.19 uA in power-down at ff,
       1.32 V and 105 C.
     - ``bias`` (sleep_ua, startup_ns, wake_unit_ns) at every corner; ``standby``
   * - R30
     - Holding 300 mV of bitline swing in every mismatch run would cap the nominal differential at
       88 mV at ss, too little for the -3 sigma far cell.
     - serious
     - The bl_swing row holds the five corners without mismatch, and the mismatch runs' largest
       swing is printed (read bench, bl_swing_mv of each seed).
     - ``read`` (bl_swing_mv)
   * - R31
     - A 2 uA standby budget leaves no room for the periphery's and the logic's leakage, and d_cosim
       draws no logic current at all.
     - minor
     - The macro on transistors is held to 3 uA, and the logic's leakage at the same corner comes
       from the routed netlist on the kit's cells (the kit has no Liberty at ff, 1.32 V and 105 C):
       4.4 uA, stated beside it in the datasheet.
     - ``standby`` (standby_current); ``fsm_flow`` (leakage_ff_hot_nw)

A run of the trim as the macro fires it, and a reading of the datasheet against the benches, found
these.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R32
     - With sram_ctrl's 200 ps SAE edge the pair decided before the trim current arrived (reach
       32 mV at ss, -20 C).
     - serious
     - The tail fires one stage after the trim switches open; a threshold-referenced bias core.
     - ``trim``; ``offset`` (offset_trimmed_rounding)
   * - R33
     - Bias rows held with leg drains at 0.6 V; at 0 V, as wired, start-up 76.7 ns and wake 90.0 ns
       at ss. Codes held over temperature left 5.1 mV.
     - minor
     - Rows listed unmet; recalibrate after temperature changes.
     - ``bias``
   * - R34
     - Legs enabled on four amplifiers at once kicked the shared bias 24 mV at fs; large-code
       trials cleared bits (6.4 mV left).
     - serious
     - A dummy on BIAS per weight, pulled low by a NOR of its enables.
     - ``offset`` (offset_trimmed_large_codes)
   * - R35
     - The sign-off took 141 minutes and about 810 CPU-minutes on a machine about 1.6 times slower;
       CI stopped a run at 120 minutes.
     - serious
     - Trim bench at reltol 1e-4, checkerboard at the default tolerance, the offset bench's wake
       only in the large-code case and two seeds at ss.
     - run times of the whole ``signoff run``
