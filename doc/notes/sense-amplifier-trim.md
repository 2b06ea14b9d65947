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
  0 to 15 at tt. Copies of the bias reference are switched in while CAL is high. They must be exact
  copies, because wider boost devices moved the bias by 25 to 40 mV.
- The output latch left a 3.5 mV memory of the last result, because its load depends on the state
  and kicked the latch nodes during the common-mode dip. The set and reset gates now open two
  stages after SAE, which brought the memory under 0.5 mV.
