# Mintrio

Mintrio is a current-mode third-order band-pass filter for a modulated-light sensor, built at transistor level in IHP SG13G2 with sg13_hv MOS and cap_cmim. It takes a photodiode current, passes its 10 MHz modulation with Q = 3 and rejects ambient light. It runs from 3.0 to 3.6 V over -40 to 85 C.

The filter is the BP3 structure of a dual-output OTA in the two-admittance configuration. Four identical OTAs with g = 0.4 mS and a 9:3:1 capacitor array of 17.6 um MIM units (36, 12 and 4 units, about 17, 5.7 and 1.9 pF) form a parallel resonator on the input node n1 (C1, the OTA resistor g2 and the simulated inductor g3, C3, g4) and a follower g1 onto C2, whose extra output is iout. A 6-bit DAC trims every tail current, and so every gm, to set f0. With track = 0 and exactly 10 uA into iref the least tail is 60.6 to 60.7 uA at code 0, 121.2 to 121.3 uA at code 21 and 243.0 to 243.4 uA at code 63 over the four corners (see Results).

```
             +------------------------------------------------------+
             | filter                                               |
   iin  o----+ n1: C1, g2 and the inductor g3, C3, g4   g1 onto C2  +----o  iout
             |        (four ota cells and the caparray)             |
             +--------------------------^---------------------------+
                                        | vbn, vbpair, vbnc, vbpc, vcm
             +-----------------+        |        +-----------------+
   iref o----+ bias            +--------+        | trimdac         +----o  trim0..trim5
             |                 |<----- itail ----+                 |
             |                 +------ vrn, vrnc --->              |
             +-----------------+                 +-----------------+
```

H(s) = iout/iin = -(g1/C1) s^2 / ((s + g1/C2)(s^2 + s g2/C1 + g3 g4/(C1 C3))), with iin leaving n1 and iout leaving the pin. f0 is (wr wp^2)^(1/3)/2pi from the fitted real pole wr and complex pair wp, and Q is f0 over the -3 dB bandwidth of the fitted response.

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | photodiode cathode (node n1), held at the internal vcm (1.24 V at tt, about 1.2 to 1.5 V over the corners) |
| iout | output | band-pass current into the next stage's low-impedance input, which must hold iout between 1.3 V and 2.0 V |
| iref | input | 10 uA reference current sourced into the pin |
| trim0 to trim5 | input | static trim code at 0 or vdd, trim5 is the MSB, nominal code 21 |
| track | input | static mode pin at 0 or vdd, 0 for the tails from iref, 1 for the tails from the on-chip constant-gm reference |
| pd | input | static power-down pin at 0 or vdd, 1 turns every current off |
| vdd, vss | supply | 3.0 to 3.6 V |

Both mode pins default to the specification's behaviour at 0, and every row of the specification is judged there.

| track | pd | Mode |
|---|---|---|
| 0 | 0 | iref mode: the tails follow the 10 uA into iref, and the system trims the code at its working temperature |
| 1 | 0 | track mode: the trim DAC takes its input from the constant-gm reference in bias, so one code trimmed at 27 C holds f0 from -40 to 85 C. The current sourced into iref is sunk to vss, and iref may be left unpowered. |
| 0 or 1 | 1 | power-down: every current is off and n1 is clamped to vss. The current sourced into iref is sunk to vss inside bias, so it does not flow in vdd, and the pin sits within a few mV of vss. The IP starts again through its start-ups when pd falls. |

The iout range holds at every corner and trimmed code. The trim bench repeats the trimmed response with iout held at 1.3 V and at 2.0 V, and own rows hold f0, Q and the saturation margin of the iout branch there.

## Circuit

Every OTA is one cell. The NMOS pair (52u/0.5u, gm/Id near 16 at tt) sits on a single tail device, with PMOS diode loads. Each pair drain reaches its diode load through an NMOS cascode (26u/0.5u), so the pair's gate-drain overlap no longer sees a node that follows vdd. Each output branch copies the pair's current at B = 1/2 through a PMOS copy and an NMOS mirror, each under a cascode four times the copy's width, so the OTA's gm is about 0.4 mS at the nominal tail of 120 uA. The copies run at a high overdrive, which keeps their noise low, and the wide cascodes give the headroom back. g2, g3 and g4 leave outx on vdd.

The bias generator copies the trimmed DAC current itail (a quarter of one tail) into the tail gate line vbn and into replicas that set the cascode gate lines vbnc and vbpc. vcm is the gate of a replica of one pair device, carrying itail over a triode device that holds the replica tail about 0.2 V beyond saturation, and it is filtered by an RC before it reaches the filter. The pair-cascode line vbpair is made by a second stack on itail that starts from a copy of that replica tail: a device that holds about 0.15 V beyond the pair's saturation voltage, under a replica of the pair cascode at half its width. The pair drains then sit near 0.8 V at code 21 and 1.2 V at code 63. vbpair has a 2.4 pF capacitor to vss. Each diode of the tail chain sits at its copies' drain voltage: the itail diode MI under a cascode on vbpc like its copies, the tail diode MNB under half a pair device (26u/0.5u) on vraw at the pair's current density, so that MNB's drain sits at the tails' drains, and the DAC's cascode gate line vrnc across a replica of the DAC's base cell, its cascode over 21 reference units (the base's quarter unit, left out, moves the tails by under 0.01%), so that the DAC's units sit at the reference diode's voltage. Every tail then carries 4 times itail. The DAC's base is 21 units of 1u/4u and a quarter unit (1u/16u) against the 14 units of the reference diode, so with exactly 10 uA into iref it gives a quarter of about 60.6 uA at code 0, 1% over the specification's floor, and each code step adds one unit, about 2.86 uA of tail. A start-up acts only while iref flows and the vbn-vbpc loop is off. With iref arriving after the supply ramp the bias also comes up without it, since the ramp leaves vrnc high enough to turn the DAC's cascodes on.

In track mode the DAC's input comes from a beta multiplier in bias instead of the iref pin. Its gm device MG1 is a quarter of one pair device (13u/0.5u) at the pair's current density at code 21, and MG2 is eight times wider at half the current, over 14.1 kOhm of rppd in series with 0.19 kOhm of rhigh. gm then follows the resistor instead of the mobility, and the rhigh section sets the resistor's temperature coefficient (about +130 ppm/K) so that f0 stays within about 1.6% of its 27 C value from -40 to 85 C. NMOS cascodes hold MG1 and MG2 at one drain voltage, and a 0.6 pF capacitor on the PMOS mirror's gate line keeps the loop gain under -8 dB. The reference has its own start-up and feeds the node ir that the bias start-up watches, with the iref pin detached from it.

In power-down the tail line vbn, the NMOS cascode lines vbnc and vbpair and vcm are pulled to vss, vbpc and itail to vdd, and ir to vss, which turns the DAC and the reference off. Both start-ups are held, and an NMOS switch holds n1 at vss so that the ambient current cannot pull it below ground. The mode logic and the n1 switch sit in bias, and the IP then draws leakage only.

The array holds 36, 12 and 4 MIM units of 17.6 um for C1, C2 and C3, and C3 reaches n3 through a 2u/6u rppd resistor whose phase lead centres Q. The pair cascodes add a pole near 1 GHz to every OTA, which raised Q by about 4.5%, and the resistor was lengthened from 4.5 um to give that back.

### Internal bias lines

| Net | From | To | Purpose | In power-down |
|---|---|---|---|---|
| itail | trimdac | bias | trimmed tail reference, a quarter of one tail | vdd |
| vrn, vrnc | bias | trimdac | gate and cascode gate of the DAC's unit legs | vrn at vss, vrnc left at 0.45 to 0.61 V, their currents off |
| vbn | bias | ota | tail gate | vss |
| vbpair | bias | ota | gate of the pair cascodes | vss |
| vbnc | bias | ota | gate of the NMOS output cascodes | vss |
| vbpc | bias | ota | gate of the PMOS output cascodes | vdd |
| vcm | bias | ota, iin | inputs' common mode and the photodiode's bias | vss |

Every line that reaches the four OTAs carries a 50 fF wire load at the top level (`spice/mintrio.spice`) until bias is drawn. In power-down vrnc holds 0.45 to 0.61 V over the four corners across the replica's two diodes, with no current in them (the pd bench, `signoff sim signoff/mintrio.toml pd` at each corner on the design of commit 958d74e).

## Layout

ota, caparray and filter are drawn by the KLayout scripts in `layout/` with the kit's PCells and fixed paths. `signoff run signoff/core.toml` checks DRC and LVS of each and judges the filter's wiring on its extraction with resistance (below), and every bench of `signoff/mintrio.toml` simulates the filter extracted with capacitance only, with bias and trimdac as schematic. The pair cascodes made the OTA 9.7 um taller (1578 um2 before) and the filter 20.7 um taller (about 77500 um2 before). Sizes and areas are the bounding boxes from `signoff run signoff/core.toml` at commit 7bf8907 (SIGNOFF PASS).

| Cell | Size | Area | Contents |
|---|---|---|---|
| ota | 28.3 x 65.4 um | 1853 um2 | pair in common centroid (ABBA BAAB) with end dummies, its cascodes in the same order in the row below with each unit under its own pair unit, loads and copies from equal fingers with dummies, tap rows |
| caparray | 298.8 x 146.1 um | 43702 um2 | 13 x 4 block of active units in a 9:3:1 common centroid with C3 in the middle column, a ring of 38 dummies, the rppd under C3 |
| filter | 299.1 x 211.8 um | 63324 um2 | the array, the four OTAs in one row under it with g3 and g4 beside the C3 resistor, n1, n2 and n3 as stars at their capacitors' buses, vdd and vss as TopMetal2 straps over the OTAs' rails, bias lines along the bottom edge |

The filter's size is that of the redrawn wiring, from `signoff run signoff/core.toml` at commit 4b99319; its other figures in the table above come from the run at commit 7bf8907.

![filter layout](doc/filter_layout.png)

### Wiring budgets

A capacitance-only extraction shorts every net, so a thin wire that carries signal or supply current looks perfect there. `signoff/core.toml` extracts the filter with its wiring's resistance (`parasitics = "rc"`), and its rows judge every wire of the filter that carries signal or supply current against a budget. Each budget and its reason:

| Budget | Limit | Reason | Row of `signoff/core.toml` |
|---|---|---|---|
| n1, n2 and n3: the voltage on each sense gate of the net (an OTA input) for a unit current from each force terminal of the net (an OTA output) into its capacitor | 3 Ohm | on n1 that resistance is in series with the simulated inductor (wL about 830 Ohm at 10 MHz), and each Ohm costs about 0.36% of Q | `n1_sense`, `n2_sense`, `n3_sense` (bench `wiring`) |
| vdd and vss: the drop from the pin to each OTA's supply terminals (the sources of its devices on that rail, cascodes aside) with all four OTAs drawing their current at code 63 | 1 mV | the tails copy vbn, which bias makes against its own ground, so every mV on an OTA's vss moves its tail by about 1% | `vdd_drop`, `vss_drop` (bench `filter_rc`, tt) |
| the array's bottom plates to the vss pin | 1 Ohm | it is in series with each capacitor: against C1's 940 Ohm at 10 MHz, 1 Ohm is a loss of 0.1% | `bottom_plates` (bench `wiring`) |
| current density on every supply path at code 63 and 85 C | the kit's | SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C) | the written budget below |

The wiring bench reads the extracted resistors of each net, injects a unit current at the net's OTA outputs (half on the PMOS side, half on the NMOS side) and draws it out evenly at the capacitor's terminals (the MIM top plates, or the C3 resistor's end), and prints the worst of the mean voltage on an input's gates against the capacitor's, with the OTAs at both ends numbered. For the bottom plates the unit current leaves evenly through each capacitor's bottom plates into the vss pin. The filter_rc bench runs the whole IP at tt with the filter extracted with resistance, and bias and the trim DAC from their schematics: an operating point at code 63 gives the drops, and an AC run at code 21 with the benches' photodiode and load gives f0 and Q (own row `filter_rc_q`, 2.55 to 3.45).

Figures from `signoff run signoff/core.toml` in the clean-clone CI run of commit ba63695 on 2026-12-26 (SIGNOFF PASS), on the filter extracted with resistance:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| n1_sense | at most 3 Ohm | 0.11 Ohm | g2's output to g2's input |
| n2_sense | at most 3 Ohm | 0.09 Ohm | g1's output to g1's input |
| n3_sense | at most 3 Ohm | 2.53 Ohm | g3's output to g4's input |
| bottom_plates | at most 1 Ohm | 0.18 Ohm | C3 |
| vdd_drop (tt, code 63) | at most 1 mV | 0.49 mV | g2 |
| vss_drop (tt, code 63) | at most 1 mV | 0.74 mV | g2 |
| filter_rc_q (tt, code 21) | 2.55 to 3.45 | 2.952 | |
| filter_rc_f0 (tt, code 21) | stretch | 10.661 MHz | |
| n3_wiring | at most 50 fF | 27.3 fF | |

In the same CI run the model bench's AC run of the whole IP at tt and code 21, with the capacitance-only extraction, gave f0 10.696 MHz and Q 2.954, so the wiring's resistance moves them by -0.3% and -0.1%. Nearly all of n3's 2.53 Ohm is the one extracted resistor between the C3 resistor's terminal and its Metal1 pad, which both of n3's wires share. Of the 0.71 mV on vss at g2 at commit 4b99319, about 0.3 mV lay inside the OTA cell, between its tail sources and its rail (the same operating point read node by node on the extraction's coordinates, outside CI).

The trim and one_code benches with both extractions are recorded at the four corners by `make rc-record` in `doc/rc_record.md` (design at commit 537c997; since then the supply landings follow the OTA's rails as drawn and hold more rows of vias, and the record was not rerun). At code 21 the wiring's resistance moves f0 by -0.28 to -0.34% and Q by -0.13 to +0.07%, and every trimmed code stays within one step. The filter as drawn before (commit 063ffff, recorded in `doc/rc_record_063ffff.md`) lost 12 to 15% of f0 and 29 to 36% of Q there (`doc/design_notes.md`, Wiring resistance of the drawn filter).

Current density: the whole IP draws 2.10 mA at code 63 and tt in filter_rc's operating point (same CI run), most of it in the four OTAs, each tail about 243 uA. Allowing for 3 mA at 85 C, the straps (22 and 29.5 um of TopMetal2, 16 mA/um) carry under 1% of their limit. Each OTA's rail lands on its strap through two stacks, each of 100 Via2, 100 Via3 and 100 Via4 (0.4 mA each), 30 TopVia1 (1.4 mA each) and 8 TopVia2 (10 mA each), so one stack's 0.4 mA at most is under 2% of any layer's limit. Inside the OTA cell, which this work leaves unchanged, each tail source strip carries at most a quarter of the tail, about 60 uA at code 63 and 27 C, on a 0.26 um Metal1 stub whose limit is 0.26 mA (1 mA/um).

## Model

`model/ota.va` describes one OTA by its gm behind two real poles, the conductance and capacitance of out and outx, and the input capacitance across and beside the inputs. At every corner the model bench takes these parameters from one extracted OTA at the trimmed code, with its own bias and trim DAC, builds the filter from four model OTAs and the extracted capacitor array, and holds its f0 within 3% of the transistors'. `doc/model_params.md` records the parameters at the four sign-off corners.

The model's output current compresses as ilim tanh(u + knee u^3), with u = gm v / ilim, so its slope at the centre stays gm. ilim and knee are fitted to a DC sweep of the same extracted OTA's differential input. The records too long for CI use this model: THD against the input amplitude (`doc/thd_amplitude.md`), the response to a 10 uA ambient step (`doc/ambient_step.md`), and f0 and Q at all 64 codes at the four corners (`doc/model_sweep.md`). Each names the transistor runs it stands on.

## Error budget

The budget bench measures, in block runs of the netlist under judgement at each mismatch sample, the own and common mismatch of the OTAs' gm (six copies of the reference mirror, bias, trim DAC and four OTAs) and the unit capacitor's mismatch from the kit's model. It combines them in a Monte Carlo with a fixed seed, through the specification's sensitivities of f0 and through sensitivities of Q computed from a nodal model of the filter with its parasitics. `doc/error_budget.md` gives the method and the figures.

## Results

Figures from `make record-signoff` (`signoff run signoff/mintrio.toml`) at commit ab8b1f5 on 2026-12-26, verdict SIGNOFF PASS, recorded in `doc/runs/signoff_mintrio.csv`. The datasheet (`doc/datasheet.md`) is generated from that record and gives every row with its limit, worst value and source; this table repeats its main rows. Every row of the specification is judged with track = 0 and pd = 0. The benches source iref through a 4u/4u PMOS mirror, which gives 10.012 to 10.027 uA with the pin at 0.82 to 0.92 V; the tail rows take exactly 10 uA from an ideal source instead. Every bench simulates the filter extracted by Magic from the drawn ota, caparray and filter cells with capacitance only (the figures with the wiring's resistance are under Wiring budgets and in `doc/rc_record.md`), with bias and trimdac as schematic with estimated wire loads on the bias lines, and the model rows compare the Verilog-A model with those transistors. signoff's table labels each figure of this kind of configuration "on the schematic"; the netlists it simulated are the extracted ones (`build/signoff/mintrio/netlists/`). Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C), with the passives at their matching corners.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| trimmed code | 4 to 59 (own) | 17 | 15 | 32 | 5 |
| f0 error before trim (code 21) | reported | 7.4% | 10.4% | 14.4% | 38.2% |
| f0 after trim | 9.7 to 10.3 MHz | 10.025 | 9.966 | 10.042 | 9.975 |
| Q | 2.55 to 3.45 | 3.00 | 2.76 | 2.78 | 3.25 |
| fit error | at most 1 dB | 0.47 | 0.44 | 0.47 | 0.49 |
| rejection at 1 MHz | at least 25 dB | 47.1 | 46.4 | 46.6 | 47.7 |
| tone gain against the fit | at most 1 dB | 0.20 | 0.18 | 0.19 | 0.21 |
| tone phase against the fit | at most 10 degrees | 2.3 | 2.1 | 2.1 | 2.6 |
| f0 shift with 10 uA DC | at most 3% | 0.85 | 0.88 | 0.40 | 1.84 |
| peak drop with 10 uA DC | at most 1 dB | 0.022 | 0.031 | 0.029 | 0.023 |
| THD, 5 uA peak at f0, no ambient current | at most 1% | 0.33 | 0.30 | 0.17 | 0.73 |
| settling after the supply ramp | at most 20 us | 13.4 | 16.9 | 14.8 | 13.2 |
| settling with iref 20 us late | at most 40 us (own) | 33.2 | 36.2 | 34.4 | 33.4 |
| phase margin, g1 and g2 loops | at least 45 degrees | 84.4 | 86.9 | 85.8 | 82.8 |
| largest gain of the bias loop | at most -6 dB (own) | -31.3 | -32.0 | -30.7 | -32.0 |
| least saturation margin in the OTAs | at least 50 mV (own) | 133 | 112 | 184 | 81 |
| least OTA tail at code 0 / 21 / 63, track = 0, exactly 10 uA into iref | at least 60 uA at code 0 (own) | 60.7 / 121.3 / 243.3 | 60.6 / 121.2 / 243.0 | 60.7 / 121.3 / 243.2 | 60.7 / 121.3 / 243.4 |
| f0 with iout at 1.3 V / 2.0 V | 9.7 to 10.3 MHz (own) | 10.024 / 10.025 | 9.965 / 9.966 | 10.040 / 10.040 | 9.975 / 9.976 |
| Q with iout at 1.3 V / 2.0 V | 2.55 to 3.45 (own) | 3.00 / 3.00 | 2.76 / 2.76 | 2.78 / 2.78 | 3.25 / 3.25 |
| iout branch margin at 1.3 V / 2.0 V | at least 50 mV (own) | 134 / 132 | 116 / 120 | 185 / 181 | 84 / 89 |
| supply ripple at f0, referred to the input | at most 2 nA/mV (own) | 1.00 | 0.95 | 0.99 | 1.03 |
| model f0 against the transistors (model) | at most 3% | 0.62 | 0.59 | 0.57 | 0.73 |
| least OTA output resistance (model) | at least 2 MOhm (own) | 12.2 | 11.6 | 10.3 | 12.3 |

The THD row is measured with no ambient current. With 10 uA of ambient current under the same 5 uA tone, the THD exceeds 1% at tt, ss_cold and ff_cold.

At tt alone, the main-function row passes the f0 tone with 0.20 dB of gain error. Power at tt is 3.48 mW at code 21 (limit 9 mW) and 6.98 mW at code 63. The input-referred noise at f0 is 14.0 pA/rtHz at 27 C and 15.3 pA/rtHz at 85 C (limit 20; the 10 pA/rtHz stretch row is missed, as the noise budget expects). Over 10 mismatch samples at tt, the trimmed f0 spans 9.97 to 10.08 MHz and Q 2.93 to 3.02. The relative sigma of f0 before trim is 0.95% and that of Q 1.12%. The drawn cells measure 1853 um2 (ota) and 43702 um2 (caparray). The error budget gives a relative sigma of 1.20% for f0 before trim and 0.85% for Q (mean of 4 samples), which is 1.26 and 0.76 times the transistor run, inside the goals' 0.5 to 2.

iout is guaranteed from 1.3 V to 2.0 V at every corner and trimmed code: f0, Q and the margin of the iout branch are held with iout at both ends. The least margin is at ff_cold, 84 mV at 1.3 V and 89 mV at 2.0 V, so at that corner the branch keeps 50 mV beyond saturation over about 1.27 V to 2.04 V. This window is an estimate that moves each end by its margin beyond 50 mV; it was not simulated beyond the two held ends.

The trim bench prints two more margins of the OTA devices beside the sat_margin row, with the pair cascodes among them. At code 63 the least margin is 190 to 253 mV over the four corners (253 mV at ss_hot). With 10 uA of ambient light at the trimmed code it is 61 mV at ff_cold and 88 to 150 mV at the other corners.

### Track mode and power-down

The same run judges the rows of the two modes, which are the project's own. The one-code rows trim at 27 C on the corner's own process, supply and passives, and then measure at the corner's temperature with that code (`one_code` bench), in iref mode and in track mode.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| code trimmed at 27 C, iref / track | reported | 17 / 17 | 23 / 29 | 23 / 29 | 11 / 8 |
| f0 at that code, iref mode | reported | 10.025 | 11.392 | 8.844 | 11.509 |
| f0 at that code, track mode | 9.7 to 10.3 MHz | 9.937 | 9.961 | 9.860 | 10.107 |
| Q at that code, track mode | 2.55 to 3.45 | 3.01 | 2.76 | 2.79 | 3.24 |
| least tail at that code, track mode | at least 60 uA | 109 | 104 | 149 | 77 |
| tails at codes 0 / 63, track mode | reported | 60 / 241 | 44 / 175 | 63 / 251 | 56 / 223 |
| f0 shift with 10 uA DC, track mode | at most 3% | 0.87 | 0.88 | 0.40 | 1.76 |
| settling after the supply ramp, track mode | at most 20 us | 10.3 | 14.8 | 12.1 | 10.0 |
| largest gain of the reference loop | at most -6 dB | -8.3 | -8.2 | -8.3 | -8.1 |
| supply current in power-down | at most 1 uA | 0.0004 | 0.0002 | 0.0007 | 0.0005 |
| settling after pd falls, later of both modes | at most 20 us | 7.7 | 11.6 | 8.8 | 8.3 |
| n1 in power-down with 10 uA ambient | at least -100 mV | -3.5 | -3.1 | -4.8 | -2.5 |

In iref mode a code trimmed at 27 C moves f0 by +15.5% at ff_cold, +14.4% at ss_cold and -11.2% at ss_hot, so that mode needs the system to trim at its working temperature. In track mode the same code keeps f0 within 1.4% of 10 MHz at every corner, which is the trim quantisation at 27 C and the drift together: at ss_hot the code trimmed at 27 C gives 9.986 MHz and the drift from it is -1.26%, which together (-1.40%) stay inside the 2% budgeted for both by 0.60%. The drift from the 27 C value is -0.25% at ss_cold, -1.26% at ss_hot and +0.39% at ff_cold. The input-referred noise in track mode at tt is 13.9 pA/rtHz at 27 C and 15.2 pA/rtHz at 85 C (limit 20). The tails at codes 0 and 63 follow the reference, and at code 0 they fall below 60 uA at ss_cold and ff_cold, so only the trimmed code is held to the specification's floor in track mode. The trimmed codes and the tails at the end codes are printed by the one_code bench in the same run (`build/signoff/mintrio/spec/one_code/`).

`make track-sweep` records one extracted OTA on its own bias in both modes from -40 to 85 C (`doc/track_sweep.md`, at commit a8e92dd, on the OTA before its pair cascodes and the reference before its rhigh section was re-tuned, and not rerun). At code 21 its gm moves by +14.3% and -11.0% from 27 C in iref mode at tt, and by -1.0% and -0.6% in track mode. The drift that is left in track mode is bowed, with both ends below 27 C.

![f0 change at one code against temperature](doc/track_sweep.png)

### Supply rejection

The psrr bench puts 1 V of ripple at f0 on the IP's vdd pin alone, at the trimmed code, and refers iout's ripple to the input through |H(f0)|. It also splits the ripple by where it enters. Before the pair cascodes (commit aa80b95 with the bench added, runs named in `doc/design_notes.md`) the same bench gave the first row below. The second row comes from the sign-off run recorded at commit 8618b90, before the wiring redraw, the third from the one recorded at commit 4b99319, and the fourth from the one recorded at commit 958d74e.

| Design | Limit | tt | ss_cold | ss_hot | ff_cold | tt, track mode |
|---|---|---|---|---|---|---|
| pair drains on the diode loads, one-section vcm filter | at most 2 nA/mV (own) | 5.55 | 5.25 | 5.65 | 5.52 | 5.18 |
| pair cascodes on vbpair, two-section vcm filter (commit 8618b90) | at most 2 nA/mV (own) | 0.81 | 0.64 | 0.85 | 0.82 | 0.54 |
| the same, with the filter's wiring redrawn to its budgets | at most 2 nA/mV (own) | 0.99 | 0.94 | 0.97 | 1.02 | 0.85 |
| the same, with the tail chain's diodes at their copies' drain voltages | at most 2 nA/mV (own) | 1.00 | 0.94 | 0.98 | 1.03 | 0.87 |

The pair cascodes took the overlap of the pair gates off the nodes that follow vdd. The second filter section keeps the ripple that the PMOS copies of itail put on vraw away from vcm, which otherwise left 1.6 nA/mV.

The drawn filter's n3 carries 27.3 fF of extracted wiring, against its 50 fF budget (own row n3_wiring of `signoff/core.toml`, `signoff run signoff/core.toml` at commit 4b99319, SIGNOFF PASS). That run's rows on the filter extracted with resistance are in the layout section (Wiring budgets).

Every row and goal of `signoff/mintrio.toml` in the recorded run is met, and its five planted faults are caught. `signoff/pending` holds the own rule decks' row, which runs through `make rules` because signoff does not take `[decks] own` in a configuration of kind analog, and the specification's later work that is not built yet: the programmable Q and the two-output BP3* variant.

## Building and sign-off

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (ngspice 45 with its OSDI models, xschem, KLayout with its Python module) and `signoff`, the sign-off command that judges the design against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up. The first runs the sign-off and the second passes the tests:

```
make setup signoff
make setup test
```

| Target | Does |
|---|---|
| `make netlist` | netlists the xschem cells into `build/netlist/` |
| `make layout` | draws ota, caparray and filter into `build/layout/` with their KLayout scripts |
| `make rules` | runs the own decks (`rules/`) for LU.b, the wide-line spacing and vias wholly inside their metals on every drawn cell |
| `make doc/ota_layout.png` | a picture of the drawn ota cell (likewise `doc/filter_layout.png`, `doc/caparray_layout.png`) |
| `make test` | unit tests of the fit, the measures, the trim search, the rule decks and the bench scripts |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make record-signoff` | `signoff run signoff/mintrio.toml` on a committed tree, copied with its commit, date and verdict into `doc/runs/signoff_mintrio.csv` |
| `make datasheet` | `doc/datasheet.md` from the records in `doc/runs/` and the recorded curves |
| `make curves` | AC response at the four corners and noise spectrum at tt, 27 C and 85 C, at the trimmed code, written to `doc/curves.md`, `doc/runs/curves.csv` and two PNGs |
| `make startup-cases` | start-up with iref late and iref absent, written to `doc/startup_cases.md` |
| `make crossings` | trim, startup and power at the crossings of the ranges, written to `doc/crossings.md` |
| `make trim-sweep` | f0 and Q at all 64 codes at tt, ss_hot and ff_cold, written to `doc/trim_sweep.md` and `.png` |
| `make ota-hd3` | HD3 of one OTA at 41 mV peak at ff_cold, written to `doc/ota_hd3.md` |
| `make rc-record` | trim and one_code at the four corners on the filter extracted with capacitance only and with the wiring's resistance, written to `doc/rc_record.md` and `doc/runs/rc_record.csv` |
| `make track-sweep` | gm and tail current of one OTA on its own bias in iref and track mode from -40 to 85 C at codes 9, 21 and 33 at tt, ss and ff, written to `doc/track_sweep.md` and `.png` |
| `make model` | compiles the OTA's Verilog-A model `model/ota.va` with OpenVAF into `build/model/` |
| `make model-params` | the model bench at the four sign-off corners, written to `doc/model_params.md` |
| `make thd-amplitude` | THD from 1 to 20 uA peak at f0 at the four corners from the OTA model, written to `doc/thd_amplitude.md` and `.png` |
| `make ambient-step` | a 10 uA ambient step under the 5 uA tone at the four corners from the OTA model, written to `doc/ambient_step.md` and `.png` |
| `make model-sweep` | f0 and Q at all 64 codes at the four corners from the OTA model, written to `doc/model_sweep.md` and `.png` |
| `make model-records` | the three records above, each written even when a corner fails |

`cells/caparray.sch` and its symbol are typed out by `scripts/draw_caparray.py`. The other schematics are edited in xschem.

`.ci/run` installs what it uses, runs `make setup test`, builds the netlists and the layouts, runs the own rule decks, runs `signoff run` on each configuration, and prints `signoff/pending`. On a clean clone of commit ba63695 with `../shared` beside it and an empty HOME (`CI=true`) it took 1519 s on 8 cores (2026-12-26): 704 tests passed, and core and mintrio both ended SIGNOFF PASS (mintrio's spec stage 960 s, planted faults 375 s, 5 of 5 caught). The command benches and the start-up and power-down decks solve with KLU, except the noise decks, which need the default solver, the AC deck of the stability bench, whose nodesets KLU cannot place, and filter_rc, whose operating point on the netlist extracted with resistance can stall in KLU's transient start.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: ota, caparray, bias, trimdac |
| `spice/` | the levels above, hand-written: filter and the top level mintrio |
| `layout/` | KLayout scripts of the drawn cells: ota, caparray, filter |
| `model/` | Verilog-A model of one OTA |
| `rules/` | own KLayout decks for LU.b, the wide-line spacing and vias wholly inside their metals (V1.c to TV2.d, where the kit's deck gives no marker for a via that reaches past its metal) |
| `benches/` | ngspice decks (power, startup, pd, ota_gm, caparray_ratio) and the command benches (trim, tone, dc, thd, noise, model, budget, one_code, track_noise, psrr, psrr_track, stability, wiring, filter_rc) |
| `mintrio/` | Python package: ngspice runner, third-order fit, trim search, measures, testbench |
| `signoff/` | sign-off configurations (`mintrio.toml` for the IP, `core.toml` for the drawn cells), the locked limits and the pending list |
| `doc/` | design review table, design notes, recorded runs, layout pictures |
