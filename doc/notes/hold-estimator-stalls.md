# The hold estimator stopped at three points

The first version of model/mpfp.py and model/avt.py passed at ss and ff, 1.08 V, 105 C, and then
stopped with an error in three runs made with `signoff sim` on 2026-12-26. Each stop was a run that
could not finish, so none of them passed a figure on.

| Run | What stopped | Cause | Fix |
|---|---|---|---|
| mpfp at ss, 1.08 V, -20 C | the AVT fit: "a device's current does not rise through the threshold criterion" | cold and far below threshold, the drain current of a device is leakage at the solver's noise and falls between some sweep points, and the reading asked the whole curve to rise | the reading takes the first sweep point at or above the criterion current and interpolates from the point before it, so only the crossing must rise (test with a noisy floor) |
| mpfp at ss, 1.08 V, -20 C | the failure-point search: the margin "does not move with any threshold" | the first HL-RF step from the nominal point, linearised there, overshot past the surface into shifts where lobe q0 had closed; a closed lobe reads zero, and its gradient is zero | each step tries four lengths and keeps the longest that lowers the merit of the improved HL-RF, and refuses a trial point whose margin is below a quarter of Y |
| mpfp_mc at ff, Y = 357 mV | the failure-point search: "no step lowers the merit" | ngspice's default tolerances (reltol=1e-3, vntol=1 uV) let the same point read 356.98 mV in a batch of 26 and 357.19 mV alone, so near the failure point every trial seemed worse | the sweep decks run at reltol=1e-5 and vntol=1e-8, where the point reads 356.982 mV in batches of 1, 8, 26 and 200, and a point counts as settled when the foot of its linearised surface is within 1% of its distance |

After the fixes, the search settles in three to five steps at ss, ff, tt, sf and fs at 1.08 V and
105 C, at ss and ff at -20 C, and at ff at 1.32 V, and the Monte Carlo comparison at ss and ff
(doc/hold-margin.md). The tighter tolerances cost little: a batch of 200 points took 8.6 s against
7.2 s at the default ones.
