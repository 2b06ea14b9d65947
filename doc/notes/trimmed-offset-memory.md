# The trimmed offset was larger than the trim step

The offset bench at tt printed trimmed offsets of up to 8.1 mV in samples 1 to 3, where the trim
bench gave an LSB of about 5.5 mV, so the search should have left at most half of that. In one
amplifier the code was +0, the same legs as untrimmed, and yet the decision threshold moved from
about 2.2 mV before calibration to more than 7 mV after it, at the same data-line differential and
the same sense-node differential at SAE. In other samples all four amplifiers came out with offsets
of exactly the same size and different signs.

We ran a copy of the offset deck that searched each offset at the read common mode (VDD less 50 mV)
and at the calibration common mode (VDD) and wrote the waveforms of the amplifiers, and a deck of one
amplifier that made six decisions one way and then decided a small input (both through `signoff sim`
at tt, samples 1 to 3 and without mismatch). Four causes showed in them:

- When CAL fell, the eight boost references of the trim bias turned off at their gates, and their
  channel charge kicked the bias node from 0.63 V to 0.79 V. It took about 40 ns to settle back,
  so the first reads after DONE ran every enabled leg at several times its calibrated current.
- The leg enables switched the leg sources. A disabled leg's source floated, charged by the last
  decisions through the leg, and drew a leftover current at the next SAE.
- A side with no enabled leg left its shared leg node floating behind the cascode. Pulled down by
  each decision that its latch node lost, it crept back in subthreshold.
- The output stage kept a memory of the last result. The series pull-ups of set and reset left a
  floating node between their two devices whose voltage followed the last result, and the NOR
  latch loaded set and reset differently in its two states. Both reached the latch nodes before they
  had split. Once the four amplifiers had made the same run of decisions, this memory flipped them
  together, which is why their results came out equal.

Fix: the boost references keep their gates at VSS and are switched onto the bias at their drains;
the leg enables switch the leg drains, so a disabled leg's drain sits at 0 V; one weak sink on each
side, always on, settles both leg nodes in each precharge half cycle; a weak keeper returns the node
between the set and reset pull-ups to VDD in every precharge half cycle; and set and reset reach the
NOR latch through two inverters. The balance sinks add about 4 uA to the macro's supply current.

A first fix took the series enables out altogether and put the pull-ups straight on VDD. That also
removed the floating node, but the pull-ups then fought the reset devices during the common-mode
dip. With balance sinks of half a unit, that version read 1.512 pJ at tt, over the 1.5 pJ row. The
keepers and sinks of a quarter unit brought it to 1.487 pJ (read bench, tt, no mismatch, both
through `signoff sim`).

A first version of the balance sink, two unit legs in series, made ngspice stop with "timestep too
small" in 5 of 25 read runs and 7 of 100 offset runs of a whole `signoff run`. A single long device
has no internal node, and the read and offset decks now run with reltol=1e-4. The earlier circuit
had also stopped in 2 of the 81 read and offset runs of a whole run that was ended early.

With the pull-ups straight on VDD, the offset bench at tt gave trimmed offsets of 0.875 to 2.875 mV
over 20 samples; with the keepers, samples 1 to 6 gave 1.875 to 3.625 mV (`signoff sim`, offset, tt).
The whole `signoff run` has the figures at every corner.
