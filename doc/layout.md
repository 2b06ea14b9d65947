# The drawn array

The 16 by 16 array, its dummy ring and its ties are drawn by one KLayout script,
layout/sram_array.py, from the kit's sg13_lv PCells under the standard (logic) rules. It reads the
device sizes from netlist/sram_cell.sp, so the drawing follows the widths that the hold estimator
chose, and writes build/gds/sram_array.gds (`make layout`). The GDS is never committed.

![The 6T cell](figures/sram_cell_layout.png)

## The cell

The cell is 3.68 by 1.14 um (4.20 um²). Current runs along the bitline. The left column holds PD0
under PG0 on one diffusion, so that they share Q's contact. The n-well in the middle holds PU0 and
PU1, and the right column is the left one turned by 180 degrees about the cell's centre, so the
whole cell is point-symmetric and the script draws each shape of one half twice. The two gate
contacts of the cross-coupling sit between PU0 and PU1.

| Layer | Use |
|---|---|
| Poly | gates; the inverter gate lines run across the n-well edge |
| Metal1 | the cross-coupling, landings for the supply and wordline contacts |
| Metal2 | BL and BLB along the columns, one VDD line over each pull-up |
| Metal3 | the wordline through the middle of each row, VSS on each row edge |

Odd rows are mirrored in y and odd columns in x. Neighbours in a column then share the bitline,
VSS and VDD contacts on their common edge, and neighbours in a row share the wordline contact and
its via stack. The n-wells of a column join into one strip.

## The array and its ring

![The array with its dummy ring and ties](figures/sram_array_layout.png)

The 68 dummy cells stand 0.75 um off the live array, so that they share no diffusion or gate contact
with a live cell. They hold the same six devices, with every n terminal on VSS and every p terminal
on VDD, which gives no device a drain-source voltage. Above and below the ring run the ties: n-well
taps under the VDD lines, covered by a VDD rail on Metal3, and a p+ substrate strip with a contact
every micron. The substrate strips are the only substrate ties of the array; no n diffusion is more
than 12.3 um from one. VSS straps on Metal2 at both sides join the Metal3 VSS lines.

| Pin | Layer | Edge |
|---|---|---|
| BL[15:0], BLB[15:0] | Metal2 | bottom, towards the column mux and sense amplifiers |
| WL[15:0] | Metal3 | left, towards the row driver |
| VDD | Metal3 | left end of the lower VDD rail |
| VSS | Metal2 | lower end of the left strap |

The whole array is 69.6 by 25.8 um (1,797 um², signoff's sram_array.area_um2).

## Checks

signoff/sram_array.toml judges the array alone (kind analog): the kit's KLayout DRC decks with no
error, an LVS match of the Magic extraction against netlist/sram_array.sp, and the array's hold
leakage at ff, 1.32 V and 105 C on the extracted netlist. Our own script, layout/check_rules.py,
counts two of the kit's rules on the same GDS: every part of an n diffusion outside a well within
20 um of a substrate tie (LU.b), measured as a Euclidean distance, and the spacing beside wide lines
on Metal1 to Metal5 and TopMetal2. It runs as the command bench `rules` of signoff/sram64x4.toml,
whose rows latchup_ties and wide_metal_space hold both counts at 0. The planted fault
tests/faults/dummy_ring_ties.patch leaves out the substrate strips, and latchup_ties must then fail.

## Extracted loads

signoff/sram64x4.toml gives sram_array its layout, so every bench that holds the array simulates
the Magic extraction (capacitance only) in place of the schematic. The schematic lost the wire
loads that netlist/gen_array.py used to estimate, at 0.2 fF/um over a cell that we had taken as
4.0 by 2.4 um. The extracted wire capacitance of a line, summed over its coupling to every other
net (`signoff extract signoff/sram_array.toml sram_array`), against those estimates:

| Net | Estimate | Extracted | Largest shares |
|---|---|---|---|
| bitline (BL7) | 10.6 fF over 53 um | 8.8 fF over 22 um | VDD lines 4.0, VSS 1.8, cell nodes 1.8 fF |
| wordline (WL7) | 15.4 fF over 77 um | 26.3 fF over 65 um | VSS lines 19.3 fF |

The cell came out much smaller than the estimate, so the bitline is shorter and lighter. The
wordline is 70% heavier, because a VSS line runs 0.32 um from it on Metal3 on each side over the
whole row. Device junctions and gates are in the device models in both cases, and the extraction
adds the cell's own Q and QB wiring (about 0.65 fF each), which the schematic had left out.

The clean-clone sign-offs of 7fec6df and 8e9240e were the first on the extraction, and gave the
same read, checkerboard and leakage figures. Against the run of 55556db on the schematic, the
checkerboard stayed at 256 at every corner, read access moved by under 1% (1.81 ns at ss), read
energy fell by 1% (1.307 pJ at tt), and the hold leakage by 0.3%. The figure that moved by more
than 10% is the largest bitline swing of a read:

| Corner | Schematic, 55556db | Extracted, 8e9240e |
|---|---|---|
| tt | 301.3 mV | 270.3 mV |
| ss | 261.4 mV | 270.8 mV |
| ff | 377.2 mV | 317.2 mV |
| sf | 297.6 mV | 312.2 mV |
| fs | 326.4 mV | 290.6 mV |
| worst of the 25 mismatch runs | 503.8 mV | 425.7 mV |

Two changes pull against each other. The bitline is 17% lighter, which raises the swing for the
same cell current. The read wordline pulse is only about 150 ps wide at the far end of the row, and
the heavier extracted wordline lowers its peak there (1.07 V against 1.18 V at tt, from the read
runs' waves), which cuts the cell current. We read the table as the second winning where the pulse
is short (tt, ff and fs) and the first where the slower decoder gives a wider one (ss and sf); the
pulse width at ss and sf was not measured. The far wordline also falls later, so it sits at up to
11 mV when SAE fires (sf), where the schematic had it below 0 V, against a limit of 120 mV.

The offset bench holds no array. Its bitline sources drive a fixed 30 fF stand-in through 1 kOhm,
which is kept as the larger load.

## Inner nodes of the extracted array

In the extraction the node Q of cell xr3c5 is the net xr3c5_q of sram_array. signoff renames a
probe such as v(xarr.xr3c5.q) to v(xarr.xr3c5_q) itself, but only below an instance that the deck
places itself. The whole-macro benches reach the array through sram64x4, so
benches/make_vectors.py writes their .ic states with the extracted names
(v(xdut.xarray.xr3c5_q)); `--names schematic` writes the schematic's for a run with `--schematic`.
The leak deck places the array itself and spells out every node (benches/gen_leak.py types it).
