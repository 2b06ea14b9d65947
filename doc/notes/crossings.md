# Crossings of the operating range

The five corners pair slow silicon with low supply and high temperature, and fast silicon with high
supply and cold. We also ran each block's shortest bench once at the crossings that the ranges allow,
outside CI, with `make crossings` (configuration signoff/crossings/sram64x4_crossings.toml, which
holds the same rows). The read bench covers sram_ctrl, sram_rowdec, sram_array, sram_precharge,
sram_colmux, sram_sa, sram_trim_bias and the calibration logic, the trim bench the amplifier, the
leak bench the array and the bias bench the trim bias. All runs are on the schematic, without
mismatch except the supply crossing. The read and leak figures are from 2026-12-26, after the hold
estimator resized the cell (pull-down 0.26 um, pull-up 0.16 um), and were taken before the
power-down and the larger trim bias output; the trim and bias figures are from the amplifier whose
tail fires on out_d and the threshold-referenced bias (2026-12-27, the trim bench fired by sram_ctrl),
and the supply crossing's offsets from 2026-12-25. The hold estimate at its crossings is in the
section "Crossings" of "Hold margin of the cell".

| Crossing | Corner | Read (bits, access, swing) | Trim reach | Array leakage | Bias start-up |
|---|---|---|---|---|---|
| slow and cold | ss, 1.08 V, -20 C, wcs | 8, 1.84 ns, 250 mV | 62.8 mV | 0.0002 uA | 45.0 ns |
| fast and hot at low supply | ff, 1.08 V, 105 C, bcs | 8, 1.11 ns, **334 mV** | 60.1 mV | 0.57 uA | 52.0 ns |
| slow with fast passives | ss, 1.08 V, 105 C, bcs | 8, 1.77 ns, 264 mV | 76.5 mV | 0.0092 uA | 58.6 ns |
| fast with slow passives | ff, 1.32 V, -20 C, wcs | 8, 0.75 ns, **380 mV** | 56.9 mV | 0.010 uA | 28.2 ns |

Figures in bold miss their rows. Every read was correct, and the far wordline was down when SAE
fired (at most -3.3 mV).

- The trim reached only 42.5 mV at ss and -20 C with an earlier bias output, and 32.1 mV once the
  trim bench fired SAE from sram_ctrl, because the tail then started the decision before the trim
  current arrived. With the tail on out_d and the threshold-referenced bias it reaches 62.8 mV there
  (design note "Sense amplifier trim", section "SAE from the control block"; design note "The
  shared trim bias", section "Reach", which also holds the trim at both ends of the supply).
- The bitline swing misses 300 mV at both fast crossings, as it does at ff and fs (design note "The
  read wordline pulse").

## Supply crossing of the calibrated amplifiers

The offset bench calibrated at one end of the supply range, moved the supply to the other end after
DONE, waited eight cycles for the trim bias, and searched the residual offsets again. It ran at tt
with five mismatch samples in each direction, and once more at each end without the move, on the
same samples.

| Run | Largest trimmed offset of 20 amplifiers |
|---|---|
| calibrated and read at 1.08 V | 2.63 mV |
| calibrated and read at 1.32 V | 3.13 mV |
| calibrated at 1.08 V, read at 1.32 V | **5.13 mV** |
| calibrated at 1.32 V, read at 1.08 V | **6.88 mV** |

Three of the 40 moved amplifiers end above 5 mV. In each, the code chosen at one supply lands a
whole step away from the code the other supply would choose. In two of them the amplifier's own
untrimmed offset also moves by 3 mV between the supplies (sample 5, amplifier 3: -5.5 mV at 1.08 V
and -8.5 mV at 1.32 V), which no bias can follow. Where the two supplies choose the same code, the
moved residual is within 0.25 mV of the one measured at the new supply. The trim step moves by 5%
over the range at tt (design note "The shared trim bias"). The miss is listed in signoff/pending.
