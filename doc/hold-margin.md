# Hold margin of the cell

A cell that is not accessed holds its bit with the wordline low and both bitlines precharged to
VDD. The specification asks for an estimated hold failure of at most 1e-9 at a margin of Y = 80 mV,
1.08 V and 105 C, on the slow and fast corners. We estimate it with model/mpfp.py, which runs
ngspice on the schematic cell, and the same script chose the cell's widths.

| Device | W/L (um) | Sigma of its threshold at ff, 105 C (mV) |
|---|---|---|
| pull-down (pd) | 0.26/0.13 | 22.3 |
| pull-up (pu) | 0.16/0.25 | 10.6 |
| pass gate (pg) | 0.20/0.13 | 25.4 |

## How a margin is measured

The script reads sram_cell from the netlist that signoff hands the bench and names each device's
role from its connections. It then cuts the cell into its two halves. A half is the pull-down,
pull-up and pass gate that drive one storage node, with the other node as its input. We sweep
that input from 0 to VDD in 5 mV steps with WL at 0 and the bitline at VDD, which gives the two
transfer curves of the butterfly. The hold margin of a lobe is the side of the largest square
that fits between the curves. We find it by turning both curves by 45 degrees, where the diagonal
of a square along (1, 1) is the vertical gap between them. Lobe q0 holds Q low and lobe q1 holds Q
high.

Each device's threshold shift is a voltage source in series with its gate. An n gate sees its node
less the shift and a p gate its node plus the shift, so a positive shift always makes a device
weaker. The test of this moves a device's current curve along the gate axis by exactly the shift.
Shifts are counted in sigmas, with sigma = AVT / sqrt(W L). The benches fit AVT at their own corner
from the kit's mismatch models (design note "Threshold mismatch fit"). At ff and 105 C they read
4.10 mV um for n and 2.11 mV um for p.

Every point that the script needs is one pair of half-cell instances in a deck, and all the points
of a step share one ngspice process and one sweep. The sweep runs at reltol=1e-5 and vntol=1e-8.
At the default tolerances, the same point read 0.2 mV apart in batches of different sizes, which
was enough to stall the search below. Any ngspice error, a missing or short table, or a curve that
is not monotonic ends the run with an error.

## The widths

`make cell-sizing` runs a coordinate ascent over the paired widths (`model/mpfp.py size`). It
maximises the smaller nominal margin of ss and ff at 1.08 V and 105 C. One width moves at a time,
in steps of 40, 20 and then 10 nm, and a move is kept when it gains more than 0.1 mV and every
bound holds.

| Bound | Value | Reason |
|---|---|---|
| pd over pg | at least 1.3 | read stability |
| pu over pg | at most 0.8 | writability |
| every width | 0.15 to 0.50 um | kit minimum, and a cell area near the first cut |
| hold leakage of one cell | at most 3 nA at ff, 1.32 V, 105 C | 1 uA for 256 cells |

Starting from the first cut (`python3 model/mpfp.py size --start pd=0.30 pu=0.15 pg=0.20`, run on
2026-12-26), the ascent took two moves, and `make cell-sizing` from the present widths makes none:

| Move | pd (um) | pu (um) | pg (um) | Margin (mV) | Leakage (nA) |
|---|---|---|---|---|---|
| start | 0.30 | 0.15 | 0.20 | 384.2 | 2.62 |
| pd -0.04 | 0.26 | 0.15 | 0.20 | 386.5 | 2.50 |
| pu +0.01 | 0.26 | 0.16 | 0.20 | 387.7 | 2.48 |

A narrower pull-down and a wider pull-up both raise the switching point of each half towards
VDD/2, which opens both lobes. The pass gate is off in hold, so its width moved the margin at ff by
0.01 mV between 0.15 and 0.40 um, and the ascent cannot widen it to make room for a wider
pull-up. It stops with the pull-down at the read bound and the pull-up at the write bound. The gain
is small (3.5 mV), but the
cell leaks less, and it still reads and writes at every corner (read bench at the five corners
and checkerboard at ff, fs and sf, run before the sign-off).

## Failure probability

For each lobe the script looks for the point nearest the origin, in sigma space, where that lobe's
margin equals Y. Each step takes the gradient by central differences (a quarter sigma) and heads
for the foot of the linearised surface (HL-RF). It takes the longest of four trial lengths that
lowers the merit 0.5 |z|^2 + c |margin - Y|, which is the improved HL-RF of Zhang and Der
Kiureghian. A trial point where the margin falls below a quarter of Y is refused, because a lobe
that has closed reads zero. The distance to that point is beta, and the estimate is
P = Φ(−β_q0) + Φ(−β_q1).

The figures below and the butterfly are from `signoff run` in `.ci/run` on a clean clone of 55556db
(2026-12-26).

| Corner (1.08 V, 105 C) | Nominal margin (mV) | β_q0 | β_q1 | P_fail | Evaluations |
|---|---|---|---|---|---|
| ss | 446.0 | 26.54 | 26.54 | 3.1e-155 | 162 |
| ff | 387.7 | 21.84 | 21.84 | 1.0e-105 | 128 |

The cell is symmetric, so both lobes give the same beta. At ff the failure point of lobe q0 (Q low,
QB high) lowers the threshold of the pull-down on QB by 21.5 sigma (about 480 mV), so that it
conducts with its gate at 0 V and drags QB low against its pull-up. The other devices take small
shares: the pull-up on QB is 2.9 sigma weaker, and on the Q side the pull-down is 1.9 sigma weaker
and the pull-up 1.6 sigma stronger. The pass gates play no part.

![Hold butterfly at ff](figures/hold_butterfly.png)

## Against Monte Carlo

The mpfp_mc bench draws 2,000 points from the unit normal in the same six dimensions (NumPy seed 1),
evaluates both lobes at each, and sets Y to the 2.5% quantile of the smaller margin, rounded to a
whole millivolt. It then runs the estimator at that Y.

| Corner | Y (mV) | Failures | P (Monte Carlo) | P (estimate) | Ratio |
|---|---|---|---|---|---|
| ss | 418 | 54 | 0.0270 | 0.0199 | 0.74 |
| ff | 357 | 50 | 0.0250 | 0.0195 | 0.78 |

Both ratios are inside the factor of 2 that the specification allows. The lobes fail about
equally often (23 and 27 of the 50 failures at ff), while each beta predicts 19.5, so the estimate
sits low on both lobes alike, not on one. With about 50 failures the
Monte Carlo figure carries some 14% of sampling error. At ff with seeds 2, 3 and 4, run outside CI,
the ratio came out 0.73, 1.19 and 0.77.

## Crossings

The estimate was also run outside CI at the crossings of the operating range, with the `signoff sim`
lines of `make crossings`, on the design of 55556db.

| Corner | Supply, temperature | Nominal margin (mV) | β | P_fail |
|---|---|---|---|---|
| tt | 1.08 V, 105 C | 416.8 | 24.20 | 2.0e-129 |
| sf | 1.08 V, 105 C | 428.8 | 26.10 | 4.2e-150 |
| fs | 1.08 V, 105 C | 398.7 | 22.26 | 8.4e-110 |
| ss | 1.08 V, −20 C | 486.2 | 30.10 | 5.2e-199 |
| ff | 1.08 V, −20 C | 434.9 | 25.72 | 7.1e-146 |
| ff | 1.32 V, 105 C | 445.7 | 24.86 | 2.1e-136 |

The fast corner at 1.08 V and 105 C, which the row names, is the worst of these.
