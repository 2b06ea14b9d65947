# Power-down

Between clock edges the running macro draws about 25 µA at tt, because the shared trim bias and
every enabled trim leg conduct all the time. PD turns that off while the trim codes are kept.

## How it works

PD is sampled at the rising edge of CLK by a flip-flop of sram_trim on the free clock, with the
setup and hold of A and WE. The cycle that takes PD still performs its access. At the falling edge
after it, sram_trim drops DONE and raises SLEEP and HALT, so both change only while CLK is low.

| Signal | Goes to | While high |
|---|---|---|
| SLEEP | sram_trim_bias | the bias is off: every branch opened, every node at a rail, BIAS at VSS |
| HALT | sram_ctrl | the internal clock and the input latches are held, so the bitlines stay precharged, the wordlines and SAE low, and Q keeps its value |

When PD is taken low, SLEEP falls at the next falling edge and the bias restarts. DONE rises 18
cycles later (WAKE_CYCLES in rtl/sram_trim.sv), and HALT falls with it. PD has no effect while DONE
is low, so it cannot cut a calibration or a wake short. RST_N clears SLEEP and HALT at once, so the
bias restarts while RST_N is still low, and its release starts a new calibration.

HALT is a second output because the control block must stay stopped through the wake as well.
The macro has no memory enable, so every cycle with the control block running is a read, and a
read during the wake would fire the amplifiers on a bias that is still settling. Holding the
clock also keeps the offset deck cheap through the wake (below).

The control block takes HALT at its first clock stage, which became a NAND of CLK and the inverse
of HALT, with the stack twice as wide as the inverter it replaced, and at the input latches' clock,
which became a NOR of CLK and HALT. Closed latches keep activity on the pins in power-down away from
the decoders. The read bench at tt gave 1.315 pJ against 1.307 pJ before, from the larger drains
on clock_b and latch_clk_b, and 1.119 ns of access (`signoff sim` of the read bench at tt,
2026-12-26, before the trim bias's output was raised); the sign-off of 65c6795 gives 1.330 pJ with
the raised output.

## The wake count

The wake count is set by the time the unit current, not BIAS, comes within 1% of its settled value
after SLEEP falls (bias bench, wake_unit_ns). It was 69.6 ns at ss (72.1 ns since the amplifiers'
charge dummies, clean-clone sign-off of 04885f2), the slowest of the five corners
and four crossings, and was up to 75.8 ns over 20 mismatch samples at ss, all with the legs' drains
held at 0.6 V (90.0 ns at ss with them at 0 V, signoff/pending, trim_bias_wake); a wire of 30 fF on BIAS
added about 5 ns with an earlier bias core (design note "The shared trim bias", section "Off state and
wake"). 18 cycles give 90 ns from SLEEP falling to DONE. DONE then rises 92.6 ns after the edge that takes PD low, in every run of
the offset bench that powers down.

## Runs

| Run | Figure |
|---|---|
| standby bench, ff, 1.32 V, 105 C, sign-off of 65c6795 | 2.55 µA in power-down with the clock running, 16 of 16 bits read back after the wake |
| standby bench, tt, 1.2 V, 27 C, by hand on 65c6795 | 0.197 µA, 16 of 16 bits |
| offset bench, sign-off of 65c6795, 100 runs | at most 4.875 mV after a power-down and wake (ss, seed 10), DONE 92.6 to 92.7 ns after the edge that takes PD low, BIAS at most 1.93 mV at the end of the power-down |
| fsm_flow, the routed logic on transistors at ff, 1.32 V, 105 C | 4.39 µA in power-down with the clock running, 4.31 µA with it stopped |
| offset bench, tt, two seeds | residuals after a power-down and wake equal to those of the same seeds without one (1.625 and 2.375 mV) |
| `make standby-reset`, ss, 1.08 V, 105 C with fast passives | RST_N low for 18 cycles in power-down: calibration again in 8 cycles, 16 of 16 bits read back |

The standby current of the macro on transistors is within the budget of 3 µA, of which the array
takes 0.63 µA and the bias's off state 0.19 µA. The calibration logic is not drawn by d_cosim, and
on the kit's cells it leaks 4.4 µA at this corner, more than the rest of the macro
(design note "First runs of the calibration logic through the flow").

## What went wrong on the way

- The offset bench's wake first cost a quarter of the deck's time (78.2 against 62.5 CPU-seconds
  at tt, the same deck without the power-down). A halted cycle costs about 40 time points against
  130 for a read, almost all of them at the clock edges. The tolerance is eased from 2e-4 to 1e-3
  between the power-down and the end of the wake, where nothing is searched, which brought the deck
  to 71.8 CPU-seconds with every searched offset unchanged.
- Later the whole sign-off outgrew CI's two hours, and the wake, which added about 1,050 time points
  (41%) and a quarter of the CPU time to every run of the offset bench (136 against 109 CPU-seconds
  at tt, seed 1, 2026-12-28), left the 100 runs of the mismatch seeds. The bench powers down only in
  its runs of power_down = 1: the large-code case at every corner, where a bias not yet settled after
  the wake moves the residual most, and two seeds at ss, where the bias wakes slowest (design note
  "Whole-macro runs were ten times slower than planned", section "The sign-off outgrew CI's two
  hours").
- BIAS was still at 62 to 79 mV at the end of the offset bench's 10 ns power-down at ss, with a
  0.3 um pull-down. The pull-down is now 1 um wide.
- The first power-down measure took SLEEP's first rise in the waveform, which was the logic's
  outputs settling in the first picoseconds of the run. Only rises after the first clock edge count.
- The flow's leakage run measured the first cycle after SLEEP rose, in which the gated clock's last
  pulse ends in 35 registers. That cycle is now left out.
