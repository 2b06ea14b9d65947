# mainarray-sram datasheet

mainarray-sram is a single-port SRAM macro of 64 words by 4 bits for a processor's register and
scratch store, on IHP SG13G2 sg13_lv devices. A read or a write takes one cycle of a 200 MHz clock.
The macro has no memory enable and no bit mask: every cycle after calibration is a read or a
write, chosen by WE. At power-up, after RST_N is released, its four latch sense amplifiers trim their
own input offsets, which lets sense enable fire on a bitline differential of about 100 mV instead of
a full swing. Reads and writes may start once DONE is high. PD puts the macro into a power-down that
keeps the trim codes and the data.

The array is a 16 by 16 block of 6T cells with a tied-off dummy ring. Each row holds four words,
and a 4:1 column mux gives every bit its own sense amplifier and write driver. Word w sits in row
w / 4, and bit k of it in column 4k + (w mod 4).

![The drawn array with its dummy ring and ties](figures/sram_array_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock; a cycle starts at the rising edge |
| A[5:0] | in | word address |
| D[3:0] | in | write data |
| WE | in | high for a write, low for a read |
| PD | in | power-down, sampled at the rising edge of CLK; taken only while DONE is high |
| RST_N | in | asynchronous reset of the calibration logic, active low |
| Q[3:0] | out | read data; holds the last read through writes |
| DONE | out | high once the sense amplifiers are trimmed, low in power-down and through the wake |
| VDD, VSS | supply | core supply and ground |

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 105 | C |
| Clock frequency | | | 200 | MHz |
| Clock high and low time | 2.45 | 2.5 | | ns |
| Load on each Q | | 10 | | fF |

## Timing

| Parameter | Symbol | Min | Max | Unit |
|---|---|---|---|---|
| Address, data, WE and PD setup to CLK rise | t_su | 0.5 | | ns |
| Address, data, WE and PD hold after CLK rise | t_h | 0.3 | | ns |
| Clock to Q, read (10 fF) | t_acc | | 4.0 | ns |
| RST_N low, over rising edges of CLK | | 2 | | cycles |
| RST_N low after VDD is within range | | 50 | | ns |
| RST_N release to DONE | | | 10 | cycles |
| RST_N low, when pulled low in power-down | | 18 | | cycles |
| PD taken low to DONE high (wake) | | | 18.5 | cycles |

The input latches are transparent while CLK is low and hold while it is high, so decoding starts
before the edge. A read fires its wordline at the rising edge and latches Q about 1.1 ns (tt) to
1.8 ns (ss) later. Q is valid before the next rising edge. A write flips the cell within the high
phase. The bitlines precharge while CLK is low.

## Calibration

After RST_N is released, the reset synchroniser takes two falling clock edges, CAL rises at the
third, and the four amplifiers then decide five times on equalised bitlines, once a cycle, sign
first. DONE rises 8 cycles after the release in every run of the sign-off. While CAL is high the
wordlines and the write driver are held off, so reads and writes before DONE have no defined
result. Once DONE is high the clock of the code registers is gated off (only the PD sampler sees
the clock), and the trim codes hold through power-downs until the next reset.

The offset that calibration cancels moves with the supply and with temperature, and codes held
across the temperature range leave offsets above 5 mV, so the macro must be calibrated again by a new
RST_N pulse after a change of supply or of temperature. The amplifiers' own offsets moved by up to
3 mV between 1.08 and 1.32 V, and by up to 3 mV between -20 and 105 C. On the offset bench at tt with
three mismatch samples, the codes found at 105 C left up to 5.1 mV at -20 C, and those found at
-20 C up to 3.1 mV at 105 C, against at most 3.1 mV at the calibration's own temperature (hand runs
with the codes of one run forced in the other, 2026-12-27).

## Power-down

PD is sampled at the rising edge of CLK, with the setup and hold of A and WE. If DONE is high, the
cycle of that edge still performs its access, and at the next falling edge DONE falls and the macro
powers down. Its internal clock stops with the bitlines precharged and the wordlines low, the trim
bias turns off, the trim codes stay in their registers and Q keeps its last value. The macro stays
down while PD is taken high, with CLK running or stopped low. PD has no effect while DONE is low, so
a power-down never cuts a calibration or a wake short.

When PD is taken low at a rising edge, the trim bias restarts at the next falling edge and DONE
rises 18 cycles after that, 18.5 cycles after the edge. Reads and writes start at the first rising
edge with DONE high, the 19th after the edge that took PD low. The internal clock stays stopped
until then, so the cycles of the wake perform no access.

For example, with PD set up before edge n and cleared before edge n + 4, edge n still reads or
writes, the macro is down from half a cycle after edge n, DONE rises half a cycle after edge
n + 22, and the first access after the wake is at edge n + 23.

RST_N may be pulled low in power-down, for example after a change of supply or temperature (see
"Calibration"). It ends the power-down at once and restarts the trim bias, and its release starts a
new calibration.
It must then stay low for at least 18 cycles (90 ns), the bias's start from its off state.

## Results

The figures come from `signoff run` on signoff/sram64x4.toml and signoff/sram_array.toml, run by
`.ci/run` on a clean clone of commit 04885f2 (2026-12-28, 8 cores). Each is the worst over the row's corners and mismatch samples. The corners are
tt (1.2 V, 27 C), ss (1.08 V, 105 C, slow wires), ff (1.32 V, -20 C, fast wires), sf (1.08 V, -20 C)
and fs (1.32 V, 105 C). In the Source column, "extracted array" means a whole-macro or read-path
bench in which the array is its extracted layout (capacitance only) and the other blocks are
schematics with estimated wire loads.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Bits read back, eight words written and read | 32 | 32 | tt | extracted array |
| Checkerboard over all 64 words at 200 MHz, after calibration | 256 bits | 256 | every corner | extracted array |
| Far word read after calibration, five mismatch seeds a corner | 8 bits | 8 in all 25 runs | every corner | extracted array |
| Read access, clock to Q | at most 4.0 ns (stretch 2.8) | 1.802 ns | ss | extracted array |
| Read energy a cycle, macro | at most 1.5 pJ | 1.353 pJ | tt | extracted array |
| Read energy, five mismatch seeds | at most 1.5 pJ | 1.364 to 1.418 pJ | tt | extracted array |
| Read energy with the calibration logic | at most 1.5 pJ | 1.408 pJ, seeds up to 1.472 pJ | tt | extracted array and routed logic |
| Far cells written in one cycle | 4 | 4 | every corner | extracted array |
| Largest bitline swing of a read | at most 300 mV | 269 to 321 mV, **missed at ff and sf** | ff | extracted array |
| Far wordline at sense enable | at most 120 mV | 60.7 mV | ff | extracted array |
| Amplifier offset after calibration, 20 seeds a corner | at most 5 mV | 4.625 mV | ff, seed 19 | schematic |
| Amplifier offset before calibration, the largest of four | reported | 5 to 37 mV | 100 runs | schematic |
| Amplifier offset after calibration, a power-down and a wake, the four amplifiers placed 55 to 59 mV from balance, no mismatch | at most 5 mV | 1.875 to 3.625 mV at the five corners | ss | schematic |
| Amplifier offset after calibration, a power-down and a wake, two seeds | at most 5 mV | 3.125 mV | ss, seed 2 | schematic |
| Trim reach, the smaller side | at least 50 mV | 63.2 mV at reltol 1e-4, 0.6 to 1.9 mV above 5e-6 | fs | schematic |
| Trim codes stable before SAE | at least 1 ns | 2.82 ns | ff, seed 4 | schematic |
| Cycles from the release of RST_N to DONE | at most 10 | 8 | every run | schematic |
| Trim bias start-up, within 1%, leg drains held at 0.6 V | at most 65 ns | 60.95 ns; with the legs as wired, over 65 ns: **not met** | ss | schematic |
| Trim bias unit current within 1% after SLEEP falls, leg drains held at 0.6 V | at most 90 ns | 72.1 ns; with the legs as wired, over 90 ns: **not met** | ss | schematic |
| Supply current in power-down, clock running | at most 3 uA | 2.56 uA | ff, 1.32 V, 105 C | extracted array |
| Bits read back after a power-down and wake | 16 | 16 | ff, 1.32 V, 105 C | extracted array |
| PD taken low to DONE | at most 160 ns | 92.7 ns | ss, the large-code case at every corner | schematic |
| Hold failure probability at Y = 80 mV, 1.08 V, 105 C | at most 1e-9 | 1.0e-105 | ff | schematic cell, estimator |
| Estimate over Monte Carlo, 2,000 samples | 0.5 to 2 | 0.74 and 0.78 | ss and ff | schematic cell |
| Array hold leakage, 1.32 V, 105 C | at most 1 uA | 0.632 uA | ff | extracted array |
| Model's bitline differential at SAE against transistors | within 10% | 0.7 to 5.4% | sf | model and extracted array |
| Model's residual offset after calibration | at most 5 mV | 1.99 to 2.24 mV | sf | model |
| Calibration logic: testbench failures, unknowns after reset | 0 | 0 and 0 | | Icarus |
| Calibration logic: routing and antenna violations | 0 | 0 | | stock OpenROAD flow |
| Calibration logic: setup and hold slack, slow and fast, 5% derate | at least 0 | 0.180 and 0.120 ns | | routed logic, OpenSTA |
| Array DRC, LVS, LU.b ties, wide-metal spacing | clean | clean, matched, 0, 0 | | drawn array |

The bitline swing row is not met. A wordline pulse short enough for 300 mV at ff
and sf was lost in the decoder under mismatch, so the pulse is set where it always forms. Over the
25 mismatch runs the largest swing reaches 539 mV (ff, seed 3), and the smallest differential at
SAE is 87.6 mV (tt, seed 4).

The two trim bias rows are not met either. The bias bench holds the legs' drains at 0.6 V, where
every leg is in saturation. In the macro every leg is off at power-up, and off wherever the codes
leave it after a calibration, and a disabled leg's drain sits at 0 V, where its gate holds more
charge. With every leg drain at 0 V the same bench at ss gives a start-up of 76.7 ns and a wake of
90.0 ns, and over 20 mismatch samples 71.7 to 81.9 ns and 84.2 to 98.1 ns (hand runs, 2026-12-27,
before the amplifiers' charge dummies, which add 1.2 ns to the start-up and 2.5 ns to the wake on
the bias bench at ss). The benches start the clock 45 ns after the supply step and calibrate about
70 ns after it, and the offset bench judges the residual after a wake in the large-code case at every
corner and on two seeds at ss. At ss the bias is then
still rising: during the search it lies 10 to 2.4 mV under its value after the wake, which keeps one
unit too many for an amplifier at a large code (section "Offset calibration").

![Read access and energy across the corners](figures/read_corners.png)

The read energy is specified at tt. At ff and fs the same read takes 1.75 and 1.66 pJ, because the
supply is 1.32 V there.

## Offset calibration

![Amplifier offsets before and after calibration](figures/offsets.png)

Each point is the largest offset of the four amplifiers in one mismatch seed, searched on the offset
bench at the read common mode (VDD less 50 mV) from the first clock edge after DONE. The trim step (LSB) is
3.96 to 4.58 mV on average at the five corners and both ends of the supply, and every step lies
within 0.13 LSB of the mean (trim bench with all four passes, `make trim-table`, 2026-12-27). The
search rounds to the nearer code: it decides the sign at 0.51 to 0.63 of the first step and the last
bit at 0.38 to 0.48, so the residual stays near half a step. Each weight's legs switch a dummy
device on the shared bias with them, so that enabling legs on the four amplifiers at once no longer
moves the bias on which the search's trials are decided. With the four amplifiers placed 55 to 59 mV
from balance by threshold shifts, without mismatch, and searched after a power-down and wake (row
offset_trimmed_large_codes), the residual is 1.875 to 3.625 mV over the five corners (ss the largest)
against 6.375 mV (fs) without the dummies; at ss the bias, still rising from power-up, keeps one unit
too many there. After a power-down and wake, two seeds at ss leave the same largest residuals as
right after DONE (1.125 and 3.125 mV), with one of their eight amplifiers 0.25 mV apart. The trim step figures were taken with the trim bench at reltol 5e-6.

## Read model

model/read_model.py predicts the bitline differential of a read of the far word and its
bit-error rate against sense-enable timing. Its cell current, capacitances, resistances, residual
offset and latch noise come from block runs at the corner of the run, and the far wordline and
SAE waveforms from a transistor read of the same corner, with which it is compared.

![Model and transistor read at sf](figures/model_read.png)

| Corner | SAE after the edge (ns) | Model (mV) | Transistors (mV) | -3 sigma far cell (mV) | Residual (mV) | Noise, estimate (mV) |
|---|---|---|---|---|---|---|
| tt | 0.629 | 126.7 | 133.2 | 97.9 | 2.08 | 2.71 |
| ss | 1.017 | 120.6 | 127.1 | 90.5 | 2.23 | 3.45 |
| ff | 0.423 | 150.5 | 158.7 | 121.4 | 2.05 | 2.31 |
| sf | 0.809 | 127.8 | 135.0 | 96.1 | 2.24 | 1.11 |
| fs | 0.551 | 149.5 | 149.9 | 120.0 | 1.99 | 2.80 |

The noise is an estimate from a .noise run of the latch at one operating point (SAE at half the
supply), because ngspice has no periodic noise analysis. With it the model's bit-error rate of the
-3 sigma far cell at the design's SAE is below 1e-143 at every corner (ss the highest), and in the
run of c4c21b6 it fell below 1e-9 0.17 ns (ff) to 0.39 ns (ss) before SAE fired. The estimate is above the 1 mV a sigma that the
timing budget allowed for latch noise, and is likely pessimistic (design note "Read model").

## Hold margin

![Hold butterfly](figures/hold_butterfly.png)

The cell's widths were chosen by a most-probable-failure-point estimator of its hold margin, checked
against a 2,000-sample Monte Carlo (doc/hold-margin.md).

## Supply current

| Figure | Value | Where | Source |
|---|---|---|---|
| Power-down, clock running, macro on transistors | 2.56 uA | ff, 1.32 V, 105 C | standby bench |
| the same | 0.197 uA | tt, 1.2 V, 27 C | standby bench, `signoff sim` of 65c6795 by hand |
| Power-down, calibration logic | 4.39 uA with the clock running, 4.31 uA stopped | ff, 1.32 V, 105 C | routed logic on the kit's cells in ngspice |
| Trim bias in power-down | 0.19 uA | ff, 1.32 V, 105 C | bias bench |
| Array hold leakage | 0.632 uA | ff, 1.32 V, 105 C | leak bench, extracted array |
| Running, between accesses, clock running | 21.9 uA | tt, no mismatch | read bench, last 0.5 ns of each read cycle |
| the same, five mismatch seeds | 25.3 to 31.5 uA | tt | read bench |
| the same, worst of the 30 read runs | 45.4 uA | ff, seed 1 | read bench |
| Calibration logic, energy a cycle after DONE | 0.055 pJ | tt | routed logic in ngspice |
| Calibration logic, first cycle after DONE | 0.679 pJ | tt | routed logic in ngspice |
| Calibration logic, leakage | 129 nW and 222 nW | 1.32 V, -40 C and 1.08 V, 125 C | flow's power report, kit Liberty |

While the macro runs, it draws far more between accesses than its array leaks, because the shared
trim bias and every enabled trim leg conduct all the time, and the current grows with the trim codes
that calibration finds. The macro has no memory enable, so with the clock running and PD low every
cycle without a write is a read, which costs the read energy. In power-down the bias and the legs
are off and the internal clock is stopped, so the macro draws leakage alone, with CLK running or
stopped.

The co-simulated calibration logic draws no supply current in the macro's benches, so its figures
come from the routed gate netlist, simulated on the kit's cells. The kit has no standard-cell
Liberty at ff, 1.32 V and 105 C, so its leakage there is taken from the same simulation. At that
corner it leaks more than the rest of the macro, and the macro with its logic draws about 7.0 uA in
power-down. The first cycle after DONE carries the fall of the last gated clock pulse through the
logic's clock tree and registers, so a read in that cycle, after a calibration or a wake, would
take about 2 pJ. Every later read adds 0.055 pJ.

### Beside the kit's 64 by 64 macro

The kit ships a 64-word by 64-bit single-port macro (RM_IHPSG13_1P_64x64_c2_bm_bist, datasheet,
section "Power Characteristics"). Its figures are averages over its own workload at its own corners,
so this is a rough comparison.

| Figure | mainarray-sram | Kit's 64 by 64 macro |
|---|---|---|
| Energy a cycle, typical | 1.353 pJ for a read of 4 bits (0.34 pJ a bit) | 56.8 pJ (56.8 uW/MHz) for 64 bits (0.89 pJ a bit) |
| Standby, typical | 0.197 uA in power-down, without the calibration logic | 49.5 nW leakage (41 nA at 1.2 V) |
| Area | array and dummy ring 1,797 um² for 256 bits; periphery not drawn | 50,489 um² for 4,096 bits |

A read of this macro costs a third of the kit macro's energy per bit. In power-down at tt it draws
about five times the kit macro's leakage without its calibration logic, whose leakage at tt was not
simulated (129 nW at 1.32 V and -40 C in the flow's power report).

## What is not characterised

- Setup and hold of A, D and WE. The benches change the inputs at the falling clock edge, so the
  0.5 ns setup and 0.3 ns hold of the timing table are design targets, not measured limits.
- Access and energy with a Q load other than 10 fF, and the output's slew.
- Write-through, back-to-back writes of the same word, and the write margin of any cell other than
  the far word.
- Crossings of the operating range (slow and cold, fast and hot at low supply, passives against
  transistors) are run outside CI and are recorded in doc/notes/crossings.md, on the schematic
  array. The trim's reach and steps at both ends of the supply are in the design note "The shared
  trim bias", section "Reach".
- Standby current at corners other than ff, 1.32 V, 105 C (in CI) and tt (by hand). The wake at the
  other corners is judged by the offset bench, whose residual is measured after a power-down and
  wake at every corner.
- The largest supply move and the largest temperature move after calibration that still keep 5 mV
  of offset.
- Latch noise beyond the .noise estimate, read disturb of half-selected cells beyond the benches'
  reads, ageing, supply droop and electromigration.
- The periphery's layout. Only the array is drawn, and the other blocks carry estimated wire
  loads.
- A timing model (Liberty) of the macro.
