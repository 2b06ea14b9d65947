# Read model

The read model (model/read_model.py, bench `model`) predicts the bitline differential of a read of
the far word and its bit-error rate against sense-enable timing. Every parameter comes from block
runs at the corner of the bench:

| Parameter | Block run |
|---|---|
| Cell read current against wordline and bitline voltage | DC sweep of one sram_cell holding Q = 0, wordline 0 to VDD, bitline from VDD down by 0.5 V |
| Its spread and the -3 sigma cell | the same sweep with each of the six thresholds raised by one sigma (AVT fitted at the corner by model/avt.py), then a cell shifted 3 sigma down the steepest fall of the current at full wordline |
| Bitline, data line and latch node capacitances, mux and isolation resistances | AC run of the extracted array, precharge, mux and amplifiers held in the read state, a unit current into each read column's falling bitline |
| Coupling of the half-selected neighbours | the same AC run, a unit current into each neighbour's falling bitline |
| Isolation turning off with SAE | DC sweep of the isolation device's gate at the read common mode |
| Residual offset after calibration | one amplifier, legs enabled at codes -15, 0 and +15, ten bisection steps each |
| Latch input noise (an estimate) | .noise of one amplifier with SAE held at VDD/2 |
| Far wordline and SAE waveforms | the transistor read below |

The model integrates the cell current over the far wordline waveform into the three-node ladder
(bitline, mux, data line, isolation, latch node), solving the charge sharing exactly over each
0.5 ps step. The half-selected neighbours fall as single nodes, and their coupled charge lands on
the read bitline. BER(t) = Phi(-(dV(t) - V_res) / sigma). V_res is half the trim step, or what the
shorter side of the trim leaves of four sigma of the input pair's untrimmed offset, whichever is
larger. ngspice has no periodic noise analysis and its devices make no noise in a transient, so
sigma is the integrated output noise of the static operating point over its low-frequency gain.

The transistor read is one read of word 63 on ctrl, rowdec, the extracted array, precharge, four
muxes, four amplifiers with their legs tied off and the trim bias, with CAL tied low. Clock and
inputs pass through 1 kOhm with 50 ps edges, and each Q carries 10 fF. The cells start from .ic
(the read bench's power-up state, with word 63 = 0x5, so two columns read a 0 and two a 1), and the
control blocks and the trim bias start from .nodeset values taken from an operating point of those
blocks alone. bl_diff_transistor_mv is the smallest differential of the four read columns where SAE
crosses VDD/2, as the read bench measures it. bl_diff_error_pct is the largest error of a column.

## Results

`signoff sim signoff/sram64x4.toml model --corner C`, one run a corner, two at a time:

| Corner | Error (%) | Model (mV) | Transistor (mV) | -3 sigma cell (mV) | SAE (ns) | V_res (mV) | Noise (mV) | Reach (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.19 | 125.1 | 131.9 | 96.9 | 0.670 | 2.21 | 2.64 | 66.0 | 72 |
| ss | 5.64 | 119.7 | 126.7 | 90.0 | 1.078 | 2.39 | 3.23 | 70.7 | 82 |
| ff | 4.69 | 147.6 | 154.7 | 119.3 | 0.454 | 2.13 | 2.35 | 63.7 | 60 |
| sf | 5.78 | 127.7 | 135.5 | 96.1 | 0.850 | 1.79 | 2.04 | 53.5 | 60 |
| fs | 0.50 | 142.9 | 143.1 | 114.9 | 0.601 | 2.87 | 2.89 | 85.9 | 72 |

The model reads low at every corner. At tt the transistor read takes 22 s of the run, the AC run 19 s
and the AVT fit 14 s. The planted fault tests/faults/trim_same_side.patch gives a reach of -4.3 mV
and V_res = 30.1 mV at tt, and the trim bench prints span_mv = -4.3 mV.

## What went wrong on the way

A transient of the read with a 100 ps step cap gave 146 mV at tt against 132 mV with a 10 ps cap,
and 130 mV with 5 ps. The deck caps the step at 10 ps.

The operating point of the whole read path needed dynamic gmin stepping (338 iterations, about 30 s
of the run), because the control block, the row decoder, the trim bias and the output latch of the
amplifier each failed plain Newton iterations. An operating point of the control blocks and the
amplifiers alone takes about 4 s, and its node voltages as .nodeset let the full deck converge
without stepping.

The first cut used two nodes (bitline, and data line with latch node behind one resistance) and no
neighbours. It read 7.2 to 8.2% low at tt, ss, ff and sf, and the four columns of the transistor
read differed by up to 7 mV where the model gave the same figure for each. The half-selected
columns beside a read column fall about twice as far as it does, and 0.34 to 0.37 fF of wire
coupling links adjacent bitlines, so a falling neighbour beside the falling line widens the
differential and one beside the steady line narrows it. With the neighbours the columns line up and sf read 6.1%.

A run of the read path held in its read state, with the far wordline as its only stimulus, settled
to 125 mV at sf, as the model does, while the full read stayed at 135 mV. As SAE rises the
isolation devices turn off and freeze the split between the bitline and data line on one side and
the latch node on the other. The model now has three nodes and scales the isolation conductance with
SAE from the DC sweep, which brought sf to 5.8%. The remaining 5% comes from SAE's own kick onto the
data lines and latch nodes (both sides rise by 15 to 30 mV while it switches), which the model leaves
out. A transient of one cell with its bitline held at VDD and the far wordline applied drew 1.4% more
charge than the DC table, so the storage node's charge is not the cause.

The noise estimate, 2.0 to 3.2 mV, is above the 1 mV a sigma that the budget allows for latch noise.
At SAE = VDD/2 the latch has a gain of only 0.46 from the data line, so the estimate charges the
latch's whole output noise to the input. The real latch regenerates, which makes the later noise
matter less, so the figure is likely pessimistic.

The first form of the planted fault put the entry switch of the Q = 1 side on the latch node of the
Q = 0 side. The offsets at codes -15 and +15 then came out equal to the last bit, the trim bench's
step was exactly zero and its step check divided by it, so the bench stopped without figures. A
crash is no catch, so the fault now leaves the 8-unit switch of the Q = 1 side on legs_zero.

## The read bench's time step

The step cap moved the differential of the model's own transistor read by 11%, so we ran the read
bench's deck once more at tt with its step capped at 20 ps (a copy of the `signoff sim` run folder,
`tran 1n 135n 0 20p uic`, 6 CPU-minutes against about 2.6). It read bl_diff_mv = 129.13 against
130.42 with the truncation error choosing the step, and bl_swing_mv = 268.39 against 270.33, so the
read bench's figures move by about 1% with its step. Its deck, which lets the error control choose
the step over the whole 135 ns, keeps its setting.
