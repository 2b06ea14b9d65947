# First runs of the calibration logic through the flow

The calibration logic (rtl/sram_trim.sv) was taken through the stock OpenROAD flow on ihp-sg13g2 by
flow/run_flow.py, which also times the routed result at the slow and fast Liberty corners and
simulates its idle energy in ngspice at tt. Three things went wrong on the way.

The Verilator build under d_cosim stopped with BADVLTPRAGMA once the new clock-gate wrapper got its
comment. A line comment whose text begins with the word "Verilator" is read as a pragma, so the
comment was reworded. Icarus had accepted it.

The first flow run took 336 CPU-seconds for 1.8 minutes of wall time, because global placement ran
on eight threads and spent 245 CPU-seconds on 144 cells. With NUM_CORES=1 the same flow gave the
same cell count, slacks and energy in 75 to 79 CPU-seconds.

The first energy run capped the time step at 10 ps (`.tran 10p`) and took 258 CPU-seconds for
7,200 time points. With a print step of 0.5 ns, which lets the truncation error choose the step,
it took 78 to 93 CPU-seconds for 1,160 points, and the idle energy moved from 0.6067 to 0.6068 pJ.

The first routed logic drew 0.607 pJ in every cycle after DONE at tt, about a third of the
1.5 pJ read budget. The synchroniser's two registers ran on the free clock, on its falling edge,
while the code and state registers sat behind the clock gate. The tree builder balanced the two
groups with six delay buffers (sg13g2_buf_4) on the free branch, so ten buffers, the two registers
and the clock gate switched in every cycle. The synchroniser now sits behind the same gate. It
needs no free clock: RST_N clears it and DONE asynchronously, and the cleared DONE opens the gate
again, so the release still takes two falling edges. The tree lost its delay buffers, and the logic
then drew 0.027 pJ a cycle, from the clock gate and its inverter alone. The first cycle after DONE
draws 0.476 pJ, because the last gated clock pulse ends at its rising edge and the whole tree and
every register switch once more. The energy run therefore reports that cycle apart
(done_cycle_energy_pj) and averages idle_energy_pj over the three cycles after it.

Before the post-tree repair, six leg-enable outputs missed setup by up to 42 ps at the slow corner,
against the 0.6 ns output delay. Timing repair after the tree (POST_CTS_TCL) resized three gates,
and the routed logic closed with these figures:

| Figure | Value |
|---|---|
| Cells (without fill) | 200, of which 28 flip-flops and one sg13g2_lgcp_1 |
| Routing DRC and antenna violations | 0 and 0 |
| Worst setup slack, slow and fast, 5% derate | 0.106 ns |
| Worst hold slack, slow and fast, 5% derate | 0.125 ns |
| Idle energy a cycle after DONE, tt, 1.2 V, 27 C | 0.027 pJ (0.476 pJ in the first cycle) |
| Leakage from the flow's power report | 95 nW at fast (1.32 V, -40 C), 173 nW at slow (1.08 V, 125 C) |
