# Whole-macro runs were ten times slower than planned

The first run of the function bench (about 3,200 devices over 155 ns) had not finished after 15
minutes.

Causes, measured on the first 30 to 60 ns of that run:

- `tran 20p ...` caps the time step at 20 ps. ngspice takes the smaller of tstep and
  (tstop - tstart)/50 as its largest step when tmax is not given.
- Any XSPICE device makes ngspice set trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices").
  `.options trtol` does not change that. The control variable `xtrtol` does.
- The operating point needed dynamic gmin stepping and took about 85 s, seven times longer an
  iteration than the transient.
- reltol=1e-4 cost about 15% over the default.

Fix: decks run `tran 1n ... uic` (the live cells start from `.ic` states and everything else from
0 V), the configuration sets `xtrtol=7` in ngspice's start-up, and reltol is left at its default.
The function bench then took 5.5 minutes and the read bench 3 to 4 minutes a corner.
