# The shared trim bias

The four sense amplifiers now take their leg bias from one block, sram_trim_bias, in place of a
triode reference and eight switched boost copies in each amplifier. Its output BIAS drives the gates
of 4 x 34 leg devices, about 0.45 pF. The block is a constant-gm core (a beta multiplier with a p+
poly resistor and a start-up kick), a triode PMOS reference beside it, and an output mirror whose
diode is six unit legs wide. The unit current is the sum of the two references' copies, about
1.85 uA at tt. Nothing in the block changes with CAL, so the legs see the same bias in calibration
and in reads.

## What was tried

All figures are from `signoff sim` runs of the bias bench (benches/bias.sp) and the trim bench at
the corners named, on the schematic.

| Attempt | Unit current | Trim step | Failing case |
|---|---|---|---|
| Beta multiplier with BIAS as its own cascode gate, 4u/4u mirror devices, 50 kOhm rppd | 1.64 uA at tt | not measured | BIAS not settled 240 ns after a supply step at tt, ss and fs; unit current 15% apart from 1.08 to 1.32 V at tt, up to 59% at sf |
| Small core devices, 24 kOhm rhigh, buffered output of six units | 2.33 uA at tt, 1.34 (sf) to 4.65 uA (fs) | mean 3.73 (sf) to 7.18 mV (fs) | 0.88 uA at ss and -20 C, half the tt current; rhigh moves 25% between its corners and has -2300 ppm/K |
| The same core with rppd (46 and 62 um long) | 1.83 (sf) to 4.20 uA (fs) at 46 um | first step 3.3 (ff) to 9.3 mV (ss) at 62 um | reach 46.9 mV at ff and a 9.3 mV first step at ss, both with the 62 um resistor |
| Core (80 um rppd) plus a triode reference (0.4/4.8 um) | 1.27 (sf) to 2.73 uA (ff) | mean 3.58 (sf) to 5.75 mV (fs) | none at the five corners (reach at least 53.6 mV) |

The constant-gm current rises with temperature while the latch's gain falls, so the step grew
almost threefold from the cold fast corner to the hot slow one. The triode reference follows the
latch across the corners, as the amplifier's own reference did before.

## The supply

The review asked for a unit current that does not follow the supply. We built that first, and the
trim bench at tt then gave a mean step of 4.81 mV at 1.08 V and 4.25 mV at 1.32 V with a fixed
bias, 12% apart the other way from the triode reference's 19% (4.26 and 5.08 mV). The latch's own
gain rises with the supply, so a constant current moves a calibrated amplifier almost as far. The
blend above gives 4.20 and 4.48 mV (7% apart). Its unit current does follow the supply, by 23 to 48%
over the range at the five corners (bias bench, supply_pct), and the supply crossing in
doc/notes/crossings.md judges the result. This departure from the review's fix is listed in
signoff/pending.

## Start-up

Every macro deck starts from 0 V with the supply already up. The core needs its kick for 10 to
20 ns, and the output then charges the 0.45 pF of leg gates with about 11 uA, so BIAS is within 1% of
its final value 32 to 60 ns after the supply step (bias bench, startup_ns, five corners). The
benches therefore start the clock at 45 ns and hold RST_N low over its first two edges, so the
first calibration decision comes about 70 ns after power-up, and the project row trim_bias_startup
holds startup_ns to 65 ns. A user must likewise hold RST_N low for the first 50 ns after the supply
is up.

The core's gate and mirror nodes were first drawn with 4u/4u and 16u/2u devices, and their
capacitance kept the core creeping for 100 ns after the kick had cleared. The output PMOS gates hang
on a diode of their own for the same reason. A boost of the output during reset was tried and
dropped, because the boosted and plain states settled 3% apart and the switch-off dipped BIAS by
7%.

The block draws 17 to 28 uA at the five corners (bias bench, supply_ua), about 0.13 pJ of each
5 ns cycle at tt.
