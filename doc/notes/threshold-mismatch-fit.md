# Threshold mismatch fit

The hold estimator draws each device's threshold shift from a Gaussian with sigma = AVT / sqrt(W L).
We get AVT for sg13_lv_nmos and sg13_lv_pmos from the kit's own mismatch models. One ngspice deck
holds 200 single devices at each of five sizes per type. Every drain is held at 0.6 V from its
rail, and one DC sweep moves all the gates together. For each device we read the gate voltage at
which it carries a fixed current per square, and the spread of those voltages at each size is
fitted to the area law by least squares through the origin.

## The deck

`python3 model/avt.py --process tt --temp 27 --vdd 1.2 --out build/avt` builds the model header,
swaps the cornerMOSlv section for its mismatch twin (mos_tt_mismatch) and runs one DC sweep of the
gate from 0 to 0.9 V in 5 mV steps, in about 12 s. The threshold of each device is interpolated in
log current between sweep points. The seed is set on the header's `.option seed` line, here 1. Every
device has its own 0.34 um contacted diffusion, as in the cell, and its source and bulk are tied to
ground (n) or to a 1.2 V rail (p). The mpfp benches run the same deck at their own corner before
the estimate.

| Type | Sizes W/L (um) | Devices a size | Current |
|---|---|---|---|
| n | 0.30/0.13, 0.20/0.13, 0.50/0.25, 1.0/0.5, 2.0/1.0 | 200 | 100 nA x W/L |
| p | 0.15/0.25, 0.30/0.25, 0.50/0.50, 1.0/0.5, 2.0/1.0 | 200 | 40 nA x W/L |

Both currents are below threshold, where the devices of a holding cell work. At tt an n device
carries a seventh to a fifteenth, and a p device a third to a sixth, of its current per square at
the threshold extrapolated at 50 mV drain voltage.

Each instance draws its own shift. No two of the 200 thresholds of a size are equal, and the
same seed gives the same figures to the last digit, while seed 2 gives others (tests/test_avt.py).

## Results

At tt and seed 1 the fit gives AVT = 4.081 mV um for n and 2.102 mV um for p. The relative rms
residual over the five sizes is 4.3% for n and 9.2% for p.

| Type | W/L (um) | Mean threshold (V) | Sigma (mV) | Fitted (mV) |
|---|---|---|---|---|
| n | 0.30/0.13 | 0.414 | 19.34 | 20.67 |
| n | 0.20/0.13 | 0.407 | 26.26 | 25.31 |
| n | 0.50/0.25 | 0.293 | 11.74 | 11.54 |
| n | 1.0/0.5 | 0.231 | 6.00 | 5.77 |
| n | 2.0/1.0 | 0.195 | 2.77 | 2.89 |
| p | 0.15/0.25 | 0.351 | 10.39 | 10.86 |
| p | 0.30/0.25 | 0.350 | 8.21 | 7.68 |
| p | 0.50/0.50 | 0.325 | 4.59 | 4.20 |
| p | 1.0/0.5 | 0.327 | 2.68 | 2.97 |
| p | 2.0/1.0 | 0.318 | 1.69 | 1.49 |

With 200 devices a sigma carries about 5% of sampling error, and the fit, which leans on the two
smallest sizes, about 3%. The residuals are of that order.

## Comparison with the kit

The kit gives delvto a sigma of 3.9 mV um (n) and 2.2 mV um (p) over sqrt(W L), and adds a
mobility factor (0.5% and 0.33% um) and absolute width and length spreads (4 nm and 2 nm). Below
threshold these add little. From the gate voltage's sensitivity to each parameter on the nominal
models, they add 2.8 mV (n) and 0.7 mV (p) in quadrature to a delvto term of 23 and 11 mV at the
smallest sizes, which predicts 3.91 to 3.94 mV um (n) and 2.20 to 2.21 mV um (p) for this deck.
The n figure of seed 1 sits 4% above that and the p figure 5% below, within the sampling error
of 200 devices a size.

## First cut: diode-connected devices

The first deck fed each device a constant current with its gate tied to its drain and read the
gate voltages at one operating point. It gave 3.885 mV um (n) and 2.087 mV um (p) at seed 1, and
3.69 and 2.17 mV um as the mean over seeds 1 to 8, so its n figure sat below the kit's own delvto
spread.

The cause is the diode connection. The drain follows the gate, so part of a threshold step is undone
by the drain voltage that moves with it. With a 1 mV source in series with the gate on the nominal
models, the gate of a diode moved by only 0.947 to 0.959 of the step on n (0.991 to 0.997 on p).
The hold estimator would have taken an n spread about 5% low and called hold failures less likely
than they are.

The fix holds every drain at a fixed voltage and sweeps the gate, as above. On the same draws
(seed 1, 200 a size) each n sigma rose by 4.5 to 5.6%, and each p sigma by 0.4 to 0.9%.

| Deck | n (mV um) | p (mV um) |
|---|---|---|
| Kit, delvto alone | 3.9 | 2.2 |
| Diode, seed 1 | 3.885 | 2.087 |
| Diode, seeds 1 to 8, mean | 3.69 | 2.17 |
| Fixed drain and gate sweep, seed 1 | 4.081 | 2.102 |
