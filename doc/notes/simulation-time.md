# Whole-macro runs were ten times slower than planned

The first run of the function bench (about 3,200 devices over 155 ns) had not finished after 15
minutes.

Causes, measured on the first 30 to 60 ns of that run:

- `tran 20p ...` caps the time step at 20 ps. ngspice takes the smaller of tstep and
  (tstop - tstart)/50 as its largest step when tmax is not given.
- Any XSPICE device makes ngspice set trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices").
  `.options trtol` does not change that. The control variable `xtrtol` does.
- The operating point needed dynamic gmin stepping and took about 85 s, seven times longer an
  iteration than the transient.
- reltol=1e-4 cost about 15% over the default.

Fix: decks run `tran 1n ... uic` (the live cells start from `.ic` states and everything else from
0 V), the configuration sets `xtrtol=7` in ngspice's start-up, and reltol is left at its default.
The function bench then took 5.5 minutes and the read bench 3 to 4 minutes a corner.

## The whole sign-off was 2.5 times over its CPU budget

The first landing's sign-off summed about 490 CPU-minutes over its runs (read 160, offset 232,
checkerboard 92), while a later machine may have only 2 cores and CI has 120 minutes. We measure a
run's time as the gap between its run.sp and its run.log in build/signoff/sram64x4/spec/BENCH/RUN/,
as the sign-off runs them (eight at a time on this machine), and sum it over the runs of a bench.

What was changed, with the measurement behind each step (`signoff sim` or ngspice on a copy of a
sign-off run folder, at tt):

- The amplifier went from 182 to 72 devices. The decode moved into the logic, the bias into one
  shared block, and each binary group of legs became one device of the group's area, whose
  mismatch is that of the separate units. The macro went from 3,336 to 2,926 devices and the
  offset deck from 1,190 to 780.
- The offset deck searches six steps before and after calibration instead of eight and seven, so
  it clocks 22 cycles instead of 26.
- The offset deck's tolerance went from reltol=1e-4 to 2e-4, with KLU. On two samples at tt this
  took a run from 77 to 83 s down to 57 to 62 s and moved no searched offset by more than 0.5 mV.
  KLU alone saved about 6% and left every figure unchanged. The default tolerance (1e-3) moved
  offsets by up to 5 mV, and 4e-4 flipped one amplifier's code.
- The read deck runs at reltol=5e-4 with KLU instead of 1e-4. At the default tolerance two of 25
  mismatch runs stopped on a time step too small, and 5e-4 ran both in about 140 s.
- The inputs of the whole-macro decks change with the falling clock edge instead of 1 ns after it,
  which merges two clusters of time points a cycle.
- A function bench at ss with reltol=2e-3 was only 7% faster than at the default, so the
  bit-counting decks keep the default.

`.ci/run` on a clean clone of dfdd170 (2026-12-25, 8 cores, nothing else running) gave:

| Bench | Runs | CPU-minutes | First landing | Plan |
|---|---|---|---|---|
| offset | 100 | 90.7 | 232 | 60 |
| read | 30 | 66.9 | 160 | 50 |
| checkerboard | 5 | 63.3 | 92 | 50 |
| trim, function, leak, bias | 12 | 5.9 | about 10 | 10 |
| total | 147 | 227 | about 494 | 170, with 30 left for the estimator, model and flow |

The sign-off itself took 29 minutes on 8 cores. A second `.ci/run` on a clean clone of 444417b gave
the same figures and summed 232 CPU-minutes. It is still 27 CPU-minutes over the 200 budget, and
the offset deck, at about 54 s a run, is the largest share. signoff/pending lists it as ci_time.

## The hold estimator

The mpfp and mpfp_mc benches evaluate the cell's hold margins in batches, one ngspice process a
batch, so their cost is the count of margin evaluations (one pair of half-cell sweeps each, 217
points). Both first fit AVT from 2,000 single devices under one gate sweep, about 12 s a run. From
`.ci/run` on a clean clone of 55556db (2026-12-26):

| Bench | Corner | Evaluations | CPU-minutes |
|---|---|---|---|
| mpfp, both failure points at 80 mV | ss | 162 | 0.71 for both corners |
| | ff | 128 | |
| mpfp_mc, Monte Carlo | ss and ff | 2,000 each | 3.73 for both corners |
| mpfp_mc, failure points at its own margin | ss and ff | 94 each | |

The estimator needs 5 to 8% of the Monte Carlo's evaluations, and the two benches together take
about 2.2 CPU-minutes a corner, against 10 in the plan.

The same run summed 246 CPU-minutes over all benches: offset 97.3, read 71.0, checkerboard 66.6,
mpfp and mpfp_mc 4.4, trim, function, leak and bias 6.8. The offset deck holds no cell and did not
change since the runs above, yet took 7% longer in this run, so part of the 19 CPU-minutes over the
run of dfdd170 is the spread between runs with eight at a time. It stays listed as ci_time.

## The offset deck clocks only the cycles that search

A run of the offset deck spends 97% of its time in the transient, and nearly all of that in loading
the PSP devices: about 3.4 ms a Newton iteration, four iterations a time point, and nearly a quarter
of the time points rejected. Its cost therefore follows its time points. A clock cycle takes about
130 of them, because the amplifiers, the control and the trim logic switch at both edges, while an
idle nanosecond takes about one. The old deck clocked 22 cycles, and five of them searched nothing.
Counted on tt sample 1:

| Span | Old deck | Time points | New deck | Time points |
|---|---|---|---|---|
| Before the first search edge | 0 to 18 ns, one edge | 185 | 0 to 33 ns, no edge | 89 |
| Untrimmed search | 6 cycles | 788 | 6 cycles | 797 |
| Reset synchroniser | 3 cycles | 390 | within the untrimmed search | 0 |
| Calibration | 5 cycles | 645 | 5 cycles | 649 |
| DONE to the trimmed search | 1 cycle | 134 | no edge | 23 |
| Trimmed search | 6 cycles | 811 | 6 cycles | 814 |
| After the last read | 2 ns | 18 | none | 0 |
| Total | 22 cycles | 2,971 | 17 cycles | 2,372 |

The deck changed in two ways:

- The clock starts at 35 ns, and RST_N is released at 48 ns during the untrimmed search, so the
  synchroniser runs in its last three cycles. CAL rises at 62.5 ns, after the last untrimmed
  decision. The run stops at the last trimmed read.
- The clock skips its edge at 90 ns. The trimmed search still starts 7.5 ns after DONE, but with no
  decision to simulate in between.

A third step, vntol=1e-4 and abstol=1e-9, ended the Newton iterations sooner on nodes and currents
near zero and saved about 7% of them. It was taken out again after the clean-clone sign-off of
7fec6df: in fs sample 17 ngspice then stepped from 75.0 to 75.11 ns over the 50 ps clock edge, and
SAE rose with the clock instead of through its delay chain, 0.46 ns early, so trim_setup read
2.54 ns instead of 3.00. The same run folder rerun with the default vntol and abstol resolved the
edge and read 3.00 ns again.

Calibration (65 to 85 ns) and the trimmed search (95 to 120 ns) keep their times, because the trim
bias is still settling then. At tt it sits 5 mV below its final value at 60 ns and recovers from the
leg switching until about 120 ns. A calibration 15 ns earlier changed one code at ss, and one 20 ns
earlier a code at tt. A trimmed search that began right after DONE moved trimmed offsets by
0.25 mV on three of twelve amplifiers at ss and fs, and by 0.75 mV on one when the untrimmed search
had moved as well.

Other settings were measured on tt sample 1 and left out as well:

- method=trap took 28% fewer time points but moved offsets by 1 mV.
- chgtol=1e-13 took 58% fewer and moved offsets by up to 8 mV. For charges below chgtol, ngspice
  scales the allowed truncation error by chgtol instead of by the charge, so chgtol sets the time
  step here as much as reltol does.
- maxord=3 changed nothing, since ngspice raises the order of gear only to 2, and neither did itl4.
- Everything outside the transient, parsing the kit's libraries and writing waves.txt included,
  takes under 2 s of a run.

We ran the old and the new deck side by side with ngspice, on copies of the same `signoff sim` run
folders, so that both saw the same load:

| Corner | Runs | CPU s a run, old | CPU s a run, new | Iterations a run, old | Iterations a run, new |
|---|---|---|---|---|---|
| tt | 3 | 55.1 | 42.6 | 15,500 | 11,540 |
| ss | 4 | 57.1 | 43.3 | 15,220 | 11,330 |
| sf | 2 | 58.5 | 43.8 | 16,400 | 12,180 |
| fs | 3 | 59.6 | 42.3 | 15,340 | 11,520 |

Every run took 24 to 26% fewer iterations, and the twelve took 25% less CPU time in sum, with the
Newton tolerances included. In the clean-clone sign-off of 7fec6df the offset bench took 73.9
CPU-minutes against 97.3 before; without the tolerance step we expect about 79.

The figures were compared on 18 runs of `signoff sim`, three samples at tt, ss, sf and fs and three
more at ss and fs with `--seed 7`. Every trim code, calibration_cycles and untrimmed_mv stayed the
same, trim_setup_ns moved by at most 0.0001 ns, and trimmed_mv moved by 0.25 mV on one run (fs
sample 1). Single amplifiers did move by one search step: four of 72 untrimmed offsets by 1 mV, and
nine trimmed offsets by 0.25 mV, six of them between +0.125 and -0.125 mV. A search of twelve steps
shows why. Moving the untrimmed search from 20 to 35 ns shifts an offset by up to 0.05 mV at ss and
fs (none at tt), and the Newton tolerances by up to 0.06 mV, so an amplifier that close to a step
edge reads one step away. A full sign-off can therefore report untrimmed_mv 1 mV apart from the old
deck on a few runs. These figure comparisons were made with the Newton tolerances in place.

## The drawn array

The clean-clone sign-off of 7fec6df (2026-12-26, 8 cores) was the first on the extracted array.
Summed over its run folders it took 237.5 CPU-minutes:

| Bench | Runs | CPU-minutes | Run of 55556db |
|---|---|---|---|
| read | 30 | 78.2 | 71.0 |
| checkerboard | 5 | 74.7 | 66.6 |
| offset | 100 | 73.9 | 97.3 |
| mpfp and mpfp_mc | 4 | 4.0 | 4.4 |
| function, trim, bias, leak, fsm, rules | 14 | 6.6 | 6.8 |
| sram_array's leak | 1 | 0.1 | |
| total | 154 | 237.5 | 246 |

The read and checkerboard decks hold the array, and both took 10 to 12% longer on its extraction,
which couples every line to its neighbours through about 4,900 capacitors. The array's DRC, LVS
and extraction take under half a minute.

The clean-clone sign-off of 8e9240e, with the offset deck at the default vntol and abstol, summed
240.1 CPU-minutes: read 77.5, checkerboard 76.4, offset 75.8, mpfp and mpfp_mc 3.6, the rest 6.7.
The offset bench came out at 75.8 against 73.9 with the looser tolerances, less than the 7% that
the paired runs had measured for them. The sign-off is still 40 CPU-minutes over the budget of
200, and stays listed as ci_time.

## The model, the flow, the write bench and the faults

The clean-clone sign-off of c4c21b6 (2026-12-26, 8 cores) added the read model, the logic's flow
and energy run, the far-cell write bench and three planted faults on them. Summed over its run
folders it took 300.8 CPU-minutes:

| Bench | Runs | CPU-minutes | Run of 8e9240e |
|---|---|---|---|
| offset | 100 | 97.5 | 75.8 |
| read | 30 | 84.4 | 77.5 |
| checkerboard | 5 | 81.2 | 76.4 |
| model | 5 | 5.9 | |
| mpfp and mpfp_mc | 4 | 4.7 | 3.6 |
| function, trim, bias, leak, fsm, rules | 14 | 6.9 | 6.7 |
| fsm_flow (flow, timing and energy run) | 1 | 2.3 | |
| write | 5 | 1.5 | |
| planted faults (model and trim at five corners, write, layout, logic) | 17 | 16.3 | |
| sram_array's leak | 1 | 0.1 | 0.1 |
| total | 182 | 300.8 | 240.1 |

The offset deck did not change, and tt sample 1 still took 2,372 time points, as counted in the
section above, yet its runs took about 58 s each against 45 s in the run of 8e9240e. Part of the
rise is therefore the speed of this machine, which the gap between a run's deck and log cannot
separate from the work. The new parts add about 26 CPU-minutes, of which the faults are 16: a [[fault]]
reruns its row's bench at every corner, and the model bench's fault reruns all of its block runs.

A second clean-clone sign-off, of 7fdb76c (the same decks, with nothing else running on the
machine), gave the same figures (values.csv identical) and summed 286.7 CPU-minutes: offset 86.0,
read 80.5, checkerboard 79.5, faults 18.3, the rest 22.4. The same offset runs thus took 12% less
than in the run of c4c21b6, so two runs of the same decks on this machine can differ by about 14
CPU-minutes.

### Trapezoidal integration on the whole-macro decks

We reran four run folders of that sign-off with ngspice, each once as it was (gear, from the
configuration's [spice] options) and once with `method=trap` added to the deck's `.options` line,
all eight side by side:

| Run | Gear, CPU s | Trap, CPU s | What moved under trap |
|---|---|---|---|
| read, tt | 156 | 136 | idle_ua 25.2 to 40.2 uA, energy_pj 1.307 to 1.349, access_ns 1.108 to 1.145 |
| read, ss sample 5 | 158 | 140 | bl_diff_mv 64.4 to 57.8, access_ns 1.839 to 1.898 |
| checkerboard, ff | 918 | 777 | nothing; 256 bits |
| checkerboard, ss | 1,018 | 51 | the run ended after 244 time points without an error line |

The gear runs gave the sign-off's figures exactly. Trap saved 12 to 15% where it ran through, but it
moved the read figures and stopped the checkerboard at ss, so every deck keeps gear. The idle
current follows the trim codes, so its 60% rise suggests that calibration ended on other codes;
the runs did not save them.

## The sign-off outgrew CI's two hours

`.ci/run` on a clean clone of f35045d (2026-12-27, 8 cores) took 141 minutes, and CI stopped the run
of 78f6b38, which also raised the checkerboard's time-out from 30 to 60 minutes, at its 7,200 s.
Summed over the run folders of f35045d: offset 341.9 CPU-minutes (104 runs), read 189.8 (30),
checkerboard 150 (five runs stopped at 30 minutes; 40 to 43 minutes a corner when let run), trim
32.1 (5), planted faults 57.4, of which the trim fault took 53.7. A [[fault]] reruns its row's runs
two at a time, so the trim fault's five runs at reltol 5e-6 took 30 minutes after the other runs had
ended.

Two causes were measured, by `signoff sim` of the offset deck at tt, seeds 1 and 2, on clones of
older commits side by side (2026-12-28):

| Commit | Deck | Time points, seed 1 | CPU s a run |
|---|---|---|---|
| 7fdb76c | before the power-down | 2,372 | 87 (four runs at a time) |
| 65c6795 | power-down and wake before the trimmed search | 3,420 | 133 to 138 (eight at a time) |
| 5aa4224 | tail fired after the trim switches, threshold-referenced bias | 3,661 | 147 to 154 (eight) |
| 2ff9999 | 1 TOhm shunts, untrimmed search to 64 mV | 3,644 | 147 to 153 (eight) |
| 78f6b38 | charge dummies on the bias | 3,609 | 146 to 174 (four or five) |

- This machine ran the deck of 7fdb76c in 87 CPU-seconds against 45 to 58 in the sign-offs of
  2026-12-25 and 26, so it is about 1.6 times slower than the machine of those runs.
- The power-down and wake added about 1,050 time points (41%) to every offset run, not the 15% that
  the first hand runs suggested. A clock cycle of the wake, with the control block's clock halted,
  still takes about 41 time points, 20 at each edge of the clock source: after each of the pulse's
  breakpoints ngspice restarts the step at about 2 ps and grows it from there. In CPU time, with the
  tolerance eased in the wake, it is a quarter (136 against 109 CPU-seconds at tt, seed 1, the deck
  with and without the power-down side by side).

What was changed:

- The trim bench runs at reltol 1e-4 instead of 5e-6: about 140 CPU-seconds a run against 385, with
  the reach 0.6 to 1.9 mV higher at the five corners (design note "Sense amplifier trim", section
  "SAE from the control block").
- The checkerboard runs at the default tolerance with 1 TOhm from every node to ground, which runs
  the corner at ss that once stopped on a time step too small: 256 bits at every corner, 33 to 34
  minutes a corner with the five side by side, against 40 to 43 at reltol 5e-4.
- The offset bench powers down only in its runs of power_down = 1: the large-code case at every
  corner, which also gives wake_time and bias_off_in_power_down, and two seeds at ss
  (offset_trimmed_after_wake). The 100 runs of the mismatch seeds and the rounding case start the
  trimmed search at the first edge after DONE. At tt, seeds 1 and 2 left the same residuals with and
  without the power-down. `signoff sim` of the offset bench with two seeds at every corner (19 runs,
  eight at a time) took 41.4 CPU-minutes and met every offset row.

Tried and not kept:

- A clock from a behavioural source with tanh edges, which sets no breakpoints: the step grew past
  the clock's edges, the run took 1,023 time points, and calibration failed (every trimmed search
  ended at the edge of its +-8 mV range; tt, seeds 1 and 2).
- The read deck at the default tolerance with 1 TOhm shunts: 21% fewer time points on seeds 1 to 3
  at tt, but the far wordline at SAE rose from 37 to 52 mV and from 120 to 173 mV, the swing by 10 to
  33 mV and the energy of seed 3 by 0.009 pJ, against the sign-off of f35045d.
- chgtol=1e-13 on the read deck, at reltol 1e-3 and 2e-3: the reads failed (4 and 0 of 8 bits).
- The search steps' pauses moved from 3 ns after a rising edge onto the end of the falling edge, a
  breakpoint already: 3.2% fewer time points and 3.4% less time (tt, seed 1), and one amplifier's
  residual moved by a search step.
- KLU on the trim bench: the same figures in the same time.

`.ci/run` on a clean clone of 04885f2 (2026-12-28, 8 cores, nothing else simulating) took 101
minutes against 141 for f35045d: 88 minutes for the rows of sram64x4, 12 for its planted faults, and
under two for the set-up, the tests and sram_array. Every row held but bl_swing, which is listed
open, and the largest offsets at each corner were those of f35045d. Summed over its run folders:

| Bench | Runs | CPU-minutes | Run of f35045d |
|---|---|---|---|
| offset | 109 | 272.2 | 341.9 (104 runs) |
| read | 30 | 162.2 | 189.8 |
| checkerboard | 5 | 158.8 | about 205 when let run (150 with the time-outs) |
| model | 5 | 13.6 | |
| trim | 5 | 11.8 | 32.1 |
| mpfp and mpfp_mc | 4 | 10.5 | |
| function, standby, fsm_flow | 3 | 22.0 | |
| write, bias, leak, fsm, rules | 13 | 4.3 | |
| planted faults | 5 | about 46 | 57.4 |
| total | | about 700 | about 810 |

The 100 offset runs, 30 reads and five checkerboards that the locked rows ask for come to about 570
CPU-minutes on this machine, so the budget of 200 stays out of reach, and it stays listed as
ci_time.
