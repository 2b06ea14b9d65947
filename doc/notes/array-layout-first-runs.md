# First runs of the drawn array

The first drawings of the cell and array were checked with the kit's KLayout decks
(`run_drc.py --run_mode=flat --no_density`, main and extra rules, the decks that signoff runs),
then extracted and matched with `signoff extract signoff/sram_array.toml sram_array`. The match
was clean on the first extraction. What failed on the way:

| Run | Found | Cause | Fix |
|---|---|---|---|
| 2 by 2 cells | Gat.b, 0.08 um | The gate contact right of PU0 stopped 0.08 um short of PU1's wider gate on the same line, a poly notch | The line from the contact to PU1 is drawn as tall as PU1's gate |
| 2 by 2 cells | M1.d, M2.d | Via landings of 0.29 by 0.29 um are under the minimum areas (0.09 and 0.144 um²), and the mirrored neighbour's landing lies exactly on top, so sharing does not help | Landings stretch along the row edge's normal: 0.29 by 0.40 um on Metal1, 0.29 by 0.50 um on Metal2 |
| whole array | M1.b, 0.17 um | The wordline landings of two facing rows sit 0.285 um from their common edge | The landing reaches away from the edge, 0.36 um between facing rows |
| whole array | M2.c1 | The bitlines ended at the last row's contact, with no endcap on the via | Bitlines run 0.15 um past the last row |
| whole array | M1.b, 0.005 um | In the dummy cell the gate-tie bars started 5 nm above the supply landing, beside the column strap | The strap is as wide as the landing |

Two traps of the tools, met here:

- KLayout ends with status 0 after `sys.exit("message")` in a `-r` script, so a drawing that gave
  up looked like a success, with an older GDS still in place. The script raises an exception
  instead (status 1), and `make layout` deletes the GDS before it draws.
- With the array extracted, the whole-macro decks stopped on `.ic syntax error`: signoff renames
  v(xdut.x1.n) to v(xdut.x1_n) only below an instance that the deck places itself, and the array
  sits inside sram64x4. The .ic files now carry the extracted names (doc/layout.md, "Inner nodes
  of the extracted array"). The leak deck named its nodes inside a `foreach` loop, which no
  renaming reaches, and is now typed out in full by benches/gen_leak.py.

In a configuration of kind analog a command bench must name a cell and read its netlist, which a
count of drawn geometry does not do. Our rule count therefore runs as the bench `rules` of
signoff/sram64x4.toml (kind models), where a command bench may stand without a cell.
