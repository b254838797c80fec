# Error budget of f0 and Q

f0 and Q of the filter move with the mismatch of the four OTAs and of the capacitor units. The budget bench (`benches/budget.py`, arithmetic in `mintrio/budget.py`) measures the mismatch of each part in block runs of the netlist under judgement, works out the sensitivities of f0 and Q to each part, and combines them in a Monte Carlo of 200 000 draws with a fixed seed. signoff runs it at tt for 4 mismatch samples, and the rows budget_f0_sigma and budget_q_sigma take the mean of the 4 results. The goals budget_f0_ratio and budget_q_ratio divide these by the relative sigma of the transistor run's 10 samples and must lie within 0.5 to 2.

## Method

**OTA gm.** One deck holds 6 copies of the bench's iref mirror, the bias generator, the trim DAC at code 21 and four OTAs. Every copy draws its own mismatch, the reference mirror included, as it does in the transistor run. The + input of each OTA is a buffered copy of vcm plus an AC source, the - input sits on the buffered vcm and the output is held at vcm through a zero-volt source, so the vcm line carries no signal. The extra output of the first OTA is held at 1.65 V, as the load holds iout, and the extra outputs of the other three are on vdd, as for g2 to g4. One AC run at 10 MHz gives the gm and the input admittance of all 24 OTAs. A second run moves the held outputs instead of the inputs and gives the output admittances.

The magnitudes of gm form a 6 x 4 table, normalised to its mean, and a one-way random-effects estimate splits it in two:

- own sigma, the spread within a copy, which each OTA has alone,
- common sigma, the variance of the copy means less the own variance over 4, which is the shift of all four tails together through the reference mirror, the bias generator and the DAC.

**Capacitors.** A second deck holds 100 separate cap_cmim units of the array's unit size, which is read from the caparray cell of the netlist (17.6 um x 17.6 um). Each unit is driven by its own AC source, and the relative sigma of the 100 capacitances is the unit sigma. The kit's mismatch model gives 0.01/sqrt(area in um2), which is 0.0568% for this unit, and `tests/test_budget.py` holds a 100-unit run of the kit's model to that value within 25%. The same deck drives each port of the array with the other two on ground. This gives C1 and C2, and C3 with its series rppd resistor from the port impedance at 10 MHz.

**Sensitivities.** f0 takes the sensitivities of the specification, 1/3 to g1, g3 and g4 and -1/3 to C1, C2 and C3. g2 sets the damping and not f0. The sensitivities of Q are computed from a nodal model of the filter at n1, n2, n3 and the C3 side of its resistor, which holds:

- the measured gm of each OTA, with its lag at 10 MHz taken as a fixed delay,
- the measured output admittance of each OTA, and the measured input capacitance on every input,
- C1, C2, C3 and the C3 resistor from the array ports,
- the photodiode's 2 pF on n1,
- the wiring that the filter level adds on n1, n2 and n3, taken as the extracted filter's capacitance on each net less what the extracted ota and caparray cells put on the pins that meet it.

The model's response is fitted with the third-order fit of the benches on their AC grid (100 points a decade from 1 to 100 MHz), exactly as a transistor response is. Each gm and each capacitor is scaled by 1.04 and by 1/1.04, and the sensitivity is the change of log Q over the change of log scale. We use 4% because the fit range hops by one AC point (2.3% in frequency) as f0 moves, and a smaller step lets that hop set the slope.

**Monte Carlo.** Each draw gives every OTA its own deviation plus one common deviation, and every capacitor a deviation of the unit sigma over the square root of its 36, 12 or 4 units. The relative changes of f0 and Q are the sums of sensitivity times deviation. Their standard deviations over 200 000 draws (seed 1) are printed as f0_sigma_rel and q_sigma_rel.

## Component sigmas

| Sample (seed) | gm own | gm common | unit capacitor | f0 sigma | Q sigma |
|---|---|---|---|---|---|
| 1 | 0.666% | 0.152% | 0.0580% | 0.413% | 0.863% |
| 2 | 0.783% | 1.172% | 0.0552% | 1.254% | 1.016% |
| 3 | 0.679% | 1.599% | 0.0560% | 1.644% | 0.883% |
| 4 | 1.105% | 0.943% | 0.0614% | 1.137% | 1.436% |
| mean | 0.808% | 0.966% | 0.0577% | 1.112% | 1.050% |

The common sigma rests on the spread of only 6 copy means in each sample, so it moves from 0.15% to 1.6% between samples. The unit capacitor agrees with the kit's 0.0568%, and with 36, 12 and 4 units the capacitors add only 0.012% to f0.

The block runs also give the figures that the nodal model uses. They agree between the samples within 1.5%.

| Figure | Value |
|---|---|
| gm at 10 MHz | 0.396 to 0.402 mS |
| gm lag at 10 MHz | 2.30 to 2.33 degrees |
| own sigma of the lag | 0.011 to 0.013 degrees |
| output conductance | 0.078 uS |
| output capacitance | 15.2 fF |
| input capacitance | 81.6 to 81.9 fF |
| C1, C2, C3 at the array ports | 17.08, 5.715 and 1.905 pF |
| C3 resistor | 616 to 622 Ohm |
| wiring on n1, n2, n3 | 30.2, 4.5 and 1.9 fF |

## Sensitivities of Q

The sensitivities agree between the 4 samples within 0.5%. The table gives their mean.

| Component | Q | f0 |
|---|---|---|
| g1 | 0.224 | 1/3 |
| g2 | -1.098 | 0 |
| g3 | 0.463 | 1/3 |
| g4 | 0.463 | 1/3 |
| C1 | 0.562 | -1/3 |
| C2 | -0.219 | -1/3 |
| C3 | -0.695 | -1/3 |

The four gm sensitivities of Q add up to 0.05, so the common term leaves Q nearly alone. The capacitor sensitivities add up to -0.35, because the photodiode and the parasitics do not scale with the array. Q rests on the own gm sigma, mostly through g2 and the inductor pair g3 and g4.

At the sample's own values the model gives f0 of 10.22 to 10.37 MHz and Q of 3.19 at code 21. The transistor filter gives 10.16 MHz and Q 3.06 at that code at tt (Trim sweep, from `make trim-sweep` on 2026-12-25 at commit 6d8445e). The model is therefore 1 to 2% high in f0 and 4% high in Q, and its sensitivities carry that approximation.

## Results against the transistor run

| Figure | Budget, mean of 4 samples | Transistor run, 10 samples | Ratio | Goal |
|---|---|---|---|---|
| relative sigma of f0 before trim | 1.112% | 0.873% | 1.27 | 0.5 to 2 |
| relative sigma of Q | 1.050% | 1.71% | 0.61 | 0.5 to 2 |

Both ratios lie within the goals. Note that they are not tight. A sigma from 10 samples carries about 24% of its own (one sigma), and the budget's common sigma moves by a factor of 10 between samples. The budget places f0 above the transistor run and Q below it, which the common sigma and the own sigma explain in opposite directions. A larger own sigma and a smaller common sigma would bring both ratios nearer to 1.

The draws leave out the mismatch of the gm lag, of the output conductance and of the C3 resistor, and the DC offsets that move the operating points of the OTAs in the filter. The lag is measured and small. Its own sigma of 0.012 degrees, at the Q budget's +5.5% of Q for each degree of lag in g3 and g4 together (Mintrio architecture, Budgets), moves Q by under 0.1%. At the same budget's -2.3% of Q for each uS on n3, even a spread as large as the whole output conductance of 0.078 uS would move Q by 0.2%. The resistor and the offsets were not measured.

## Run time

Each sample takes about 2.3 minutes at tt on this machine with two samples at a time. Most of it is the two AC runs of the 6-copy deck, because each makes its own operating point and that needs gmin stepping, and the rest is the 15 fits of the nodal model.

## Runs

- Budget: `signoff sim signoff/mintrio.toml budget --corner tt --samples 4 -j 2` on 2026-12-25, commit 1562bce, seeds 1 to 4, on the ota, caparray and filter extracted by Magic with the schematic bias and trimdac. signoff labels these figures "on the schematic", as it does every figure of this kind of configuration.
- Transistor run: the rows f0_sigma and q_sigma of the CI run of `.ci/run` on a clean clone of commit 2c11ab7 on 2026-12-25 (`signoff run signoff/mintrio.toml`, 10 samples at tt, extracted filter).
