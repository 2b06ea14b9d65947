# Sense enable fired far too late

The first whole-macro read at tt fired SAE 0.7 ns after the clock, when the far bitline had already
dropped by 690 mV. The read was right, but the read energy came to 1.57 pJ against 1.5 pJ, and the
ff differential was twice the 250 mV that the plan allows.

Cause: the delay chain in sram_ctrl was sized against the plan's 25 to 35 fF bitline, but the
array's bitline is about 16 fF and the cell reads about 54 uA at tt, so the bitline falls at about
3 V/ns.

Fix: the chain's stage load `chain_load` went from 5 fF to 0.5 fF. The read bench then gave 112 mV
at tt, 86 mV at ss and 173 mV at ff, and 1.42 pJ at tt.
