# Sense amplifier trim

These were met while designing the trim of sram_sa on its own bench.

- Long trim legs injected charge at firing. Legs that add width, gated from the opposite latch
  node or from the enable, form their channels when the tail falls. That charge (0.3 to 1 fC)
  outweighs one 4 mV step (about 0.035 fC on the latch node), and reversed the trim's sign. The legs
  became current sinks that conduct all the time behind a switch, so only a current steps in when
  the latch fires.
- The legs' shared node held about 40 fF while at 0 V, because its legs were in triode. It is now
  held at VDD through a cascode.
- Switching leg sources kicked the shared bias and left the trim 14 mV weak after a code change of
  0 to 15 at tt. The legs are switched at their drains instead, and the bias no longer changes with
  CAL.
- The output latch left a 3.5 mV memory of the last result, because its load depends on the state
  and kicked the latch nodes during the common-mode dip. The set and reset gates now open on out_b,
  one stage after the tail fires (section "SAE from the control block"), and the memory is under
  0.3 mV.

## Uneven steps

While the tail fired on SAE itself, the offset against code compressed at large codes and low
supply. With the first trim bias (diode of six unit legs) the single-amplifier trim bench of then,
whose SAE came from an ideal source, gave steps of about 6.2 mV a code near code 0 and 3.6 mV a code
from 8 to 15 at ss and 1.08 V, a worst step of 1.72 LSB, and 2.12 LSB at fs and 1.08 V. With the
constant-gm blend whose unit current was 31% larger, worst_step_lsb was 0.81 to 1.76 at 1.32 V and
1.33 to 3.38 at 1.08 V over the five corners and four crossings. The offset still rose with every
code, and offset_trimmed was at most 4.875 mV on the 100 runs of the sign-off of 65c6795, largest at
ss where the uneven steps near the chosen code set the residual. The section "SAE from the control
block" found the cause of the lateness that this section traced, and its fix evened the steps.

The figures below are from runs on 2026-12-26, either `signoff sim` runs or hand runs of copies of
their decks with the one change named. In those runs every trial of that bench started with the
output latch at Q = 0 (an .ic on xsa.hold_q), because its operating point was left at either side
from trial to trial and moved the threshold by up to 2 mV at ss, 1.08 V and -20 C.

### Cause

The first guess was that the cascode and then the sinks leave saturation at large codes. Ideal parts
put in their place on a copy of the ss, 1.08 V deck (first bias) refute it.

| Change on the copy | Worst step (LSB) |
|---|---|
| none | 1.72 |
| each sink an ideal current of its units | 1.68 |
| cascode ideal (leg node held at 0.5 V, its current taken from the shared node) | 2.03 |
| cascode, switches and sinks one ideal current on the shared node | 2.01 |
| xprz ten times wider | 0.58 |
| xcsz four times wider on each shared node | 0.60 |
| 5 fF between the two shared nodes | 1.95 |

Probes of the same deck show why the shared node matters. 80 to 100 ps after SAE, sink_zero lay 180
to 430 mV above the falling latch node, and below code 15 it stayed above it for the whole decision,
so it gives charge back through xpjz rather than taking the legs' current from the node. The legs
only pull the shared node down, and the trim is the difference between the two sides' returns. The
return goes with the square of xpjz's overdrive, so a side pulled down by a large code returns less
per code. At 1.50 ns, 100 ps after SAE, the differential current per code at code 15 was 17% below
that at codes 1 and 4, and 25% at 1.60 ns. This explains why the compression halves at 1.32 V, where
xpjz has more overdrive, and why more capacitance on each shared node helps while capacitance
between them does not. Two bounds come from ideal currents switched onto the latch nodes at SAE,
without the legs. A current on one side at a time gives 0.42 LSB at ss and 1.08 V, because it also
speeds the latch's common mode and the two sides answer it by about 10% differently. A purely
differential current gives 0.17 LSB.

### Attempts

| Leg change | Worst step at 1.08 V (LSB) | Reach at ss_cold, 1.08 V | Read energy at tt | Failing case |
|---|---|---|---|---|
| xcsz 2 um | 1.05 at ss | | +0.020 pJ | steps |
| cascodes 8 um | 1.14 at fs | 41.5 mV | +0.030 pJ | steps, reach |
| equaliser between the shared nodes while SAE is low | 1.69 at fs | 37.4 mV | +0.007 pJ | steps, reach |
| 10 kOhm in series with xprz | 5.0 at fs | | | steps, the charge shared at the join compresses too |
| xprz held on one stage into SAE | 0.99 at ss | | | mean step 2.7 mV at ss, fed from VDD while both switches are on |
| xpjz open only for three stages after SAE | 0.42 at ff_low_hot | 22.7 mV | | reach |
| NMOS beside xpjz, gate on SAE | 0.60 at fs | 41.4 mV | | the two ends now off by +0.56 and -0.60 |
| 5 fF from SAE onto each shared node | 0.32 at ff_low_hot | 52.0 mV | +0.108 pJ | energy, mean step 8.1 mV at fs |
| equaliser, sae_b inverter 2 um / 0.3 um, xpjz 1 um, xcsz 2 um, cascodes 16 um | 0.21 at fs | 45.6 mV | +0.138 pJ | energy |
| sae_b inverter 2 um / 0.3 um, xpjz 1 um, cascodes 8 um, unit current x0.58 | 0.25 | 51.9 mV | | mean step 8.7 mV at fs |
| sae_b inverter 2 um / 0.3 um, cascodes 8 um, unit current x0.76 (built) | 0.80 at ss_bcs | 51.3 mV | +0.047 pJ | steps |

Rows down to the one with 16 um cascodes were run with the first bias, the last two with the present
bias scaled as named. The read energy is the read bench at tt by hand on a copy with the change,
against 1.3152 pJ (first bias) and 1.3302 pJ (present bias). Both changes that brought the hot
corners at 1.08 V near 0.3 LSB at the first unit current added 0.1 pJ or more to a read, against the
0.012 pJ left under 1.5 pJ by the trimmed read with the calibration logic (read bench at tt, five
samples, 1.4332 pJ, plus 0.055 pJ). A stronger xpjz (2 um, first bias) raised the mean step by 97%
at fs and 39% at ss_cold, so it cannot buy reach either.

### Not adopted

The best even-stepped version that stays near the energy budget skews the sae_b inverter (NMOS 2 um,
PMOS 0.3 um), so that xpjz joins the shared node to the latch node earlier in the common-mode dip,
widens both cascodes to 8 um, and takes the unit current back to 0.76 times that of the constant-gm
blend (output diode 1.05 um with the 7 um output), because with the blend its mean step reached 8.24 mV at
fs and 1.08 V and the offset bench at ss ended at 6.125 and 5.125 mV on two of three seeds. On hand
runs of copies of the `signoff sim` decks it gave:

| Corner | Reach 1.08 V (mV) | Step 1.08 V (mV) | Worst 1.08 V (LSB) | Reach 1.32 V (mV) | Step 1.32 V (mV) | Worst 1.32 V (LSB) |
|---|---|---|---|---|---|---|
| tt | 79.6 | 5.32 | 0.43 | 81.9 | 5.47 | 0.19 |
| ss | 91.1 | 6.16 | 0.63 | 96.4 | 6.43 | 0.26 |
| ff | 82.5 | 5.50 | 0.44 | 81.3 | 5.43 | 0.20 |
| sf | 66.0 | 4.42 | 0.28 | 71.0 | 4.74 | 0.13 |
| fs | 106.2 | 7.10 | 0.79 | 107.8 | 7.19 | 0.37 |
| ss_cold | 51.3 | 3.42 | 0.26 | 60.3 | 4.02 | 0.13 |
| ff_low_hot | 122.8 | 8.18 | 0.64 | 115.9 | 7.73 | 0.28 |
| ss_bcs | 105.3 | 7.10 | 0.80 | 109.8 | 7.32 | 0.33 |
| ff_wcs | 75.7 | 5.05 | 0.38 | 75.8 | 5.06 | 0.16 |

The offset bench gave 3.625, 3.375 and 2.375 mV at ss and 2.375, 3.125 and 0.875 mV at fs (three
seeds each), and the bias bench a start-up of 56.3 ns and a wake of 63.1 ns at ss. It still misses
0.3 LSB at the hot corners at 1.08 V and the 8 mV step at ff_low_hot, 1.08 V, and the read bench at
tt gave 1.3771 pJ and 1.3985 to 1.4475 pJ over five seeds. With the calibration logic's 0.055 pJ
that trimmed read is 1.502 pJ, over the 1.5 pJ of the goal read_energy_trimmed_with_logic, so the
legs were left as they were. The same runs showed that the output latch's memory of the last result
was 1.8 to 2 mV at ss_cold and 1.08 V (Q = 0 against Q = 1 at the start of a trial).

## SAE from the control block

The single-amplifier trim bench fired SAE and SAEQ_B from ideal sources with 50 ps edges through
1 kOhm. In the macro, sram_ctrl drives SAE through xnso and xpso into the four amplifiers, and its
rise takes about 200 ps (10 to 90%, tt). The trim bench now clocks sram_ctrl at 200 MHz in read
cycles into four amplifiers behind their column muxes and searches all four at once, each at its
own code. On the amplifier as it then was (tail on SAE), the reach fell short of 50 mV
(`signoff sim`, 2026-12-27, reltol 5e-6):

| Corner | Single-amplifier bench (mV) | Bench fired by sram_ctrl (mV) |
|---|---|---|
| tt | 77.0 | 49.0 |
| ss | 77.4 | 47.7 |
| sf | 63.7 | 44.0 |
| ss, 1.08 V, -20 C | 51.5 | 32.1 |

The reach needed a tight tolerance on that amplifier: at sf it was 41.0, 43.5, 44.0 and 44.0 mV at
reltol 1e-4, 2e-5, 5e-6 and 1e-6, so the bench ran at 5e-6. On the present amplifier (tail fired after
the trim switches, charge dummies on the bias) the trim bench at the five corners gave, `signoff sim`
on 2026-12-28 against the clean-clone sign-off of f35045d:

| reltol | tt | ss | ff | sf | fs | CPU s a run |
|---|---|---|---|---|---|---|
| 5e-6 (sign-off of f35045d) | 62.79 | 65.92 | 62.50 | 64.36 | 62.60 | about 385 |
| 2e-5 | 63.18 | 66.31 | 62.50 | 64.75 | 62.79 | 220 to 260 |
| 1e-4 | 63.96 | 67.77 | 64.06 | 66.31 | 63.18 | 135 to 145 |

The bench now runs at 1e-4, whose reach reads 0.6 to 1.9 mV (1 to 3%) above the run at 5e-6, so that
it and the planted fault that reruns it at the five corners, two at a time, fit in CI's time
(design note "Whole-macro runs were ten times slower than planned", section "The sign-off outgrew
CI's two hours"). The trim-table runs named in this note and in the design note "The shared trim
bias" were taken at 5e-6.

The same lateness left one residual above 5 mV at ss. The offset bench took threshold shifts on its
input pairs, and with 2.1 mV on amplifier 1, that amplifier of sample 2 lay at 3.5 mV before
calibration, just past the search's rounding point between codes 0 and 1. The search took code 1,
whose step there was about 8.6 mV, and left -5.125 mV (1.5 and 1.8 mV of shift left -4.375 and
-4.875 mV, and 2.4 mV kept code 0). Its rounding point lay below 3.5 mV, under half of its step, so
an offset between them ended further from zero than it began. Without mismatch the first step at ss
was 7.45 mV on the offset bench, the rounding point 3.0 to 3.4 mV, and no shift took an amplifier
above 5 mV. That case stays
as the row offset_trimmed_rounding. The mismatch draws follow the netlist, so each change of the
amplifier's devices gives sample 2's amplifier 1 another offset, and the row's shift is set again. With
the charge dummies of section "Leg switching and the shared bias", hand runs of sample 2's ss deck
with 1.8, 2.2, 2.6, 3.0, 3.6, 4.2 and 4.8 mV taken from that threshold kept code 0 up to 2.6 mV of
shift (2.625 mV left) and took code 1 from 3.0 mV (-1.625 mV left), so the row takes 3.0 mV. With
even steps the case now leaves less than half a step.

### Cause

The tail xntail took its gate from SAE and conducted from SAE's threshold. The legs reach the latch
node only through xpjz, which opened when the amplifier's own inverter had turned SAE round (sae_b
below about 0.8 V). In a probe of the deck at tt (code 0, no input), the tail node began to fall
about 60 ps before xpjz opened, and the latch nodes were then already on their common-mode dip. The
pair had made most of its decision before the trim current arrived, and a side whose shared node a
large code had pulled down gave back less charge when xpjz did open, which is the compression of
the section above. A sharp SAE hid most of this.

### Fix

The tail and xprz now switch on out_d, the stage after sae_b, which was already the first delay
stage of the output set and reset. xpjz opens as sae_b falls, and one stage later out_d fires the
tail and turns xprz off together. The leg current then flows from the latch node from the first
moment of the decision, and the ordering no longer depends on SAE's edge. xndl and xpdl, which now
drive the tail's gate, are 0.6 and 1.2 um (from 0.3 and 0.6 um).

With the unit current left as it was, the trim became four times as effective and linear in the
code: 194 mV of reach at tt, 153 mV at sf and 132 mV at ss, 1.08 V and -20 C, with the first step
within 10% of the mean step (1u and 2u for xndl and xpdl, xnsi 1u). The unit current was therefore
cut, and the bias block's constant-gm core replaced. The step per microampere of unit current, taken
from trim and bias runs at eight of the nine corners and crossings, rises with temperature (by about 30% from -20 to
105 C) and falls as the supply rises (by about 30% from 1.08 to 1.32 V), while the constant-gm core's
current rose 2.5 times from -20 to 105 C at ss. With the old blend scaled down, the mean step spread
from 3.3 mV at ss, 1.08 V, -20 C to 9.6 mV at ff, 1.08 V, 105 C. A core that holds a gate-source
voltage across a resistor falls with temperature, and about 30% of it with 70% of the triode
reference keeps the step nearly flat (design note "The shared trim bias").

| Attempt | Figures (trim bench, reltol 5e-6) | Failing case |
|---|---|---|
| sae_b inverter skewed (NMOS 2 um, PMOS 0.3 um), tail on SAE | reach 98.4 mV at tt, first step 8.9 mV against a mean of 6.6 mV | the steps still compress |
| tail and xprz on out_d, xndl and xpdl 1u and 2u, xnsi 1u | reach 132 to 194 mV, mean step 8.8 to 12.9 mV (tt, sf, ss_cold) | step too large; read 0.090 pJ dearer at tt |
| the same, tail on out_d with xndl and xpdl 0.5u and 1u, xprz on SAE or on out_d | first step 29.9 and 17.3 mV at tt, against 13.6 mV | the step grows with the delay from xpjz to the tail |
| tail and xprz on out_d, output diode 13 units, constant-gm blend | mean step 3.28 mV (ss_cold) to 9.59 mV (ff_low_hot) | reach 49.1 mV at ss_cold, half a step of 4.8 mV at ff_low_hot |
| threshold-referenced core, diode 12 units, xndl and xpdl 1u and 2u | mean step 3.80 (ff_wcs) to 5.05 mV (ss_bcs) | read 1.3893 pJ at tt, 0.059 pJ dearer |
| the same with xndl and xpdl 0.6u and 1.2u, xnsi 0.6u, diode 14 units (built) | see below | none |

The bias block's output diode is now drawn in fingers of the unit leg's width. As a single wide
finger, the share of its current that a unit leg takes moved by a factor of two between corners in
weak inversion, because the narrow unit leg's threshold differs from the wide diode's.

### Figures

Runs of the built amplifier and bias (`signoff sim`, 2026-12-27, schematic):

| Bench | Figures |
|---|---|
| trim, all four passes, 1.08 and 1.32 V, five corners and four crossings | reach 53.4 to 78.0 mV, mean step 3.56 to 5.21 mV, step error at most 0.13 LSB; sign decided at 0.51 to 0.63 of the first step and the last bit at 0.38 to 0.48 (design note "The shared trim bias", section "Reach") |
| trim at tt and ss, 1.08 V and -20 C, reltol 1e-4, 2e-5, 5e-6 and 1e-6 | 64.0, 63.2, 62.8, 62.6 mV and 63.3, 62.8, 62.8, 62.6 mV |
| offset, samples 1 to 3 at ss and fs | after calibration at most 3.125 mV (ss) and 1.875 mV (fs); before, up to 21.5 mV |
| offset_trimmed_rounding, samples 1 and 2 at ss | 2.875 mV |
| read at tt, five samples | 1.3529 pJ without mismatch, 1.3617 to 1.4067 pJ with it; access 1.102 ns |
| trim bench with a preset cycle of 100 mV of either sign before each search step, code 0 | threshold 0.29 mV apart at ss, 0.06 mV at tt and at ss, 1.08 V, -20 C |

The untrimmed offsets are larger than before. Over samples 1 to 3 at ss the largest was 17.5 mV,
against 14.5 mV over samples 1 to 3 of the earlier amplifier (the draws follow the netlist, so these
are other amplifiers), and the 24 offsets at ss and fs had a root mean square of 13.2 mV. Which
devices add the difference was not traced. The reach at the five corners, at least 59.3 mV, covers
about four and a half times that.

## Leg switching and the shared bias

The search decides each trial at the first SAE after its leg enables change, and the four
amplifiers change theirs together. A leg's gate holds more charge with its drain at 0 V, where a
disabled leg sits, than in saturation, so enabling a leg gives charge back to the shared BIAS. In a
charge run of one 8-unit leg at fs, 105 C, with its gate held at 0.39 V, moving its drain from 0 to
0.6 V gave back 2.71 fC, and from 0.6 to 1.32 V a further 0.46 fC. Four such legs make about 11 fC
on the 0.45 pF of leg gates, and BIAS jumped 24 mV at the 8-unit trial in an offset run at fs
(sample 1). The bias block restores it with a time constant of about 6 ns, so the trial's legs
carried more than their settled current at its SAE, and the search cleared bits that it should have
kept. The error grows with the code, so it showed only where an amplifier needed 8 or more units.

The offset bench showed it once threshold shifts placed the four amplifiers 55 to 59 mV from balance
(row offset_trimmed_large_codes; shifts of 34.0, 36.2, 36.5 and 36.8 mV, without mismatch). The
offset row's 20 samples at fs had not (`signoff sim` before the fix): their amplifiers lay within 33
mV of balance, and the largest residual was 4.125 mV. BIAS at each decision's SAE, against its value
in the reads after the wake (`signoff sim`, 2026-12-27):

| Corner | Sign | 8-unit trial | 4-unit trial | 2-unit trial | 1-unit trial | After the wake | Largest residual |
|---|---|---|---|---|---|---|---|
| fs, before | 377.4 mV | 390.1 | 390.8 | 386.5 | 382.2 | 376.3 | 6.375 mV (code 11) |
| fs, compensated | 374.0 | 375.5 | 375.5 | 375.6 | 376.4 | 376.3 | 2.875 mV |
| ss, before | 438.1 | 451.2 | 454.2 | 448.0 | 448.2 | 444.7 | 6.125 mV (code 11) |
| ss, compensated | 434.7 | 437.0 | 438.8 | 440.7 | 442.2 | 444.6 | 3.625 mV (code 13) |

### Fix

Each binary weight now has a dummy device on BIAS whose source and drain a NOR of the weight's two
enables pulls low as the leg is enabled on either side. The dummy forms its channel as the leg
leaves triode, so the charge on BIAS is the same at every code, and no current flows in it. The half
legs share one NOR, which is low while CAL is high. Charge runs of each leg against its dummy (steps
of the drain from 0 V to VDD less 0.6 V, and of the dummy's terminals from VDD to 0 V, at the five
corners, -20, 27 and 105 C, both supply ends and unit currents of 0.5 to 0.9 uA) set the sizes: the
dummy gives back 0.96 to 1.14 of its leg's charge for the unit, 0.96 to 1.04 for 2 units, 0.97 to
1.11 for 4, 0.90 to 1.13 for 8 and 0.95 to 1.04 for the half leg. The NORs switch only when a code
changes, so a read draws nothing more. Their first build, with every device 0.5 um long, raised the
standby current at ff, 1.32 V and 105 C from 2.52 to 2.94 uA (standby bench, `signoff sim`, against
the sign-off run of 5a752b7): on this kit an off NMOS 0.15 um wide leaks 10.5 nA at 0.5 um and 1.1
nA at 0.13 um, while an off PMOS 0.3 um wide leaks 0.3 nA at 0.5 um and 3.0 nA at 0.13 um. The NMOS
are now of minimum length and the PMOS 0.5 um, and the standby current is 2.56 uA. The read bench at
tt gives 1.3529 pJ and an access of 1.102 ns, as before.

What was weighed and not built:

| Option | Why not |
|---|---|
| Steer a disabled leg's current to VDD while CAL is high, so that its drain never sits at 0 V | every disabled leg's drain falls to 0 V at DONE, and the charge of up to 30 units an amplifier lands on BIAS at once (estimated 90 mV at fs), just before the first read |
| Give each trial more cycles | with a 6 ns time constant the 8-unit trial needs about three more cycles to come within 1.3 mV, and calibration may take 10 cycles, of which 8 are used |
| A faster bias output | a 1 ns time constant on 0.45 pF needs about 40 uA more in weak inversion; the trimmed read with the logic has 0.039 pJ, about 6 uA, left under its goal |
| Redundant weights in the search | corrects a wrong trial later, but still decides it on an unsettled bias |

### Figures

`.ci/run` on a clean clone of f35045d (2026-12-27), offset bench, 20 seeds a corner, each after a
power-down and wake: offset after calibration at most 2.875 mV at tt, 3.125 at ss, 4.625 at ff
(seed 19), 3.875 at sf and 2.875 at fs. In that ff seed BIAS at the trials' SAE lay within 0.8 mV
of its value in the reads; its amplifier 0, 15 mV from balance, took code 3 where code 4 would
have left about -1 mV. Before calibration the largest of the four was 5 to 37 mV, and the root mean
square of all four was 10.9 (ss) to 13.6 mV (ff). offset_trimmed_large_codes gave 3.625 mV at ss
and 2.875 mV at fs, and offset_trimmed_rounding 3.125 mV (amplifier 1 of sample 2 -1.625 mV). In
the clean-clone sign-off of 04885f2 (2026-12-28) the 100 seeds' runs search right after DONE, without
the power-down, and gave the same largest offset at every corner; offset_trimmed_large_codes, now at
every corner and after a wake, gave 1.875 to 3.625 mV (ss the largest).

### What is left

At ss, 1.08 V and 105 C BIAS is still rising from the supply step while the search runs: 10 mV under
its value after the wake at the sign decision and 2.4 mV at the 1-unit trial. The search then keeps
too many units at large codes, and the row's ss figure of 3.625 mV is code 13 where 12 would leave
about -1.2 mV. The offset bench releases RST_N 48 ns after the supply step, near the datasheet's
minimum of 50 ns of RST_N low; the bias start-up is listed as not met for the legs as wired
(signoff/pending, trim_bias_startup).

In a hand run of the offset deck at ss without mismatch, with shifts of 33 to 39 mV and before the
fix, starting the trimmed search one cycle later moved one amplifier's residual from 0.125 to -1.375
mV: the first read after the wake decides up to about 1.5 mV apart from the reads after it. This was
not traced (signoff/pending, first_read_after_wake).
