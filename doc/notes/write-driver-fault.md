# A weak write driver that still writes

The planted write fault was meant to be a write driver too weak for the far cell at sf. The write
bench (benches/write.sp) writes 0x1 into word 63, which holds 0xE, so bit 0 is written through the
DLB stack of the driver and bits 1 to 3 through the DL stack. The write wordline stays up until the
falling clock edge, about 2.5 ns, and the cell at sf takes a weak driver well within that time.

We tried slips of the driver in sram_colmux, each in a patched copy of the project and each run
through `signoff sim` with the write bench at sf (1.08 V, -20 C):

| Slip | bits_ok | flip_ns |
|---|---|---|
| none | 4 | 0.67 |
| xndl at the data inverter's w=0.30u | 4 | 0.86 |
| xnwl with l=1.3u | 4 | 1.02 |
| xnwl and xndl with l=1.3u | 4 | 1.28 |
| all four driver devices with l=1.3u | 4 | 1.49 |
| all four driver devices with l=2.6u | 0 | none |
| xnwl with l=13u | 0 | none |
| xndl with l=13u | 1 | none |

A slip on a WEN device also loads WEN with its long gate. With xnwl at l=13u the cell of bit 0 failed
as well, although its own stack was untouched, so that failure presumably came through the WEN
edge, which the bench does not save. A slip on xndl leaves WEN alone, because DWB settles in the
low phase before the edge.

The planted fault is therefore xndl at l=13u for 0.13u (tests/faults/write_driver_long_channel.patch).
The three cells that take a 0 keep their old data at all five corners (bits_ok = 1), and the design
writes all four at all five corners.
