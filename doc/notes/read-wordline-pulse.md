# The read wordline pulse

In the first landing the read wordline ended at SAE, and it reached the far end of row 15 about
0.5 ns after the decision. Every bitline of the row kept falling to about 0.3 V, although the
amplifiers decided on 42 to 195 mV. A read now ends its wordline from a branch off the delay chain
(`stop` in sram_ctrl), and SAE fires six stages after the old sense tap, once the far wordline is
down. The read bench prints the largest drop of any bitline of the read row (bl_swing_mv) and the far
wordline's voltage where SAE crosses half the supply (wl_at_sae_mv).

## What was run

Each line is a read bench at the corners named (`signoff sim`, schematic, no mismatch unless
samples are named). The last two lines are from `.ci/run` on clean clones of dfdd170 and 55556db, at reltol=5e-4. The differential is the one at SAE on the read columns, the swing the largest
drop of any bitline of the row.

| Wordline end | Differential (mV) | Largest swing (mV) | Notes |
|---|---|---|---|
| at SAE (first landing) | 99 at tt | about 900 | bitlines still falling after the decision |
| from `delayed`, SAE four stages later | 432 at tt | 651 at tt | the old sense tap is as late as the old SAE |
| from the third chain stage | 0 | 59 (ss) to 82 (ff) | the WLEN pulse, about 0.12 ns, never reached the wordline |
| from the fifth chain stage | 229 (ss) to 347 (ff) | 371 (ss) to 585 (ff) | the wordline pulse is 0.2 ns wide at 50% at tt |
| branch with 3 fF | 79 (tt), 90 (ss) | 127, 149 | |
| branch with 4 fF | 130 (ss) to 178 (ff) | 216 (ss) to 317 (ff) | |
| branch with 3.5 fF, five samples at tt | 0.05 to 112 | 68 to 252 | in two samples the pulse was lost (in one the far wordline peaked at 0.51 V) and four bits were read wrong |
| stop at the row drivers, 6 fF, five samples at tt | 107 to 178 | 261 to 394 | tried and dropped, see below |
| branch with 5 fF, five samples at tt | 124 to 194 | 277 to 398 | every sample reads; at sf the far wordline was still at 172 mV when SAE fired |
| branch with 5 fF, SAE two stages later (the design) | 155 (ss) to 206 (ff); at least 100 over the 25 mismatch runs | 275 (ss) to 394 (ff); up to 528 over the mismatch runs | every run reads, far wordline at most -4 mV when SAE fires |
| the same, cell resized by the hold estimator (pull-down 0.26 um, pull-up 0.16 um) | 148 (ss) to 197 (ff); at least 97 over the 25 mismatch runs | 261 (ss) to 377 (ff); up to 504 over the mismatch runs | every run reads, far wordline at most -4.3 mV when SAE fires |

The first five lines ran on the first landing's amplifier and bias, the rest on the present
amplifier.

## Cause

At tt a read cell discharges a read column at about 2.4 V/ns, and a half-selected bitline, which
does not carry the data line and latch node, about 1.6 times faster. The 300 mV budget of the plan therefore
allows about 0.1 ns of wordline at full height at ff. The pulse is made by racing the stop branch
against the clock's path through WLEN, the decoder and the wordline driver. A pulse that short
is at the edge of what those four stages pass, so mismatch of a few picoseconds decides whether the
wordline reaches the rail at all. Ending the pulse at the row drivers instead (a NAND on each row's
drive stage and a 70 fF stop line) removed the loss but not the sensitivity, since about 10 ps of
either path still moved the differential by about 40 mV, and switching the 70 fF stop line costs
about 0.1 pJ a read.

## Fix and what stays open

The branch load is 5 fF, where every sample reads, and SAE waits two more stages so that the far
wordline is down when it fires. The largest swing stays above 300 mV at several corners, so the
project row bl_swing stands in signoff/pending with its figures. A wordline end timed from a replica
of the far wordline, or a weaker read current from the cell that the hold estimator sizes, would let
a longer and steadier pulse meet it.
