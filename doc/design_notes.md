# Design notes

Failures met while building the design, each with its cause and the fix taken. Figures come from `signoff sim` runs of one bench at one corner on the schematic, unless a note says otherwise.

## Cascode bias diodes left no headroom

The first bias generator made the cascode gate lines vbnc and vbpc from plain diode-connected devices, which left the output copies too little drain voltage. The diodes were replaced by low-voltage cascode (Sooch) stacks in bias (XMPB over XMPA, XMNCB over XMNCA), which hold each cascode gate about one overdrive beyond the copy's saturation voltage.

## Start-up deadlock with only the tail line pulled

The start-up first pulled only itail. The PMOS cascode line vbpc is self-biased through vbn, and with it left at vdd the loop stayed off. XMS5 now pulls vbpc beside XMS2, and XMS3 turns both off once vbn rises.

## Unconnected DAC gate line

vrn, the gate line of the DAC units, was first left unconnected on the reference side. The reference now drives it through the rppd resistor XRN, which also filters the reference's noise before it reaches the tails.

## f0 low at the nominal code

With a 16 um pair the gm at code 21 was too low for 10 MHz at tt. The pair was widened to 26 um (ng=4), which moves it towards moderate inversion and puts f0 at code 21 within 1% of 10 MHz (9.93 MHz, signoff sim trim at tt).

## Q low at the first rppd value

The phase-lead resistor XR3 started at 1 um length, which gave too little lead for the lag of the hv mirrors and left Q low. It was lengthened to 3 um, and Q at tt is now 3.00 (signoff sim trim at tt).

## Fit range that cycled between two point sets

In one mismatch sample at tt the fit's window, f0/3 to 3 f0, moved by less than one point of the 100-point-per-decade sweep at each pass. It alternated between two sets of points and never settled, and the trim bench exited with an error. The fit now stops once its window holds the same points as an earlier window.

## No trimmed code at ss_hot

At ss_hot (3.0 V, 85 C, slow process, capacitors at their upper corner) the untrimmed f0 is 7.97 MHz. f0 rises with the code only up to 9.52 MHz at code 47 and falls beyond it, to 8.80 MHz at code 63, while Q drops from 2.91 at code 21 to 2.24 at code 47 (signoff sim trim at ss_hot, 2026-12-24). The cause is headroom. At twice the nominal tail current the PMOS output cascodes XM5c of all four OTAs sit 290 mV inside triode, because vdd less the outputs, which sit near vcm, leaves too little for the PMOS copy and its cascode. The fix needed a lower vcm at high codes or wider PMOS mirrors, and both move the noise below.

## Trim search stopped on a falling f0

The trim search first raised an error when f0 fell between two evaluated codes, so ss_hot printed no figures at all. It now spends its remaining runs halving the gaps on either side of the nearest code and reports that code with rising = 0. The f0 and Q rows then show the figure reached.

## Noise at 85 C

At tt and 85 C the trimmed code is 29 and the input-referred noise is 21.8 pA/rtHz, against 20 (signoff sim trim and noise at tt, 2026-12-24). The pair gives 35% of the noise power and the mirrors 65% (PMOS loads and copies 39%, NMOS copies 21%), with vcm and the load under 0.5% each. The mirrors run near moderate inversion, so their gm is close to the pair's, not half of it.

- Attempt 1: PMOS mirrors 4u/0.8u and NMOS copies 2u/1.5u, run through the trim and noise benches on a copy of the cells at tt, 27 C and 85 C. At 27 C the least saturation margin fell to 17 mV and the untrimmed f0 to 8.6 MHz, and at 85 C the search found f0 falling between codes 49 and 58. Rejected: the mirror overdrive cannot grow inside the present output window.

The row stayed open until the revised OTA below closed it.

## Revised OTA: closing ss_hot and the noise at 85 C

The first circuit copied the pair current 1:1 into every output branch, so the branches set both the noise and the headroom at ss_hot. We moved to output mirrors at B = 1/2, a 52u/0.5u pair (gm/Id 16.3 at tt, code 21, and 22.2 at ff_cold, code 7, from the operating point of the schematic, slightly beyond the aims of 16 and 22) and cascodes four times the width of their copies. vcm now comes from a replica of one pair device (MV1, 26u/0.5u at itail) over a triode device (MV2) that holds the replica tail about 0.2 V beyond its saturation voltage. Each attempt below was run with the trim bench at tt, ss_hot and ff_cold.

- Attempt 1: copies 3u/0.6u under 12u cascodes, loads 6u/0.6u, bias replicas left at their old sizes. f0 at code 21 was 9.08 MHz at tt, and ss_hot trimmed to code 56 with the PMOS cascodes 272 mV in triode. The vbpc replica (MPA 0.75u) was sized for 60 uA copies and needed 2.65 V of Vsg at 55 uA, so vbpc sat at 0.35 V.
- Attempt 2: mirrors doubled to 12u loads, 6u copies and 24u cascodes, MPB rescaled to the cascode (24u) and MPA to 3u, capacitor unit 17.9u. The copies were left with 48 mV at tt and the NMOS diode with 17 mV at ff_cold, because the self-cascode replicas MPA and MNCA gave too little drain voltage, and the starved mirrors pulled f0 at code 21 down to 8.98 MHz. The noise at tt and 85 C was already 15.3 pA/rtHz, so the wider mirrors cost little of the noise budget.
- Attempt 3: MPA 2u, MNCA 0.75u/1.5u, unit 17.7u, rppd 4.5u long. Every corner met f0, Q and sat_margin (codes 21, 20, 38 and 8), but iout held at 1.3 V at ss_hot left the g1 NMOS output cascode 50.5 mV. vbnc was 2.15 V there because the triode MNCA under a wide MNCB tracks the current, not the copies' saturation voltage, so the copies got 1.0 V while ff_cold got 0.39 V.
- Fix: MNCB narrowed to 3u/1u, which keeps it in strong inversion so that vbnc follows the copies, and MNCA set to 0.75u/1u. With iout at 1.3 V the branch margin rose to 192 mV at ss_hot, and the least margin at ff_cold is 91 mV (XM10).

## f0 and Q centred with the array

At gm/Id 16 the pair cannot grow to lift f0 at code 21, and a larger B costs noise and headroom. We shrank the MIM unit instead, from 18.8u to 17.6u, which keeps g, the noise and the power unchanged. The phase-lead resistor was lengthened from 3u to 4.5u to bring Q at tt from 3.22 back to 3.01.

## MIM unit of 17.7u left the dummies floating

At 17.7u the kit's cmim PCell draws its TopMetal1 only to 17.67 um, because its via array snaps to a grid, so the dummy tabs drawn from the unit's edge no longer touched the top plate. LVS found 38 floating dummies and DRC flagged TM1.b notches. A 17.6u unit has TopMetal1 out to 17.62 um and the tabs overlap it again.

## Model input capacitance and the vcm line

The first model put the whole input capacitance of the OTA, 81 fF, from each input to vss. At tt (code 20) the filter of four model OTAs gave f0 = 10.17 MHz and Q = 3.23, against 9.995 MHz and 3.07 for the extracted filter, so f0 was 1.7% high and Q 5% high. This and the figures below come from hand-run copies of the model bench's decks at tt on the extracted netlist of commit 4795976, on 2026-12-25.

- Cause: replacing one model OTA at a time with the extracted cell showed that g4 alone moved the result. Its inn sits on n3, which carries three times the swing of n1, and the pair's gate capacitance reaches its inp through the tail. inp is on vcm, which at 10 MHz is held only by the RC filter in bias (about 9.6 pF), so vcm moves and feeds g2, g3 and g4. Four extracted OTA cells with the array, wired as spice/filter.spice, gave 10.007 MHz and Q 3.06, and with 1 uF added on vcm 10.16 MHz and Q 3.24, close to the first model.
- Fix: the model splits the input capacitance into cid between inp and inn (46 fF at tt) and cic from each input to vss (36 fF). Both come from the gm sweep, from the currents of the two input sources. The model's f0 is then within 0.17% of the transistors' at the four sign-off corners, and its Q within 0.12% (`signoff sim signoff/mintrio.toml model --corner X --samples 0` at tt, ss_cold, ss_hot and ff_cold, commit 4e04b7e, 2026-12-25).

Note that the vcm line takes part in the resonance. It lowers f0 by about 1.5% and Q by about 5%, and the Q budget of the architecture has no line for it. A larger vcm capacitor would raise Q.

## Model compression and a dropped branch in OpenVAF

The first large-signal model kept ilim tanh(u + knee u^3) in module-level `real` variables of `model/ota.va`. OpenVAF compiled it without an error, but the compiled model lost the cid branch between the inputs, and the model filter's f0 moved from 9.962 to 10.232 MHz at ff_cold (model bench decks on the extracted netlist, 2026-12-25).

- Cause: the installed OpenVAF drops a contribution when module-level variables carry the expression before it. No message says so.
- Fix: the compression is an analog function. `tests/test_ota_model.py` compiles the model and checks the input capacitances, gm and the transfer curve in ngspice, so that a dropped branch fails the tests.

## Planted cascode-gate fault that Q did not see

The first choices for the planted OTA fault moved the gate of the output cascode XM5c to vbnc, to vss or to d1. None of them failed the q row. With the trim bench on the schematic (`signoff sim signoff/mintrio.toml trim --corner X --samples 0 --schematic`, 2026-12-25), Q at ss_cold went from 2.859 to 2.890, 2.860 and 2.912, and at ff_cold d1 gave 3.357 against 3.271.

- Cause: a wide PMOS cascode keeps cascoding over a wide range of gate voltage. With its gate on vss the copy XM5 sits at a larger Vsd, where its own output conductance at ff_cold falls from about 4.9 to 0.39 uS (operating-point prints of g3 in those runs), so the output resistance of out stays high.
- Fix: the fault wires the gate to the cascode's own drain, out. The cascode then becomes a diode, out sees the copy's output resistance of about 0.13 MOhm, and Q at ss_hot falls to 2.10 on the extracted filter. The fault is `tests/faults/ota_cascode_gate_on_out.patch`, and it fails q and model_rout.

## Two fault builds drawing at once

The two entries of the cascode-gate fault build their copies side by side. In one CI run on a clean clone (commit 218bb59, 2026-12-25) the build of ota_cascode_gate_q stopped in layout/filter.py with "No such file or directory: /tmp/bondpad_code_pre.py", so signoff counted the fault as not caught.

- Cause: the kit's PCell library writes each preprocessed module to the temp folder under a fixed name and deletes it after loading, so two KLayout runs at the same moment remove each other's file.
- Fix: the Makefile gives every drawing its own temp folder under build/tmp (TMPDIR), which each fault copy holds apart.

## Constant-gm reference for track mode

In track mode the trim DAC takes its input current from a beta multiplier in bias instead of the iref pin. Its gm device MG1 is a quarter of one pair device (13u/0.5u in two fingers of 6.5 um) at the pair's current density at code 21, and MG2 is eight times wider at half the current, over the series resistor RG1 (rppd) plus RG2 (rhigh). The figures of the first three attempts come from hand-run decks on 2026-12-25 at tt: a deck of the reference alone with one 52u/0.5u pair device fed at four times the current of MG1 (drain 1.7 V, gate 1.24 V), and AC runs of the whole IP through `mintrio.bench.ac_response` at code 21 on the extracted netlist of the filter. One code is budgeted at 2% over -40 to 85 C for trim quantisation and drift together.

- Attempt 1, no cascodes, MG2 four times MG1 at equal current, RG2 a third of the resistance. The pair device's gm moved by +5.5% at -40 C and -4.8% at 85 C from 27 C, although the resistance itself moved by under 0.7%. Cause: MG2's drain sits near 2.2 V and MG1's at its own gate voltage (0.7 V), and the difference in drain-induced barrier lowering adds a voltage to I R that does not scale with temperature. Fix: the NMOS cascodes MC1 and MC2 on a common gate line (vct, from MGC) hold both drains near 0.3 V. The pair device's gm then moved by +0.6% and -1.4%.
- Attempt 2, cascodes added. The loop gain read -5.3 dB at DC and rose to -3.5 dB near 100 MHz, against -6 dB. Cause: in moderate inversion the degeneration is weaker than ln K predicts, and at high frequency the source capacitance of MG2 bypasses RG1. Fix: MP1 is twice MP2, so MG1 carries twice the current of MG2 and I R holds ln 16, and CT (0.6 pF) puts the dominant pole on tp. The loop gain is then -8.3 dB at DC and falls with frequency.
- Attempt 3, RG2 at 12% of the resistance (1.7 kOhm), which held the pair device's gm within 0.8% from -40 to 85 C. The IP at code 21 then gave f0 = 10.03, 10.25 and 10.27 MHz at -40, 27 and 85 C, which is -2.1% and +0.3%. Cause: beyond the pair's gm, f0 rises with temperature by about 0.02% per kelvin in the rest of the filter. Fix: RG2 is cut to 0.65 kOhm (4.6%) and RG1 lengthened to 13.5 kOhm, which gives the pair's gm a slope of about -0.02% per kelvin. The same runs then gave -0.96% and -0.62% at tt (code 21), -1.24% and -0.61% at ss with 3.0 V and the wcs passives (code 33), and -0.52% and -0.71% at ff with 3.6 V and the bcs passives (code 9). The curvature that is left keeps both ends below 27 C by about 1%.

The first two attempts were judged on the reference with one pair device, before the filter used it. The one-OTA sweep of both modes (`make track-sweep`) then ran on the values of attempt 3, where it gave -2.15% and +0.36% at tt and code 21, and on the final values, whose figures are in `doc/track_sweep.md`. The drift that is left is bowed, about -2e-4 % per kelvin squared at every process, so the rhigh section can move only its slope. With the code trimmed at 27 C the track rows of the sign-off run keep quantisation and drift together within 2% of 10 MHz at every corner (see the README's results).

## Start-up fault run that stalled at ff_cold

In the sign-off run of commit 476e18a (`make record-signoff`, 2026-12-25) every row passed, but the planted start-up fault (MS1's gate on vss) was not counted as caught. Its startup_iref_late run at ff_cold stopped with "Timestep too small" on iref_g, the gate of the bench's reference mirror, at 30.9 us, while the three other corners gave 33.7, 55.4 and 34.0 us.

- Cause: with the start-up held off, the vbn-vbpc loop at ff_cold comes up on its own about 10 us after iref arrives, and the fast edge of that start couples into the mirror's gate, which only the diode held. A run that gives no value voids the fault's judgement, even where another corner fails the row.
- Fix: the start-up bench gives its reference mirror a 1 pF gate capacitor (Ciref), as a real current reference has. The faulted deck then runs to its end, and the unfaulted rows at ff_cold stay at 11.1, 31.0 and 10.0 us (`signoff sim signoff/mintrio.toml startup --corner ff_cold --samples 0`).

## Supply ripple at f0 before the pair cascodes

The psrr bench puts 1 V AC on the IP's vdd pin alone, with the load, the iref mirror and the trim and mode pins on the quiet bench supplies, at the code found by its own trim search. It prints the iout ripple at the fitted f0 divided by |H(f0)|, in nA per mV of ripple, and splits it by where it enters. One extra deck runs one AC point at f0 for each of five sources, switched by `alter`: the ripple on vdd, a unit current into n1, n2 and n3 in turn, and the photodiode. The currents I = Z^-1 v into n1 to n3 reproduce the ripple's node voltages, the share of node k is T_k I_k, and what is left of iout is the direct share. Each share is printed as a magnitude, so the shares need not add up to the total.

The figures below come from `signoff sim signoff/mintrio.toml psrr --corner X` and `signoff sim signoff/mintrio.toml psrr_track --corner tt`, at commit aa80b95 with the psrr bench added, on 2026-12-25, on the filter extracted by Magic. All figures are in nA/mV except the code and f0.

| Corner | Mode | Code | f0 (MHz) | Total | n1 | n2 | n3 | iout direct |
|---|---|---|---|---|---|---|---|---|
| tt | iref | 20 | 9.994 | 5.55 | 4.66 | 0.75 | 7.83 | 0.15 |
| ss_cold | iref | 19 | 10.016 | 5.25 | 4.62 | 0.80 | 7.59 | 0.16 |
| ss_hot | iref | 37 | 10.046 | 5.65 | 4.76 | 0.84 | 8.06 | 0.18 |
| ff_cold | iref | 7 | 9.945 | 5.52 | 4.59 | 0.66 | 7.66 | 0.13 |
| tt | track | 20 | 9.946 | 5.18 | 4.47 | 0.74 | 7.45 | 0.10 |

The 2 nA/mV row is missed by 2.6 to 2.8 times at every corner, and both rows stand on `signoff/pending`. The n1 and n3 shares are about 133 degrees apart at tt, so they partly cancel. A hand-run plain AC sweep of the same deck at tt, with the ripple on vdd and no injection sources (100 points a decade from 1 to 100 MHz), gave 3.869 uA of iout at f0 and 5.551 nA/mV with |H| from the trim run's sweep, as the bench does.

Hand-run copies of the bench deck at tt (code 20, the same extracted netlist and commit, 2026-12-25) show two entry paths.

- vcm carries 5.6 mV per volt of vdd ripple at f0, nearly in phase with it. g2 and g4 pass it into n1 and g3 into n3 at gm. With 1 uF from vcm to vss the total falls to 3.86 nA/mV and the n3 share to 2.35, and with vbn, vbnc and vbpc also held (vbpc to vdd) it falls to 3.73. Holding vbn alone raises it to 5.99, so the lines must be judged together.
- With vcm held, the injected currents are 2.24, 0.69 and 0.75 uA/V into n1, n2 and n3, each about 90 degrees ahead of the ripple. That is about 36, 11 and 12 fF from a node that follows vdd, which fits the gate-drain overlap of the pair gates on each node (three on n1, one each on n2 and n3), with the pair drains on the diode loads.

The pair cascodes remove the second path, and the first needs the bias lines' capacitors to their rails. The architecture budgets 0.6 nA/mV for the four lines together, while holding vcm alone lowers the total by 1.7 nA/mV today.

## Pair-cascode line first set too low

The line vbpair is made in bias by a stack on itail: a PMOS copy MK under its cascode MKc, a replica of the pair cascode at half its width (MKB, diode-connected), a device MKA with its gate on the line, and a copy MKT of the vcm replica's tail device. The figures below come from hand-run operating points of the whole IP on the schematic at tt and code 21, on 2026-12-25.

- Attempt 1, MKA 2u/0.5u and MKc 6u/0.6u. The pair sat 3 mV inside triode (drain1 at 0.569 V over a 0.431 V tail), and f0 at code 21 fell to 9.30 MHz. MKT's drain sat at 0.362 V against 0.445 V for the replica tail it copies, because the narrow MKc needed more Vsg, which left MK at 0.27 V of Vds and 5% short of itail.
- Fix: MKc is 24u/0.6u like every other cascode on vbpc, which puts MKT on the replica tail's voltage, and MKA is 2.4u/1u. The pair then keeps 160 to 210 mV beyond saturation at the trimmed codes and 260 to 310 mV at code 63, and the pair cascodes keep at least 300 mV at ss_hot, code 63.

## Q re-centred after the pair cascodes

The pair cascodes add a pole near 1 GHz to every OTA. With the C3 resistor at 4.5 um, Q on the schematic rose from 3.06, 2.86, 2.88 and 3.27 to 3.21, 2.98, 3.00 and 3.43 at tt, ss_cold, ss_hot and ff_cold, which is +4.1 to +5.0% (`signoff sim signoff/mintrio.toml trim --corner X --schematic --samples 0`, 2026-12-25). We lengthened the resistor to give the lead back.

| C3 resistor | Netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 2u/4.5u, no pair cascodes | schematic | 3.064 | 2.859 | 2.875 | 3.271 |
| 2u/4.5u | schematic | 3.207 | 2.977 | 2.999 | 3.434 |
| 2u/5.4u | schematic | 3.067 | 2.831 | 2.847 | 3.305 |
| 2u/5.8u | schematic | 3.009 | 2.770 | 2.784 | 3.250 |
| 2u/5.8u | extracted | 3.030 | 2.790 | 2.813 | 3.276 |
| 2u/6u | extracted | 3.001 | 2.760 | 2.782 | 3.250 |

The lead is rppd against MIM, so it follows the RC product of the passive corner, and a longer resistor widens the spread between the wcs and bcs corners (0.41 before, 0.49 now). At 6 um the two ends keep 0.21 (ss_cold) and 0.20 (ff_cold) from the 2.55 and 3.45 limits, against 0.31 and 0.18 before the pair cascodes. The extracted runs are `signoff sim signoff/mintrio.toml trim --corner X --samples 0` on the redrawn filter, 2026-12-25.

## Supply ripple at f0 after the pair cascodes

With the pair cascodes and vbpair's 2.4 pF capacitor the psrr bench gave 1.19, 0.81, 1.22 and 1.25 nA/mV at tt, ss_cold, ss_hot and ff_cold on the schematic (`signoff sim signoff/mintrio.toml psrr --corner X --schematic --samples 0`), and 1.61, 1.20, 1.65 and 1.66 nA/mV on the redrawn, extracted filter (the same runs without `--schematic`, commit 167dc0f, 2026-12-25). That passes the 2 nA/mV row, but with little room for the segments of a later programmable Q, whose off segments are budgeted 0.3 nA/mV.

Hand-run copies of the bench deck at ff_cold (extracted filter, code 7) found where the rest enters.

- Holding vcm with 1 uF to vss brought the total from 1.66 to 0.22 nA/mV, while holding vbpair, vbn, vbnc or vbpc alone moved it by 0.1 to 0.2. vcm carried 1.22 mV per volt of ripple.
- vraw, the unfiltered node of the vcm replica, carried 57.8 mV per volt. The gate line itail of the PMOS copies follows vdd only to 98.6% at f0, because it also carries capacitance to vss, so every copy on itail carries some ripple current, and MV1's 1/gm turns it into voltage. Holding itail to vdd brought vraw to 6.5 mV per volt and the total to 0.68 nA/mV.
- The single RC section (110 kOhm of rhigh into 9.6 pF) passed 1/66 of vraw's ripple to vcm.

Fix: the vcm filter has two sections, RV1 and RV2 of about 55 kOhm each with CVM (2.4 pF) between them and CV (9.6 pF) at vcm. In the same hand-run deck the total fell to 0.82 nA/mV (0.66 with 4.8 pF in the middle, which we did not take, since the filter's settling time grows with it). The bench then gave 0.82 and 0.85 nA/mV at ff_cold and ss_hot (the same runs on the tree that became commit a53a594). In the recorded sign-off run (see the README's results) psrr_f0 reads 0.64 to 0.85 nA/mV at the four corners and psrr_f0_track 0.54 nA/mV at tt. The start-up at ss_cold settles in 16.8 us instead of 15.9 us and the wake-up after power-down in 12.2 us instead of 11.0 us, against 20 us each. The noise at tt is 13.9 and 15.2 pA/rtHz at 27 C and 85 C, with vcm's share under 1%.

## Trim search stopped on a code it could not fit

In the sign-off run of commit a53a594 (`make record-signoff`, 2026-12-25) every row passed and the new pair-cascode fault was caught, but the planted output-cascode fault (XM5c's gate on out) was counted as not caught. At ss_hot its trim search went from code 21 (8.21 MHz) to 34 (9.30 MHz), 43 (9.31 MHz, Q 1.76) and 63, where the filter no longer gives a band-pass response and the fit stopped with a right half-plane pole. The bench exited with that error, so the q and model_rout rows had no value at ss_hot, and a run without a value voids the fault's judgement.

- Cause: the search took every fit failure as a failure of the bench, although a broken response at a code it only probes says nothing about the code it reports.
- Fix: a code whose response cannot be fitted is recorded and left out, the search then narrows around its nearest fitted code as it does for a falling f0, and the trim bench prints the number of such codes (`unfit_codes`) beside `rising = 0`. A failed fit at the nominal code, or at the code it reports, still stops the bench. The faulted ss_hot run then reports code 38 at 9.41 MHz and Q 2.01, which fails q (`signoff sim signoff/mintrio.toml trim --corner ss_hot --samples 0` on a patched copy).

## Track-mode drift after the pair cascodes

With the pair cascodes the pair drains no longer sit on the diode-load nodes, whose voltage moves with temperature, and f0 at one code in track mode gained a positive slope. In the sign-off run of commit 79ecc47 (`make record-signoff`, 2026-12-25, SIGNOFF PASS) the code trimmed at 27 C gave 9.762 MHz at ss_cold, which is 2.19% below its 27 C value of 9.980 MHz, and +0.17% at ss_hot, against -1.24% and -0.61% before. With quantisation that reached 2.4% from 10 MHz, against the 2% budgeted for both. A smaller rhigh section makes the resistor's coefficient more positive, so gm falls faster with temperature. The runs below are `signoff sim signoff/mintrio.toml one_code --corner X --samples 0` on copies of the tree, each with RG1 lengthened to keep the total resistance near 14.2 kOhm.

| RG2 (rhigh) | RG1 (rppd) | ss_cold | ss_hot | ff_cold | Worst f0 from 10 MHz |
|---|---|---|---|---|---|
| 4u/1.9u, 0.65 kOhm | 2u/104u | -2.19% | +0.17% | -1.40% | -2.4% |
| 4u/0.95u | 2u/106.5u | -1.79% | -0.15% | -1.11% | -2.0% |
| 4u/0.5u | 2u/108.5u | -1.60% | -0.27% | -0.98% | -2.0% |
| 8u/0.96u, 0.19 kOhm | 2u/108.5u | -1.57% | -0.32% | -0.95% | -1.8% |

The columns give the drift from the 27 C value at the corner's own temperature. The kit's shortest rhigh is 0.96 um, so the two shorter sections are not drawable, and the last row reaches the same resistance with a wider one. It is the one taken, with a total coefficient of about +130 ppm/K (an operating point of the two resistors at -40, 27 and 85 C). The drift that is left is the bow of the pair's gm, with both ends below 27 C.

## Start-up fault run that stalled at ff_cold, again

In the sign-off run of commit 7bf8907 (`make record-signoff`, 2026-12-25) every row passed, but the planted start-up fault (MS1's gate on vss) was again counted as not caught, because its startup_iref_late run at ff_cold stopped with "Timestep too small" on iref_g at 32.7 us. The same fault had run to its end at commit 79ecc47, with a netlist that differed only in the reference's resistors, which are off in iref mode, so the 1 pF gate capacitor of the bench's reference mirror had left the run on the edge.

- Fix: Ciref is 10 pF. A hand-run copy of the faulted deck at ff_cold then ran to its end and settled at 43.0 us, against the 40 us of the row, while copies with 1 pF, and with 1 pF and a 20 ns largest time step, stopped at the same time point. The mirror's gate pole stays near 1 MHz, well inside the 10 us ramp.

## Wiring resistance of the drawn filter

Every bench simulated the filter extracted with capacitance only, which shorts every net. With Magic's extraction with resistance (`parasitics = "rc"` on the filter's cell) the filter as drawn at commit 063ffff missed Q by a third. `doc/rc_record_063ffff.md` records the trim and one_code benches at the four corners with both extractions (`make rc-record` on a checkout of commit 537c997 with `layout/filter.py` of 063ffff, hence the uncommitted change that it names): at code 21 f0 fell by 11.6 to 15.1% and Q by 29 to 36% (tt: 8.95 MHz and Q 2.02, against 10.30 MHz and 2.98), and the trim went to code 29 at tt (19 capacitance only), 50 at ss_hot (34) and 47 in track mode at ss_hot (32), with Q 1.70 there.

- Runs outside CI on a copy of 063ffff split the loss by net: with every extracted resistor at 1 mOhm the rc netlist gave 10.31 MHz and Q 2.99 again; keeping the resistors of n1 alone gave 9.53 MHz and Q 2.13, and those of vdd and vss alone 9.69 MHz and 2.75. n2, n3, iout, the C3 lead's net, the bias lines and the OTAs' inner nets each moved f0 and Q by under 0.4%.
- Cause on n1: g2's and g4's outputs reached C1 through about 100 Ohm of 0.3 um wire, and g2 and g3 sensed n1 beyond it. That wire carries the simulated inductor's current (about Q times the input), so it is a resistor in series with the inductor (wL about 830 Ohm at 10 MHz; each Ohm costs about 0.36% of Q).
- Cause on the supplies: the vss pin reached the tails' sources through 34 to 89 Ohm and the array's bottom plates through 40 Ohm of one 0.3 um Metal3 path. The tails copy vbn, which bias makes against its own ground, so tens of mV on an OTA's vss move its tail by 10 to 20%.
- Fix: n1, n2 and n3 are stars at their capacitor's bus. Each OTA output reaches the bus on its own force line (1 um Metal4 on n1 and n2) and each group of inputs on a Metal3 wire of its own to a stack of its own, so no input shares the wire that carries an output's current. g3's output and g4's input land apart on the C3 resistor's pad. The four OTAs stand in one row under the array, and vdd and vss run as TopMetal2 straps (22 and 29.5 um) from the pins over every OTA's rails, with a stack of via arrays on two stretches of each rail. The array's Metal5 bottom-plate sheet joins the vss strap through three 20 um Metal5 strips. The filter shrank from 299.3 x 279.7 um to 299.1 x 211.8 um.
- The budgets, the rows that hold them and their figures are in the README's layout section. `doc/rc_record.md` records the same benches after the redraw (commit 537c997): at code 21 f0 moves by -0.28 to -0.34% and Q by -0.13 to +0.07% with resistance, and every trimmed code is within one step of the capacitance-only one.
- The sign-off run after the redraw (`make record-signoff` at commit 4b99319, SIGNOFF PASS, capacitance only) moved some figures that still pass: psrr_f0 from 0.64 to 0.85 nA/mV to 0.94 to 1.02 (limit 2) and psrr_f0_track from 0.54 to 0.85, the model's f0 error from 0.20 to 0.27% to 0.60 to 0.70% (limit 3), and the track-mode f0 at ss_cold from 9.823 to 9.785 MHz, 2.15% from 10 MHz against the 2% budgeted for trim quantisation and drift (the row's 9.7 to 10.3 MHz holds). The psrr change was not traced to a path; the new straps run over the OTAs, and vdd's over their PMOS rows.
- Q needed no new lead: on the capacitance-only extraction the redraw moved Q at code 21 by under 0.1% at every corner and f0 by -0.4 to -0.5% (the two records' capacitance-only columns), so the C3 lead stays 2u/6u.

Three layout failures on the way, each caught by `signoff run signoff/core.toml --only drc,lvs`:

- A single 47 um Metal5 plate failed Slt.c.M5 (Metal5 wider than 30 um needs slits): it became three 20 um strips.
- A 40.5 um vss strap failed Slt.c.TM2 for the same reason on TopMetal2: it is 29.5 um.
- Via arrays of five and nine rows under the OTA rails failed V2.b1, V3.b1 and V4.b1 (an array of more than three rows and columns needs 0.29 um between cuts in one direction): rows in such an array are 0.29 um apart.

The first supply drop figure also counted the drains of the PMOS output cascodes of g2 to g4, whose unused outx is tied to vdd: their drains sit on that tie, which carries the NMOS outx branch's current, and read up to 1.8 mV. They bias nothing, so the supply terminals are the sources of the devices that are not cascodes.

## Planted OTA faults and a start-up run after the wiring redraw

The first whole sign-off run after the redraw (`make record-signoff` at commit 9701e2e, 2026-12-25, SIGNOFF FAIL, not kept as the record) counted three planted faults as not caught, and one start-up run gave no value.

- The pair-cascode fault (its gates on vbnc) stopped with "the ports vss and vbn are shorted", and both entries of the output-cascode fault (XM5c's gate on out) with a response at code 21 that could not be fitted. Cause: the filter's supply landings sat at fixed heights in the OTA's frame. Both patched OTAs draw one more track in a band, which moves every rail above it, so the landing pads fell on the OTA's vbn track and other nets. Fix: `layout/filter.py` reads the rails from the OTA as drawn (the Metal2 strips across the whole cell over its tap rows, checked against its vss and vdd labels) and grows each pad to 0.24 um short of the OTA's other Metal2. Both patched copies then pass DRC and LVS of every cell (`signoff run signoff/core.toml --only drc,lvs` on each copy).
- The startup row at ff_cold stopped with "Timestep too small" on iref_g at 7.6 us. A copy of the deck with a 10 ns largest time step ran to its end and settled at 13.3 us, but once the landings above were redrawn the same run stalled at 7.5 us with that step too, and with trapezoidal integration. A 5 ns largest step ran to its end (13.3 us), but it took each start-up run from about 40 s to 130 s, and the sign-off run's spec stage from 981 s to 1413 s (`make record-signoff` at commit 4b99319, SIGNOFF PASS, faults 571 s), past the half hour of CI. The waveforms of that run show vbnc and vbpc stepping by 10 to 30 mV within a few ns near 7.5 us, as the bias comes up while the bench's reference mirror follows the supply ramp; the bench's iref pin had nothing on it but the mirror's drain. Fix: the deck puts 2 pF on the iref pin for its pad and wiring, at the default step. Copies at ff_cold with 1 pF and 2 pF ran to their ends in 37 s and settled at 13.4 and 13.5 us. With 1 pF the planted start-up fault's startup_iref_late run at ff_cold stalled at 46.9 us, which voids the fault's judgement; with 2 pF all twelve start-up runs of the design pass at the four corners (13.5 to 17.1 us for startup, 33.8 to 36.7 us for startup_iref_late, `signoff sim signoff/mintrio.toml startup` at each corner), and the faulted copy's startup_iref_late reads 53.3, 80, 42.9 and 45.9 us at ff_cold, ss_cold, ss_hot and tt, against 40. The faulted copy's plain startup run at ff_cold still stalls at 10.2 us; the fault is judged on startup_iref_late alone.

## Tails under the 60 uA floor at code 0

With track = 0 the least tail at code 0 is 55.3 uA at tt against the specification's floor of 60 uA, and the tails at codes 21 and 63 are 113.7 and 232.5 uA (own rows `tail_code0`, `tail_code21` and `tail_code63`, `signoff sim signoff/mintrio.toml trim --corner tt` at commit 3ec16f0). Operating points of the whole IP on the extracted filter, run by hand with one bias change at a time, split the loss at tt and code 0 into three steps, each a diode whose copies sit at another drain voltage:

- The DAC gives 14.63 uA instead of 15 uA (-2.5%). The reference units sit at their own Vgs (0.84 V) and the DAC's units at 0.34 V under their cascodes.
- MB's copy of itail is 1.8% low. The diode MI sits at 0.95 V source-drain and its copies at 0.31 V under their cascodes on vbpc.
- Each tail carries 3.85 times MNB's current instead of 4. MNB sits at 0.84 V and the tails' drains at 0.32 V.

The copies' drain voltages rise with the code, so every step is largest at code 0. Three ways of holding the diodes at their copies' drain voltages reached 60 uA, and each broke rows that passed with the bias as it was; the fourth is the design now.

- Attempt 1 (commit c24e00d, `make record-signoff`, SIGNOFF FAIL): MNB under MNBc, a replica of half a pair device with its gate on vcm, MI under a cascode on vbpc, and the 14 reference units under a cascode on vrnc. The trim bench gave 60.06 to 60.29 uA at code 0, 120.2 to 120.5 uA at code 21 and 240.3 to 240.9 uA at code 63, with the trim at codes 17, 16, 32 and 5 at tt, ss_cold, ss_hot and ff_cold. The run's startup and track_startup rows at tt stopped with "Timestep too small" on iref_g and on iref. vcm rises through its RC filter well after itail, so during the ramp MNBc was still off, vbn overshot to 2.1 V and vbpc fell to 0.07 V. With the reference cascode, ir has no path while vrnc is at zero, and the bias came up without its start-up: the planted fault with MS1's gate on vss passed startup_iref_late (34.1 to 37.7 us against 40 at tt, ss_cold and ss_hot), although after power-down it still kept the bias off. The first operating point also failed for 2 of 10 mismatch samples at ff_cold until `rshunt=1e12` was added. The psrr rows then failed the bench's own check of the injected current, which those shunts moved by about 1e-9.
- Attempt 2 (`signoff sim` of startup and pd on a copy): the same with MNBc's gate on vraw, ahead of the vcm filter. The start-up runs then passed at the four corners (12.9 to 16.6 us), but the pd runs at tt and ff_cold stopped on iref_g about 1.8 us after pd fell, with the bias already settled. A bypass across the reference cascode while the start-up acts (a 1u/1u NMOS from ir to the units' drains, gate on sense) let both pd runs reach their ends (8.0 and 8.4 us) and kept the faulted bias off after power-down at tt, but the track-mode start-up run at tt then stopped on iref_g at 5.3 us.
- Attempt 3 (`signoff sim` of startup and pd on a copy): vrnc from a replica stack of a unit-density cascode over four reference units, fed by four units on vrn through a PMOS mirror, in place of the copy of itail. The tails were 60.01 to 60.18 uA at code 0, but the bias then came up from both a supply ramp and power-down without its start-up, so the planted fault with MS1's gate on vss changed no row at ss_cold or ff_cold, and the pd run at ff_cold (without the capacitors of attempt 1's pd deck) stopped on iref_g.
- A diode-connected cascode in series with the reference units on the iref path was also tried: the iref pin then sits near 1.9 V at ss_cold, the bench's reference mirror leaves saturation, and the least tail fell to 47.9 uA there.

- Fix (`signoff sim` of trim, startup and pd on a copy at each corner): MI under MIc on vbpc and MNB under MNBc on vraw, as in attempt 2, and vrnc from a replica of the DAC's base cell in place of the single diode MND: MND is now the base cell's cascode (21u/1u) over MNDu, 21 reference units as one 21u/4u device of 21 fingers, both on the copy of itail. At code 0 the DAC units' drains then sit within 4 mV of the reference diode ir, and nothing stands between ir and its units, so the reference path and its start-up stay as they were. Operating points at the four corners gave 60.01 to 60.17 uA at code 0, 120.7 to 121.0 uA at code 21 and 242.7 to 243.4 uA at code 63, and the trim bench at tt gave 60.11, 120.86 and 243.12 uA with the trim at code 17. The pd runs woke in 7.7 to 11.6 us. The start-up deck now solves with KLU and 1e12 Ohm shunts: with the default solver the track-mode run at tt and the late-iref run at ss_cold stalled on iref_g with a timestep too small, KLU alone left the second stalled, and the shunts alone stalled the track-mode run at ss_cold on iref. With both, the twelve start-up runs settle in 13.2 to 16.9 us from the supply ramp, 33.2 to 36.2 us with iref late and 9.9 to 14.8 us in track mode. The supply ramp leaves vrnc at 0.74 to 0.96 V across the replica's two diodes while no current flows, so a late iref turns the DAC's cascodes on and the bias comes up without its start-up: the planted fault with MS1's gate on vss leaves startup_iref_late as it was (33.2 to 36.2 us) and is now judged on the startup row, which it fails at ss_cold (24.3 us against 16.9). The fault that holds the start-up off after power-down still keeps the bias off at every corner. The sign-off run of commit 958d74e (`make record-signoff`, 2026-12-26, SIGNOFF PASS, spec stage 1087 s, 5 of 5 planted faults caught in 497 s) gave the tails above at every corner, with the trim at codes 17, 15, 32 and 5 at tt, ss_cold, ss_hot and ff_cold. At code 21 the tails are now about 6% larger, so f0 there is higher and the trim lands lower: at ff_cold it moved from code 8 to code 5, one code inside the own row's bound of 4.

## CI past its half hour

A clean-clone CI run of commit 06f8f38 took 2198 s on 8 cores, past the half hour, with a spec stage of 1441 s against 1114 s for the same benches at commit c108877 the day before. The only work added was one operating point in each trim run, so the machine was slower than on that day. Runs of one deck alone showed where the time goes in an AC run of the whole IP: about 1 s to load, 6 s for the operating point and 6 s for the AC sweep with its own operating point.

- Fix: the command benches solve with KLU. One AC run then took 11 s against 15 s, and the THD transient 135 s against 152 s, with the same response to 1e-8 and the same THD to six digits. KLU also found, by plain iteration, the operating points of the ff_cold mismatch samples that the default solver had needed its transient start for. The noise decks keep the default solver, since KLU breaks .noise, and so does the stability bench, whose AC sweeps stopped with "out of memory" under KLU. The clean-clone run of commit dd6d558 then took 1675 s (spec stage 1075 s, faults 465 s), and `signoff sim` of psrr, model and budget at tt gave the same figures as before (0.988 nA/mV, 0.65%, 1.46%).


## Extracted filter bench that did not end in CI

A CI run of commit 5e64e9e failed in core's spec stage: the filter_rc bench at tt had not finished after signoff's 30-minute time-out, where a clean-clone run of 75bc3fb on an 8-core machine, with the same extracted netlist and decks, had finished it in 68 s. Both of its decks solved with KLU, which on the extracted filter reports a singular matrix at the first Newton step (at a noise node of a device or at a wiring node) and finds the operating point only by gmin stepping. Copies of the code-21 operating point with one change each, run with KLU: vbn 0.5 mV higher, vcm 1 mV higher and reltol 5e-5 ended in 5 to 10 s, but vbn 0.5 mV lower and 1e12 Ohm shunts failed gmin and source stepping and ran on in the transient start past 400 s, so the solver's path hangs on the last digits of the arithmetic. The same six copies with the default solver all ended in 20 to 28 s. Copies of the whole IP's operating point at code 21 (capacitance-only extraction, eight such changes) all ended in about 4 s under KLU.

- Fix: the filter_rc decks solve with the default solver. `signoff sim signoff/core.toml filter_rc --corner tt` then took 64 s and gave the same figures as before (f0 10.349 MHz, Q 3.1065, drops 0.465 mV on vdd and 0.708 mV on vss).

## CI past its half hour, again

With filter_rc on the default solver, a clean-clone CI run of commit 4ed90f8 passed but took 1867 s on 8 cores: mintrio's spec stage 1121 s and its planted faults 531 s, against 1052 s and 412 s for the same benches at commit 75bc3fb the day before. The fault stage runs each fault's corners one after another, so it lasts as long as the fault that holds the start-up off after power-down, whose four pd runs took 528 s; the spec stage is bound by its total work, of which the stability bench's four runs took 1963 s. Two of those decks solved with the default solver. The pd deck starts from uic and solves no operating point, so KLU's stall at an operating point cannot reach it. The stability bench had kept the default solver in both its decks because its AC sweeps stopped with "out of memory" under KLU; a copy of its AC deck with KLU shows why: KLU cannot place the nodesets that hand the first run's operating point to the AC runs ("the needed element doesn't exist in the matrix"), and ngspice then aborts each sweep with that message. Its operating-point deck holds no nodesets.

- Fix: the pd deck and the stability bench's operating-point deck solve with KLU; the stability AC deck keeps the default solver. On copies of the pd runs of that CI run, KLU took 116 s against 152 s at ss_cold and 127 s against 144 s at tt, with the same wake times to 10 ns and the same power-down current to 0.01%. The stability operating point at ss_cold took 52 s against 132 s, with every node within 13 uV. `signoff sim` of stability at tt then gave the same figures as that CI run (phase margin 84.41 deg, bias loop gain -31.35 dB, track loop gain -8.26 dB), and of pd at tt a wake of 7.73 us against 7.74. The clean-clone CI run of commit bf4e555 then took 1653 s (spec stage 1024 s, faults 448 s), with the stability rows at every corner as in the sign-off record of commit 958d74e, and the power-down rows within 10 ns on the wake and 0.01% on the current.

## Extracted filter on stale bias lines

The filter_rc bench of `signoff/core.toml` ran the extracted filter alone on ideal sources for vbn, vbnc, vbpc, vbpair and vcm, typed in from an operating point of the whole IP at tt, and ota_gm does the same for one OTA. Neither followed the bias generator when it changed: after the replica diodes of commit 958d74e, an operating point of the whole IP at tt (capacitance-only extraction, netlists of commit bf4e555) gave vbn 0.9565, vbnc 1.5768, vbpc 1.8473, vbpair 1.6982 and vcm 1.2558 V at code 21, against the bench's 0.9456, 1.5596, 1.8726, 1.6808 and 1.2441 V. ota_gm still held vbnc at 1.69 V. So filter_rc judged Q 3.107 at tt and code 21, where the whole IP with the same extraction gives 2.952 (below) and with the capacitance-only one 2.954 (the model bench's AC run in the clean-clone CI run of bf4e555), and ota_gm judged gm 0.4035 mS on bias lines that the IP no longer makes.

- Fix: filter_rc simulates the whole IP through the benches' fixture, with the bias generator and the trim DAC from their schematics' netlists, so its bias lines are derived and cannot go stale. `signoff sim signoff/core.toml filter_rc` then gave f0 10.661 MHz and Q 2.952 at tt, so the wiring's resistance moves f0 by -0.3% and Q by -0.1% against that capacitance-only run (10.696 MHz), and drops of 0.486 mV on vdd and 0.741 mV on vss. At ss_cold and ff_cold the drops were 0.485 and 0.487 mV on vdd and 0.738 and 0.741 mV on vss, since the currents follow iref, so the drop rows stay at tt. KLU converged on eight copies of this bench's operating point with one small change each (about 10 s each, against 20 to 28 s with the default solver), but the bench keeps the default solver, which never stalled. ota_gm, a plain deck of one OTA, now holds the values above, and gave 0.4203 mS (limit 0.36 to 0.44) and -2.52 deg at tt.

## Code-0 tails on the 60 uA floor with exactly 10 uA into iref

The repair of the tail chain above put code 0 exactly on the floor: the DAC gave 15.00 uA there and every tail 3.996 to 4.000 times that, so the tails held 60 uA only because the benches' reference mirror, a plain 4u/4u PMOS pair, sources a little more than 10 uA: operating points of the whole IP at code 0 and the four corners put the iref pin at 0.82 to 0.92 V and the mirror's output at 10.012 to 10.027 uA. The trim bench now takes the tails' operating points at codes 0, 21 and 63 with an ideal 10 uA source into iref, the bench mirror parked on a source of its own so that the deck keeps its devices in order. `signoff sim signoff/mintrio.toml trim --corner ss_cold --samples 0` at commit 675819a gave 59.935 uA at code 0, under the floor, and operating points of the whole IP with that deck gave 59.99, 59.98 and 60.01 uA at tt, ss_hot and ff_cold.

- Fix (attempt 1): a quarter unit, one 1u/16u device beside the base's 21 units of 1u/4u under the base cascode, so that code 0 sits about 1% over the floor. Operating points of the whole IP with exactly 10 uA into iref gave 60.67, 60.58, 60.68 and 60.66 uA at code 0 at tt, ss_cold, ss_hot and ff_cold, 121.2 to 121.3 uA at code 21 and 243.0 to 243.4 uA at code 63; the quarter unit carries 0.23 to 0.25 of a unit's current. Adding the same quarter unit to the vrnc replica in bias moved the tails at ss_cold by 3 to 15 nA (under 0.01%), so the replica keeps its 21 units. `signoff sim` of trim at ss_cold then gave 60.58 uA at code 0 with the trim still at code 15 (f0 9.966 MHz against 9.926).
- The floor is judged at the four corners without mismatch; no mismatch sample is run on the tails, and the 1% margin is not sized for it.
- The sign-off run of commit ab8b1f5 (`make record-signoff`, 2026-12-26, SIGNOFF PASS, spec stage 629 s, 5 of 5 planted faults caught in 336 s) gave 60.67, 60.58, 60.68 and 60.66 uA at code 0 at tt, ss_cold, ss_hot and ff_cold, 121.2 to 121.3 uA at code 21 and 243.0 to 243.4 uA at code 63. The trim stayed at codes 17, 15, 32 and 5, with f0 after trim 0.3 to 0.6% higher than at commit 958d74e, and power at tt and code 21 rose from 3.46 to 3.48 mW.

## OTA bench on typed bias lines, stale again

ota_gm held the bias lines and vcm as typed values from an operating point of the whole IP at tt and code 21. The quarter unit of commit ab8b1f5 raised the tails at code 21 by about 0.5%, and an operating point of the whole IP at tt with exactly 10 uA into iref then gave vbn 0.9572, vbnc 1.5786, vbpc 1.8458, vbpair 1.7000 and vcm 1.2559 V against the deck's 0.9565, 1.5768, 1.8473, 1.6982 and 1.2558 V, so the deck no longer held the IP's lines.

- Fix: ota_gm includes the bias generator and the trim DAC from their schematics' netlists at code 21, with exactly 10 uA into iref, and buffers copy the lines and vcm to the OTA, which still sees them as stiff as from ideal sources. `signoff sim signoff/core.toml ota_gm --corner tt` gave 0.4214 mS and -2.52 degrees, against 0.4203 mS on the typed lines. The rows stay at tt, since code 21 is untrimmed.

## TopVia2 past the end of the C3 strap

The C3 strap on TopMetal2 ended 1 um under the top edge of its last plate, 0.3 um short of the top of that plate's last row of TopVia2, so two vias reached past the strap's end (at x 147 and 149 um, y 95.8 to 96.1 um) and broke TV2.d, in the capacitor array and in the filter that holds it. The kit's deck checks TV2.d with KLayout's enclosed check, which measures only the via edges inside the metal, so `signoff run signoff/core.toml --only drc` gave no marker for them.

- Fix: the strap ends 0.5 um past its last TopVia2. The own deck `rules/via_inside.drc` marks each part of a via outside the metal of V1.c to TV2.d, and runs on every drawn cell in `make rules`; on the array drawn before the fix it gave the two TV2.d markers, and on the drawn cells now none. `signoff sim signoff/core.toml caparray_ratio --corner tt` gave C1/C3 8.9693 and C2/C3 3.0012 against 8.9692 and 3.0011 before, and C3's wiring 34.665 against 34.692 fF.

## Start-up deck that stalled on the planted start-up fault

With the C3 strap lengthened above, the clean-clone CI run of commit 50c1e5b failed in mintrio's fault stage: the start-up deck with MS1's gate on vss stopped at ff_cold at 9.21 us, as the OTAs came up, with "Timestep too small" on iref_g, so the fault's startup row gave no value there. Copies of that run's 16 start-up decks (the twelve of the rows and the four of the fault) with one change each showed the deck balanced on the last digits: with KLU and the shunts as they were, 1 of 16 stalled on the netlist as extracted and 2 of 16 with the iref pin's 2 pF 10% higher; KLU without the shunts ended all 16, but stalled one with either the pin's or the reference gate's capacitor 10% higher; the default solver with the shunts stalled the track-mode run at ss_cold.

- Fix: the deck also sets trtol=1 in place of 7, for smaller steps through the turn-on. All 16 runs ended on the netlist as extracted and with each of four capacitor changes (the iref pin's 10% higher and lower, the reference gate's and the photodiode's 10% higher), 80 runs in all, with settle times within 0.02 us of the runs that ended before, at about the same run time. A 10 ns print step also ended all 16 as extracted, at twice the run time.
