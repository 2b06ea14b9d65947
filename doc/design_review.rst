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
     - The model integrates the cell current over the simulated far-end wordline into two
       capacitances with the path resistance between them.
     - pending: the model is not built yet (model_bl_diff)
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
       clock edges; the flow's timing rows (fsm_setup_slack, fsm_hold_slack) are pending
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
     - Faults aim at short benches. The estimator will batch its evaluations.
     - pending: the planted faults and the estimator are not built yet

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
     - ``rtl/sram_trim.sv`` gates the clock of its code and state registers once DONE is high, and
       reset opens it again. The remaining energy of the routed logic is not yet added to the read
       bench's figure.
     - pending: read_energy_logic, until the logic's flow and cell netlist exist
