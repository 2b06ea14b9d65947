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
       the corners. The shared bias now adds a constant-gm core and a triode reference, which moves
       the step by 7% over the supply at tt (design note "The shared trim bias"). Its unit current
       still follows the supply, which stands in ``signoff/pending``.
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
     - One bias block of 17 to 28 uA replaces the four references and their boost copies; the legs
       still draw their code's current. The datasheet will report the macro's standby current.
     - ``bias`` (supply_ua)
