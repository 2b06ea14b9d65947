# Write failed at sf after the sense delay was shortened

With the shorter sense delay chain, the read bench read back the old data of the far word at sf
(1.08 V, -20 C). The write driver pulled the bitline only to 0.3 V before the wordline closed.

Cause: the wordline of a write ended on the same delay chain as a read, and the chain now closes
it about 0.3 ns after it opens. That is too short for the slow nmos write path at sf.

Fix: in sram_ctrl, WLEN ends on SAE instead of on the delay chain, and WEN follows the clock. A
read still ends its wordline when SAE fires. SAE never fires in a write, so the write wordline and
driver stay on until the falling clock edge. The read bench then read correctly at all five corners.
