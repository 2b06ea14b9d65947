# Control block: hold, sense delay, column select and precharge

Four problems were met while sizing sram_ctrl on its own bench.

- Hold failed at 0.1 ns at ss. The input latches were clocked from the buffered clock through two
  more inverters, so they closed three stages after CLK. They are now clocked straight from CLK,
  which brought the ss hold down to between 0.05 and 0.1 ns.
- The first delay chain (nine stages of 10 fF) fired SAE 2.2 ns after the clock at ss. Seven stages
  with six loads of 5 fF gave 1.2 ns. The chain was shortened again once the macro ran (see
  sense-delay-too-long.md).
- SEL took 0.76 ns from the address pin to 90% at ss, because small AL0 and AL1 drivers fed the
  decoder. Larger drivers and gates brought the latch sweep's passing setup at ss from 0.3 to 0.2 ns.
- PCH_B rose 0.41 ns after the clock at ss. A larger clock inverter, NAND and output stage brought
  it to 0.35 ns, about 0.3 ns before the wordline reaches 50%.
