# The shared trim bias

The four sense amplifiers take their leg bias from one block, sram_trim_bias. Its output BIAS drives
the gates of 4 x 34 leg devices, about 0.45 pF. The block is a threshold-referenced core (xnfollow
holds the gate-source voltage of xnref across a p+ poly resistor, with a start-up kick), a triode
PMOS reference beside it, and an output mirror whose diode is 14 unit legs wide, drawn in fingers of
the unit leg's width. The unit current is the sum of the two references' copies, about a third from
the core, and is 0.62 uA at tt. Nothing in the block changes with CAL, so the legs see the same bias
in calibration and in reads. SLEEP puts the block into an off state for power-down (section "Off
state and wake").

The block is chosen on what the trim must do at every corner and supply: reach 50 mV, with a step
small enough that half of it stays well under 5 mV. Since the amplifier's tail fires one stage after
its trim switches open (design note "Sense amplifier trim", section "SAE from the control block"),
its step is close to proportional to the unit current, and the block's task is to make the current
follow the amplifier's step per microampere across the corners.

## What was tried

All figures are from `signoff sim` runs of the bias bench (benches/bias.sp) and the trim bench at
the corners named, on the schematic. The first four rows were judged with the amplifier's tail on
SAE and the single-amplifier trim bench of then.

| Attempt | Unit current | Trim step | Failing case |
|---|---|---|---|
| Beta multiplier with BIAS as its own cascode gate, 4u/4u mirror devices, 50 kOhm rppd | 1.64 uA at tt | not measured | BIAS not settled 240 ns after a supply step at tt, ss and fs; unit current 15% apart from 1.08 to 1.32 V at tt, up to 59% at sf |
| Small core devices, 24 kOhm rhigh, buffered output of six units | 2.33 uA at tt, 1.34 (sf) to 4.65 uA (fs) | mean 3.73 (sf) to 7.18 mV (fs) | 0.88 uA at ss and -20 C, half the tt current; rhigh moves 25% between its corners and has -2300 ppm/K |
| The same core with rppd (46 and 62 um long) | 1.83 (sf) to 4.20 uA (fs) at 46 um | first step 3.3 (ff) to 9.3 mV (ss) at 62 um | reach 46.9 mV at ff and a 9.3 mV first step at ss, both with the 62 um resistor |
| Constant-gm core (80 um rppd) plus a triode reference (0.4/4.8 um), diode 5.3 units, output 3.5 times | 1.20 (ss_cold) to 3.40 uA (ff) | mean 3.45 (ss_cold) to 6.62 mV (ff_low_hot) | with the tail fired as in the macro, reach 32.1 mV at ss_cold and 44.0 mV at sf |
| The same, with the tail on out_d and the diode 2.5 times wider | 0.71 uA at ss, 2.5 times less at every corner | mean 3.28 (ss_cold) to 9.59 mV (ff_low_hot) | reach 49.1 mV at ss_cold, half a step of 4.8 mV at ff_low_hot |

With the tail on out_d, the step per microampere of unit current, taken from those last trim runs
and the bias bench at eight of the nine corners and crossings, was 4.9 (ff) to 9.1 mV (ss_bcs). It
rises by about 30% from -20 to 105 C and falls by about 30% from 1.08 to 1.32 V. The constant-gm
core's current, run alone, rose 2.5 times from -20 to 105 C at ss, the wrong way, and the triode
reference alone varied 2.2 times between ss_cold and ff_low_hot, both at 1.08 V. The gate-source
voltage of a weak-inversion device falls with temperature, so a core that holds it across a
resistor falls too, and with the triode reference's rise with the supply a blend of about one third
core and two thirds triode reference holds the step nearly flat. The first build of that core rang
at 90 MHz at ff, 1.32 V and -20 C, which xcgate on the follower's gate damps.

## The supply

The unit current follows the supply, by 30 to 55% over the range at the five corners and four
crossings (bias bench, supply_pct), because the triode reference does. The amplifier's step per
microampere falls as the supply rises, so the step itself moves by only 2 to 7% (section "Reach"). No bias
holds a calibration across the whole supply range anyway, because the latch's own offset moves by up
to 3 mV between 1.08 and 1.32 V (doc/notes/crossings.md), so calibration is repeated by RST_N after
a supply change.

## Reach

The trim must reach 50 mV at every corner and crossing, with a step whose half stays well under
5 mV. `make trim-table` runs the trim bench with all four passes at both ends of the supply at the
five corners and the four crossings. On 2026-12-27, with the bench at reltol 5e-6, it gave (the
bench now runs at 1e-4, whose reach at the five corners reads 0.6 to 1.9 mV higher; design note
"Sense amplifier trim"):

| Corner | Reach at 1.08 V (mV) | Step at 1.08 V (mV) | Worst step at 1.08 V (LSB) | Reach at 1.32 V (mV) | Step at 1.32 V (mV) | Worst step at 1.32 V (LSB) |
|---|---|---|---|---|---|---|
| tt | 62.4 | 4.16 | 0.06 | 65.5 | 4.37 | 0.13 |
| ss | 65.9 | 4.40 | 0.07 | 68.7 | 4.58 | 0.06 |
| ff | 60.1 | 4.01 | 0.05 | 62.5 | 4.17 | 0.07 |
| sf | 64.4 | 4.29 | 0.04 | 67.2 | 4.48 | 0.05 |
| fs | 59.3 | 3.96 | 0.06 | 62.6 | 4.17 | 0.06 |
| ss_cold | 62.8 | 4.19 | 0.08 | 67.1 | 4.48 | 0.05 |
| ff_low_hot | 60.1 | 4.01 | 0.07 | 64.0 | 4.27 | 0.05 |
| ss_bcs | 76.5 | 5.10 | 0.06 | 78.0 | 5.21 | 0.07 |
| ff_wcs | 53.4 | 3.56 | 0.04 | 56.9 | 3.80 | 0.06 |

Every reach is at least 53.4 mV (ff_wcs at 1.08 V) and every mean step at most 5.21 mV (ss_bcs).
The step error is at most 0.08 LSB except at tt and 1.32 V, where the seven codes from 8 to 15 come
to 7.13 steps (0.13 LSB).

The crossings are those of `make crossings`: ss_cold is ss at -20 C, ff_low_hot ff at 105 C,
ss_bcs ss at 105 C with fast passives and ff_wcs ff at -20 C with slow passives. The same runs give
the search's decision points as fractions of the first step: the sign is decided at 0.51 to 0.63
of a step and the last bit at 0.38 to 0.48, because the half leg (one unit at twice the length)
carries a little more than half a unit's current.

## Start-up

Every macro deck starts from 0 V with the supply already up. The core needs its kick for 10 to
20 ns, and the output then charges the 0.45 pF of leg gates with about 9 uA at tt, so BIAS is
within 1% of its final value 28 to 60 ns after the supply step (bias bench, startup_ns, five corners
and four crossings, 59.75 ns at ss). The benches therefore start the clock at 45 ns and hold RST_N
low over its first two edges, so the first calibration decision comes about 70 ns after power-up,
and the project row trim_bias_startup holds startup_ns to 65 ns. A user must likewise hold RST_N low
for the first 50 ns after the supply is up. Over 20 mismatch samples at ss (`signoff sim --samples
20`, 2026-12-27) startup_ns was 55.6 to 63.1 ns. The bias bench holds the legs' drains at 0.6 V. At
power-up every leg is off with its drain at 0 V, where its gate holds more charge, and with every
drain at 0 V the same bench at ss gives 76.7 ns, and 71.7 to 81.9 ns over the 20 samples (hand runs),
so the row is not met for the legs as wired (signoff/pending, trim_bias_startup).

The core's gate and mirror nodes were first drawn with 4u/4u and 16u/2u devices, and their
capacitance kept the core creeping for 100 ns after the kick had cleared. The output PMOS gates hang
on a diode of their own for the same reason. A boost of the output during reset was tried and
dropped, because the boosted and plain states settled 3% apart and the switch-off dipped BIAS by
7%.

The block draws 14.7 to 28.2 uA at the five corners (bias bench, supply_ua), 20.7 uA at tt, about
0.12 pJ of each 5 ns cycle there.

## Off state and wake

While SLEEP is high the block draws only leakage. The two branches that conduct with a gate at a
rail are opened: the triode reference by an NMOS in series with the drain of xptriode, and the
start-up pull-up by a PMOS in series with the drain of xpkick. The core's mirror gates and the
output mirror's gate are pulled to VDD and BIAS is pulled to VSS. The kick node, the follower's gate,
the cascode and triode nodes and the copy node between stacked NMOS are clamped to VSS, xr holds ref
at VSS, and the two switched drains float up to VDD through their own devices. Every node then sits
at a rail, so the supply current settles within 20 ns, and every wake starts from the same state
whatever the length of the power-down. The off state adds 12 devices, and only the triode switch
carries part of the unit current.

When SLEEP falls, kick rises and starts the core, which is up about 10 ns later. BIAS then charges
from 0 V through xpout, and its last few millivolts settle with the time constant of the leg gates
on xndrive. The unit current settles 6 to 12 ns after the BIAS voltage.

### The bench

The first run of the bias bench continues past the supply step: SLEEP rises at 300 ns and falls at
500 ns. The on-state figures and the reference values of the wake are taken just before SLEEP rises.
The bench prints three more figures:

| Figure | Meaning |
|---|---|
| sleep_ua | mean supply current from 400 to 500 ns, printed only when its two halves agree within 10% |
| wake_unit_ns | last time after SLEEP falls at which the replica leg's current is outside 1% of its value before the power-down |
| wake_bias_ns | the same for the BIAS voltage |

A wake that is not inside its band 240 ns after SLEEP falls prints no figure, and a wake that
settles elsewhere than the on state never gets inside. The measurements have known-answer tests on
an ideal stand-in of the block (tests/test_bias_bench.py).

### Figures

`signoff sim` runs of the bias bench on 2026-12-27, on the schematic, at the five corners of
signoff/sram64x4.toml and the four crossings of signoff/crossings/sram64x4_crossings.toml:

| Corner | unit_ua | supply_ua | startup_ns | sleep_ua | wake_unit_ns | wake_bias_ns |
|---|---|---|---|---|---|---|
| tt | 0.6204 | 20.7 | 38.55 | 0.0022 | 46.9 | 38.6 |
| ss | 0.4266 | 14.7 | 59.75 | 0.012 | 69.6 | 57.9 |
| ff | 0.8746 | 28.2 | 27.95 | 0.0015 | 34.0 | 28.1 |
| sf | 0.5543 | 20.0 | 39.25 | 0.00024 | 49.2 | 39.8 |
| fs | 0.6434 | 19.8 | 43.25 | 0.087 | 49.4 | 42.3 |
| ss_cold | 0.4585 | 17.1 | 44.95 | 0.00006 | 57.1 | 46.1 |
| ff_low_hot | 0.5351 | 16.6 | 51.95 | 0.15 | 54.3 | 47.1 |
| ss_bcs | 0.4812 | 17.0 | 58.55 | 0.012 | 66.8 | 55.9 |
| ff_wcs | 0.8179 | 26.0 | 28.15 | 0.0015 | 34.7 | 28.8 |

At ff, 1.32 V and 105 C, the corner of the standby budget, sleep_ua is 0.16 uA (`--at temp=105`).
Over 20 mismatch samples at ss, wake_unit_ns was 68.8 ns on average, with a sigma of 2.7 ns and a
largest value of 75.8 ns, and the unit current spread by 9% (one sigma).

The wake from the off state takes about as long as the cold start, because in both the core is up
within about 10 ns and BIAS then charges from 0 V.

### Wake count

The output sets the wake. The logic waits 18 cycles (90 ns) from SLEEP falling to DONE. That covers
the slowest corner without mismatch (69.6 ns at ss) by 20 ns and the slowest of the 20 mismatch
samples at ss (75.8 ns) by 14 ns, 7.8 sigma above their mean, with the legs' drains at 0.6 V. The
legs that the codes leave off have their drains at 0 V, and with every drain there the wake at ss is
90.0 ns, and 84.2 to 98.1 ns over the 20 samples (hand runs), so the count has no margin for them
(signoff/pending, trim_bias_wake). The top cell has no wire load on
TRIM_BIAS; with the earlier core, 15 and 30 fF of wire at ss (hand runs) lengthened the wake by 2.7
and 5.4 ns.

Shortening the wake further needs a stronger output while waking that settles to the same value.
A copy of the output three times as wide, at the unit current density and switched onto BIAS while
waking (driven from a test source, before any timer was built, with the earlier core), made the wake
slower and settled 6% apart. Its PMOS gates more than tripled the load on the output mirror's diode,
and its power switch dropped part of the copy's current. A copy with a diode of its own would draw
its reference current all the time and would still need a timer and a switch-off that does not kick
BIAS, which is where the earlier boost failed.

### What failed

- A PMOS switch at the source of xptriode moved the unit current by 0.8% at tt at 1 um and by 0.2%
  at 4 um, because it takes part of the triode's own source-gate voltage. Its source node also crept
  down through xptriode for microseconds in the off state. At the drain side xptriode is saturated,
  and an NMOS of 2 um there moves the unit current by at most 0.08%.
- An NMOS switch in series with xpkick held kick a threshold under VDD. The cold start at ss took
  65.8 ns against 60.0 ns with the PMOS (earlier core and leg load), over the 65 ns of
  trim_bias_startup.
- With only the mirror gates, the output gate and BIAS held, the core's diode nodes and the nodes
  between stacked devices floated. The supply current fell as about 1/t at tt, from 82 nA averaged
  25 to 50 ns after SLEEP rose to 7.9 nA 275 to 300 ns after, so no window of the run was settled
  (earlier core). Clamping the diode nodes left 11 nA falling to 1.4 nA, from the nodes between
  stacked devices and the switched source of xptriode. With those clamped or moved too, the supply
  current is flat to three digits 20 ns after SLEEP rises.
- A single 0.8 um finger for xndrive, beside unit legs of 0.15 um, gave a unit leg 0.7 to 1.5 times
  its share of the output current between corners with the threshold-referenced core, because the
  narrow leg's threshold differs from the wide diode's and the legs run in weak inversion. xndrive
  is now drawn in fingers of the unit's width.
