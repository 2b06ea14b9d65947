# mainarray-sram

mainarray-sram is a 64-word by 4-bit 6T SRAM macro for a processor's register and scratch store, on
IHP SG13G2 sg13_lv devices. It reads and writes in one cycle of a 200 MHz clock from 1.08 to 1.32 V
and -20 to 105 C. At power-up its four latch sense amplifiers trim their own offsets, so that sense
enable can fire on a small bitline differential. Everything is on transistors in ngspice except the
calibration logic, which is SystemVerilog co-simulated through d_cosim and Verilator.

```
            AL[5:2]                16 wordlines
 CLK ──► sram_ctrl ──WLEN──► sram_rowdec ──────► ┌───────────────────────┐
  A,D,WE ──►│                                    │ sram_precharge (PCH_B)│
  HALT ────►│── PCH_B ─────────────────────────► ├───────────────────────┤
            │                                    │ sram_array 16 x 16    │
            │── SEL, SELB (from AL[1:0]) ─┐      │ (sram_cell, tied-off  │
            │── WEN, DW ─────────────┐    │      │  dummy ring)          │
            │── SAE, SAEQ_B, CAL ─┐  │    ▼      └──────────┬────────────┘
            │                     │  │  sram_colmux x4 (4:1 TG, write drivers)
            │                     ▼  ▼          │ DL, DLB
 sram_trim_bias ── BIAS ──► sram_sa x4 (latch, PMOS isolation, current-sink trim) ──► Q[3:0]
            │                  ▲ 10 leg enables x4   │ Q[3:0]
 sram_trim (SystemVerilog, d_cosim) ◄─────────────────┘ ──► CAL, DONE, SLEEP, HALT
   ▲ CLK, RST_N, PD
```

## Results

Figures from `signoff run` on signoff/sram64x4.toml and signoff/sram_array.toml in `.ci/run` on a
clean clone of commit 04885f2, 2026-12-28, each the worst over the row's corners and mismatch
samples. Every bench that holds the array simulates its extracted layout; the other blocks are
schematics. `make check` runs the same sign-off. The datasheet (doc/datasheet.md) gives the same
figures with their sources and curves, for those who place the macro.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_tt | 32 bits read back | 32 | tt |
| checkerboard | 256 bits, 140 cycles at 200 MHz | 256 at every corner | all five corners |
| read_mismatch | 8 bits, five seeds a corner | 8 in all 25 runs | all five corners |
| read_access | at most 4.0 ns | 1.80 ns | ss |
| read_energy | at most 1.5 pJ | 1.353 pJ | tt |
| read_energy_trimmed (project) | at most 1.5 pJ, five seeds | 1.364 to 1.418 pJ | tt |
| read energy with the calibration logic (two goals) | at most 1.5 pJ | 1.408 pJ, seeds up to 1.472 pJ | tt |
| logic_idle_energy (project, reported) | none | 0.055 pJ a cycle after DONE | tt, routed logic |
| write_far_cell (project) | 4 far cells written | 4 at every corner | all five corners |
| bl_swing (project) | at most 300 mV | 269 to 321 mV, missed at ff and sf | ff |
| wordline_off_at_sense (project) | at most 120 mV | 60.7 mV | ff |
| offset_trimmed | at most 5 mV, 20 seeds a corner | 4.625 mV over 100 runs | ff, sample 19 |
| offset_untrimmed | reported | 5 to 37 mV, the largest of four | 100 runs |
| offset_trimmed_large_codes (project) | at most 5 mV, the four amplifiers placed 55 to 59 mV from balance, no mismatch, after a power-down and wake | 1.875 to 3.625 mV at the five corners | ss |
| offset_trimmed_after_wake (project) | at most 5 mV, two seeds, after a power-down and wake | 3.125 mV | ss, sample 2 |
| trim_span | at least 50 mV | 63.2 mV at reltol 1e-4, 0.6 to 1.9 mV above 5e-6 (53.4 mV at ff, -20 C, slow passives, 1.08 V, `make trim-table` at 5e-6) | fs |
| hold_leakage | at most 1 uA | 0.632 uA | ff, 105 C |
| hold_fail | at most 1e-9 at Y = 80 mV | 1.0e-105 (beta 21.8 a side) | ff, 1.08 V, 105 C |
| hold_fail_vs_mc | 0.5 to 2 | 0.74 and 0.78 | ss and ff |
| hold_mc_failures | at least 20 | 54 and 50 of 2,000 | ss and ff |
| trim_setup (project) | at least 1 ns | 2.82 ns | ff, sample 4 |
| calibration_cycles (project) | at most 10 | 8 | every run |
| trim_bias_startup (project) | at most 65 ns | 60.95 ns with the leg drains held at 0.6 V; over 65 ns with the legs as wired, **not met** | ss |
| trim_bias_wake (project) | at most 90 ns, the wake count | 72.1 ns with the leg drains held at 0.6 V; over 90 ns with the legs as wired, **not met** | ss |
| standby_current (project) | at most 3 uA, macro on transistors | 2.56 uA, and 4.4 uA in the logic | ff, 1.32 V, 105 C |
| standby_wake_bits (project) | 16 bits read back after a wake | 16 | ff, 1.32 V, 105 C |
| wake_time, bias_off_in_power_down (project) | at most 160 ns, at most 50 mV | 92.7 ns, 1.3 mV | ss, the large-code case at every corner |
| model_bl_diff | within 10% of transistors | 0.7 to 5.4% | sf |
| model_residual (project) | at most 5 mV | 1.99 to 2.24 mV | sf |
| fsm_bench, fsm_reset | 0 | 0 and 0 | Icarus |
| fsm_routed, fsm_setup_slack, fsm_hold_slack | 0, at least 0, at least 0 | 0, 0.180 ns, 0.120 ns | stock OpenROAD flow, slow and fast, 5% derate |
| latchup_ties, wide_metal_space (project) | 0 | 0 and 0 | the drawn array |
| sram_array: DRC, LVS | no error, a match | clean, matched | the drawn array |
| array_hold_leakage, array_cells_held (project) | at most 1 uA, 256 | 0.632 uA, 256 | ff, 105 C |

In that run the 100 runs of the mismatch seeds search the trimmed offset from the first edge after
DONE, and the macro goes through a power-down and wake before the search only in the large-code case
at every corner and on two seeds at ss; the largest residuals at each corner were those that the run
of f35045d (2026-12-27) had found after a wake in every run. The trim bench runs at reltol 1e-4, whose
reach reads 0.6 to 1.9 mV above a run at 5e-6 (design note "Sense amplifier trim"). Each weight of the
amplifiers' trim legs has a dummy device on the shared bias; without them the offset case at large
codes left 6.375 mV at fs and 6.125 mV at ss.

Five planted faults are caught: a search that clears the wrong code bit (fsm_bench), substrate
ties dropped from the dummy ring (latchup_ties), a write driver drawn at 13 um for 0.13 um
(write_far_cell), and trim legs of one group wired to the other side (trim_span and
model_residual).

The two trim bias rows hold their figures with the legs' drains at 0.6 V on the bias bench. With
every leg's drain at 0 V, as in the macro at power-up and for every leg that the codes leave off, the
start-up at ss is 76.7 ns and the wake 90.0 ns (up to 98.1 ns over 20 mismatch samples), so neither
row is met (signoff/pending).

The bitline swing of a read is above the plan's 300 mV at two corners (design note "The read
wordline pulse"); on the extracted array it fell at tt, ff and fs and rose at ss and sf
(doc/layout.md). Runs at crossings of the operating range, outside CI, are in
doc/notes/crossings.md; they were taken on the schematic with estimated wire loads.

The cell's widths were chosen by the hold-failure estimator, whose method, width search and
margins at each corner are in doc/hold-margin.md.

The array is drawn (doc/layout.md), and every bench that holds it simulates its extraction
(capacitance only); the other blocks are schematics with estimated wire loads.
`signoff run signoff/sram_array.toml` judges the drawn array alone: DRC, LVS and its hold leakage.
The open items, with their best figures and reasons, are listed in `signoff/pending`, which
`make check` prints before the sign-off.

## Getting started

The sign-off needs the tested command `signoff` (on this machine's PATH), ngspice 45 with
`vlnggen`, Verilator, Icarus Verilog, KLayout (the program and its Python module), Magic, netgen,
Python 3 with NumPy and Matplotlib, the stock OpenROAD flow under `$FLOW_HOME` (with Yosys and
OpenROAD), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Each of these commands does its own set-up (`tools/setup` installs what is missing):

    make demo     # write eight words and read them back at typical, and print what was read
    make check    # build, run the project's tests, then signoff run on each configuration

`make check` is what CI runs (`.ci/run`). The whole of `.ci/run` took 101 minutes on 8 cores and
about 700 CPU-minutes in the run of 04885f2, above the budget of 200 (signoff/pending, ci_time).
`make crossings` runs the crossings of the operating range, outside CI, `make trim-table` the trim
at both ends of the supply over the corners and crossings, `make standby-reset` a whole-macro run
with RST_N pulled low in power-down, `make cell-sizing` runs
the width search of the cell (doc/hold-margin.md), `make flow` takes the calibration logic through
the stock flow into build/flow, and `make layout` draws the array into build/gds/ (`make
layout-figures` redraws the pictures of doc/layout.md). `make datasheet-figures TITLE="..."` redraws
the datasheet's curves from the last whole sign-off in build/signoff/sram64x4.

## Interface

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, 200 MHz; a cycle starts at the rising edge |
| A[5:0] | in | word address, stable from 0.5 ns before to 0.3 ns after the rising edge |
| D[3:0] | in | write data, same timing as A |
| WE | in | write enable, same timing as A |
| PD | in | power-down, same timing as A; taken only while DONE is high |
| RST_N | in | asynchronous reset of the calibration logic, low over at least two rising edges, for at least 50 ns after VDD is within range, and for at least 18 cycles when pulled low in power-down |
| Q[3:0] | out | read data, valid before the next rising edge; kept through writes |
| DONE | out | high once the sense amplifiers are trimmed, within 10 cycles of the release of RST_N; low in power-down and through the wake |
| VDD, VSS | supply | 1.08 to 1.32 V |

Word w sits in row w / 4, and bit k of it in column 4k + (w mod 4). Reads and writes may start once
DONE is high. The first cycle after DONE draws about 0.68 pJ more from the calibration logic, once
after each calibration or wake, as its clock tree stops (signoff/pending, read_energy_after_done).
Calibrate again by RST_N after a change of supply or of temperature.

PD taken high at a rising edge, with DONE high, powers the macro down from the next falling edge:
the internal clock stops with the bitlines precharged, the trim bias turns off, and the trim codes,
the data and Q are kept. The cycle of that edge still performs its access. PD taken low starts the
wake, and DONE rises 18.5 cycles after that edge, so the first access is at the 19th rising edge
after it. In power-down the macro draws 2.72 uA on transistors at ff, 1.32 V and 105 C with the clock
running (standby bench), and the calibration logic, which the co-simulation does not draw, leaks
another 4.4 uA there on the kit's cells (fsm_flow). The datasheet's section "Power-down" gives the
timing with an example.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block; `sram_array.sp` is written by `gen_array.py` and `sram_trim_logic.sp` by `gen_trim_logic.py` |
| layout/ | the script that draws the cell and the array, our LU.b and wide-metal rule count, and the layout pictures |
| rtl/ | the calibration logic and its d_cosim top |
| flow/ | the calibration logic's configuration of the stock OpenROAD flow, its constraints, the script that runs, times and simulates it, and the converter of its routed netlist into SPICE |
| benches/ | ngspice decks, the stimulus generator and the waveform measurements; `leak.sp` is written by `gen_leak.py` |
| model/ | the read model, the hold-failure estimator of the cell, its threshold-mismatch fit and its figure |
| signoff/ | the sign-off configurations of the macro and of the drawn array, the locked limits, the open items, and the crossings' configuration |
| tests/ | unit tests of the measurements, the generators, the trim bench's search, the hold estimator, the read model, the flow's report readers, the drawn array and the rule count; the planted faults |
| tools/ | set-up, the script that draws the datasheet's curves, and the table of `make trim-table` |
| doc/ | the datasheet, the hold margin of the cell, the drawn array, the design review table, and notes on design failures |
