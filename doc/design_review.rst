Design review
=============

This table keeps the faults that the review found in the Mintrio plan before design work, followed by cases found after the plan was fixed (rows 9 and 10), the findings of the review of the revised OTA (rows 11 to 13) one case found while building the OTA model (row 14), the findings of the review of the modes beyond the specification (rows 15 to 18), the findings on supply rejection of the review of the OTA's second revision (rows 19 to 21), and the findings on wiring resistance of the review of the plan for drawing the whole macro (rows 22 and 23). That review's findings on the programmable Q are not built yet. Each row gives the failing case, its severity, the fix or the reason there is none yet, and the test or run that covers it. Rows of ``signoff run signoff/mintrio.toml`` are judged at tt, ss_cold, ss_hot and ff_cold, and "each corner" below means those four. The rows, goals and planted faults named below were last judged in the sign-off run recorded in ``doc/runs/signoff_mintrio.csv`` (``make record-signoff`` at commit 958d74e on 2026-12-26, SIGNOFF PASS), and the records named below give their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - \#
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The headroom check had used ss_cold (code near 15), but at ss_hot the trim lands at code 53 to 63. There the mirrors carry up to twice their current at 0.72 of the typical beta, and with 2Id/gm = 0.8 V the output stack needs 3.0 to 3.5 V from a 3.0 V supply. No vcm can then bias the pair over a cascoded tail (1.85 V or more) and also lie inside the output window.
     - serious
     - g is lowered to 0.4 mS with the capacitors scaled to match, which lets the mirrors run near half the gm of the pair. ss_hot at its trimmed code is the headroom case. The tail is one device unless the window leaves room for a cascode, and the tail and output cascodes have separate gate lines carrying replicas of the trimmed current.
     - The trim bench reports the least saturation margin of the OTA devices at the trimmed code (``trim.sat_margin_mv``) at each corner. The own row ``sat_margin`` requires at least 50 mV.
   * - 2
     - Noise at 85 C exceeds 20 pA/rtHz once vcm and the load are counted. At g = 0.5 mS and NEF 3 the OTAs alone give 19.6 pA/rtHz. A 2 nV/rtHz vcm, weighted by 3.6 g at n1, and the 20 uA sink of the load bring the total to 20.0 to 21.1 pA/rtHz.
     - serious
     - With g at 0.4 mS (row 1) the limit is shared as 18.4 pA/rtHz for the OTAs (NEF up to 3.3), 1.0 pA/rtHz for vcm (0.7 nV/rtHz or less at 10 MHz) and 1.5 pA/rtHz for the load.
     - The ``noise`` row at tt, 27 C and 85 C. The noise bench also reports the shares of vcm and of the load (``vcm_share_pct``, ``load_share_pct``).
   * - 3
     - The f0 row measured the complex pair instead of f0 as the specification defines it. The 2 pF photodiode on n1 puts the pair 4 to 5% below the real pole, so a pair trimmed to 10 MHz leaves the geometric mean of the three poles 1.4 to 1.7% high. At ff_cold, with 3% per code, f0 reaches 10.32 MHz and the row still passes.
     - serious
     - f0 is computed as ``(wr wp^2)^(1/3)/2pi`` from the fitted poles, and Q as this f0 over the -3 dB bandwidth of the fit. The trim search aims at this f0.
     - ``tests/test_fit.py`` fits a split-pole response with the real pole at 0.6 of the pair, which fails if f0 comes from the pair alone, and a fitted right-half-plane pole must fail. The ``f0`` and ``q`` rows at each corner.
   * - 4
     - At ss_hot the trim range may run out before 10 MHz. Capacitors at +10%, gm at -25% and 4% lost to the photodiode and wiring leave the untrimmed f0 at 0.65 of 10 MHz, which needs 1.47 times the gm. In strong inversion gm follows the square root of the tail current, so code 63 gives only 1.41 and f0 stops at 9.2 to 9.6 MHz.
     - serious
     - The spread is taken as -32% to +39%. The pair runs in moderate inversion (gm near the 0.6 power of the tail current), and tt at code 21 is centred on 10 MHz with the wiring estimate included. An end code is flagged by the search rather than taken as a match.
     - The trim bench reports ``code``, ``at_end``, ``rising`` (0 when f0 falls with the code) and ``f0_error_untrimmed_pct`` at each corner, and ``tests/test_trim.py`` checks the nearest code with both neighbours evaluated and end codes flagged as ``at_end``. The own row ``trim_code`` holds the trimmed code 4 codes or more from either end at each corner, and ``make trim-sweep`` records f0 and Q at all 64 codes at tt, ss_hot and ff_cold in ``doc/trim_sweep.md``.
   * - 5
     - The Q budget was too small and relied on a phase lag that cannot be designed below 0.5 degrees. The photodiode raises f0/BW by 6.9% (not 4%), n1 is loaded by both g2 and g4, and an hv mirror lags about 1.3 degrees at 10 MHz with 1 um length and 0.54 degrees at the 0.45 um minimum, where matching is poorer. The worst case, at ff_cold, used 13.4% of the 15% window.
     - serious
     - The Q budget is corrected. A series rppd resistor with C3 adds phase lead (about 65 Ohm for each 0.5 degree) and is the means of centring Q. Lowering g2 by 3% is dropped because the four OTAs are one cell on one bias line.
     - The ``q`` row at each corner and the ``q_mismatch`` row over 10 mismatch samples. The own row ``model_rout`` holds each OTA output to 2 MOhm, and the planted fault ``tests/faults/ota_cascode_gate_on_out.patch`` (an output cascode's gate on its drain) must fail both ``q`` and ``model_rout``. ``doc/error_budget.md`` gives the sensitivity of Q to each gm and capacitor.
   * - 6
     - The phase of the tone had no sign convention. With iin leaving n1 and iout leaving the pin, the response at f0 sits at -135 degrees, while a magnitude fit with a positive gain gives +45 degrees, so ``tone_phase`` would read 180 degrees at each corner.
     - minor
     - Current directions for iin and iout are fixed, and the fit uses the complex response with a signed gain. The trim bench reports the phase residual of the fit at f0 (``phase_residual_deg``).
     - ``tests/test_fit.py`` fits a negative gain, which must come back negative. The ``tone_phase`` row (``tone.phase_error_deg``) at each corner.
   * - 7
     - Neither iref case of the start-up could be met, and neither was simulated. A start-up that senses only the loop stays on with iref at zero, so the IP draws more than leakage, and the start-up bench ramped vdd with iref already flowing.
     - minor
     - The start-up is enabled only while iref is present and the bias loop has not started.
     - ``make startup-cases`` runs iref arriving 20 us after vdd and iref held at zero at ff_cold and ss_hot, and records the supply and start-up currents after settling in ``doc/startup_cases.md``. The ``startup`` row (``startup.settle_us``) at each corner. The self-biased vbn-vbpc loop in bias is broken at its probe by the stability bench, and the own row ``bias_loop_gain`` holds its loop gain below -6 dB at every frequency. The own row ``startup_iref_late`` holds the settling with iref 20 us late, and the planted fault ``tests/faults/startup_gate_on_vss.patch`` (the start-up gate on vss) must fail the ``startup`` row.
   * - 8
     - A 2Id/gm floor of 0.2 V cannot hold at ff_cold, where the trim sets the tails near 65 uA and 2Id/gm falls to 0.13 to 0.15 V whatever the sizing. The THD there is still estimated at 0.2%.
     - minor
     - The floor is dropped, and the THD row at ff_cold at the trimmed code takes its place.
     - The ``thd`` row at each corner.
   * - 9
     - No voltage was guaranteed on iout, and vcm is not a pin. The headroom budget took every output to sit near vcm, so a bench load biased by hand could pass every row at an iout voltage that no user had been given.
     - serious
     - The port table of the README gives iout a range of 1.3 V to 2.0 V, to hold at each corner and trimmed code. The bench load is a common-gate stage whose gate comes from a replica diode holding iout at a chosen voltage (1.65 V nominal). The trim bench repeats the response with iout held at 1.3 V and at 2.0 V.
     - At each corner the own rows ``f0_iout_low``, ``f0_iout_high``, ``q_iout_low`` and ``q_iout_high`` hold f0 and Q to their limits with iout at either end of the range. ``sat_margin_iout_low`` and ``sat_margin_iout_high`` hold the iout branch to the same margin as ``sat_margin``.
   * - 10
     - The four OTAs and the capacitor array are never laid out together, so an extracted f0 and Q would leave out the wiring of n1, n2 and n3. Each 100 fF on n3 lowers Q by about 1.9%.
     - serious
     - The filter cell (``layout/filter.py``) places the four ota cells and the array with fixed paths, g3 and g4 beside the C3 resistor so that n3 carries about 25 fF. Every bench of ``signoff/mintrio.toml`` simulates the extracted filter, with bias and trimdac as schematic.
     - DRC and LVS of ota, caparray and filter in ``signoff run signoff/core.toml``, where the planted fault ``tests/faults/c3_unit_on_c2.patch`` must fail LVS. The ``f0`` and ``q`` rows at each corner on the extracted filter.
   * - 11
     - The noise estimate and the output window assumed different mirror sizes. A diode and its copies share one Vsg, so halving the current at the same width cuts the copies' noise power only to 0.71, and with copies sized for noise the PMOS side needs 0.93 V at the trimmed ss_hot code and 1.19 V at code 63, beyond the 1.0 V left by iout at 2.0 V.
     - serious
     - The copies are half the width of the loads (B = 1/2 from equal fingers) and keep a high overdrive for noise. The cascodes are four times the width of their copies, and the cascode gate lines come from replicas of the copy and cascode at the trimmed current. The window is judged at the trimmed code of each corner.
     - The own rows ``sat_margin``, ``sat_margin_iout_low`` and ``sat_margin_iout_high`` at each corner, and the ``noise`` row at tt, 27 C and 85 C.
   * - 12
     - The linearity budget left out the current gain of the resonator. At f0 g4 carries three times the input current and its HD3 reaches iout through abs(H(3 f0))/abs(H(f0)) = 0.16, so the output THD is about half of g4's HD3. At ff_cold (about 41 mV on n3) a pair at gm/Id 21.5 gives an output THD of 0.7 to 0.8%, and g4's compression moves the tone's phase by several degrees.
     - serious
     - The pair's gm/Id is aimed at 16 at tt and 22 at ff_cold. The 52u/0.5u pair sits at 16.3 at tt (code 21) and 22.2 at ff_cold (code 7), from the operating point of the schematic, slightly beyond both aims. The THD row, not the aim, is what binds.
     - The ``thd`` and ``tone_phase`` rows at each corner. ``make ota-hd3`` records g4's HD3 at 41 mV peak at ff_cold at its trimmed code in ``doc/ota_hd3.md``.
   * - 13
     - With B = 1/2 the 10 uA ambient current is a third of g4's full output at the lowest tail, so at code 0 g4 loses about 9% of its gm and f0 moves by about 3%, at the limit.
     - minor
     - The trimmed code must lie at least 4 codes from either end, so that no corner trims to the bottom of the range.
     - The own row ``trim_code`` (4 to 59) and the ``dc_f0_shift`` and ``dc_peak_drop`` rows at each corner, all at the trimmed code.
   * - 14
     - The Q budget had no line for the vcm line. At 10 MHz vcm is held only by the RC filter in bias (about 9.6 pF), and the pair's gate capacitance of g4, whose inn sits on n3, reaches vcm through the tail. vcm then moves with the resonance and feeds g2, g3 and g4, which lowers f0 by about 1.5% and Q by about 5% at tt. A model with all of the input capacitance to ground put f0 1.7% and Q 5% high.
     - minor
     - No circuit change, since Q holds at every corner with the vcm line as drawn. The model splits the OTA's input capacitance into a part across the inputs (cid) and a part to ground (cic), both measured at each corner.
     - The ``q`` row at each corner on the extracted filter, and ``model_f0`` (within 0.17% of the transistors at every corner, ``doc/model_params.md``).
   * - 15
     - Track mode spent its one-code budget before the fit. The plan counted only the coefficient of rppd (+1.1% of R at 85 C, -1.0% at -40 C). Trim quantisation at 27 C adds 1.2% at the ff code (near 9, one step 2.4%), a beta multiplier at the pair's density leaves gm +1.8% at -40 C and -1.65% at 85 C (+3.4% and -2.7% in weak inversion), and at ff_cold the total reached 3.0 to 4.6%.
     - serious
     - The gm device MG1 of the constant-gm reference is a quarter of one pair device (NMOS, 0.5 um long) at the pair's density at code 21. NMOS cascodes hold MG1 and MG2 at equal drain voltage, and the series rhigh section RG2 sets the resistor's coefficient from the measured drift of f0, not from the resistors alone (``doc/design_notes.md``, Constant-gm reference for track mode). Quantisation and drift together are budgeted at 2%.
     - The own rows ``track_f0`` and ``track_q`` at each corner, with the code trimmed at 27 C on the corner's process, supply and passives (``one_code`` bench). The one-OTA sweep of both modes at codes 9, 21 and 33 (``make track-sweep``, ``doc/track_sweep.md``).
   * - 16
     - In power-down the 10 uA ambient current pulls n1 about half a volt below vss, where the drains on n1 forward-bias into the substrate, and the current sourced into iref keeps flowing.
     - minor
     - MN1 holds n1 at vss while pd is high. The iref pin's current is sunk to vss through MIP and MIH, so it does not flow in the IP's supply, and the README states where it goes.
     - The own rows ``pd_n1`` (n1 at least -100 mV with 10 uA ambient) and ``pd_idd`` (at most 1 uA) at each corner.
   * - 17
     - In track mode the ends of the code range follow the reference, about 50 uA of tail at code 0 at ff_cold and 270 uA at code 63 at ss_hot, so the 60 uA floor of the specification no longer holds at code 0.
     - minor
     - The least tail is judged at the trimmed code, where it stays above 60 uA, and the tails at codes 0 and 63 are printed beside it.
     - The own row ``track_tail`` at each corner, with ``one_code.track_tail_code0_ua`` and ``one_code.track_tail_code63_ua`` printed.
   * - 18
     - The bias start-up is gated by the reference node. If the reference's current entered elsewhere, the vbn-vbpc loop would never start without iref in track mode, or the tails would double with both currents present.
     - minor
     - The reference's output copy MP3 drives the node ir that the start-up watches (the gate of MS1), and MIP detaches the iref pin from it in track mode while MIT sinks the pin's current to vss.
     - The own rows ``track_startup`` (supply ramp with iref applied) and ``pd_wake`` in both modes at each corner, and ``track_tail`` at each corner.
   * - 19
     - The supply-rejection row could not pass with the OTA as first built. Every pair drain sat on a diode-load node that follows vdd, and each 52 um pair device carries 10 to 15 fF of gate-drain overlap. Three pair gates sit on n1 (M1 of g1, M2 of g2, M1 of g3) and one on n3 (M2 of g4, which reaches n1 with a gain of about 3.3), and three more on vcm, whose RC filter leaves about 1.7 kOhm at f0. The psrr bench gave 5.25 to 5.65 nA/mV against 2 at the four corners.
     - serious
     - Each pair drain has an NMOS cascode (XMC1, XMC2) on a new gate line vbpair, so the pair drains no longer follow vdd. The line has a 2.4 pF capacitor to vss, a wire load at the top level, and a pull-down in power-down.
     - The own rows ``psrr_f0`` at each corner and ``psrr_f0_track`` at tt, with the shares of n1, n2, n3 and iout printed by the ``psrr`` bench. The figures before and after are in ``doc/design_notes.md`` (Supply ripple at f0).
   * - 20
     - A pair-cascode gate at vcm plus one Vgs leaves the cascode no headroom at ss_hot. The pair drains would sit at vcm, 0.23 V under the diode node at code 37 and less at code 63, and the line itself would need about 2.4 V, which its PMOS feed cannot give from 3.0 V.
     - serious
     - vbpair is made in bias from a stack on the trimmed current: a replica of the pair cascode at half its width (MKB) over a device that holds about 0.15 V beyond the pair's saturation voltage (MKA), over a copy of the vcm replica's tail device (MKT), so that the stack starts from the pair's tail voltage rather than from vcm. The pair drains sit near 0.8 V at code 21 and 1.2 V at code 63, and the line near 1.7 V and 2.3 V.
     - The own row ``sat_margin`` at each corner covers the pair cascodes. The trim bench prints beside it the least margin at code 63 (``sat_margin_top_mv``) and with 10 uA of ambient light at the trimmed code (``sat_margin_ambient_mv``).
   * - 21
     - The fallbacks for supply rejection could make it worse. A filtered n-well under the output cascodes alone would stop the cancellation between M5c, whose well and overlap current enters out, and M9c, whose current enters nd and is copied into out by the NMOS mirror. The copies' output conductance would then inject 0.75 to 1.2 uA per volt into each output, and the new gate line without a capacitor would carry about 45 mV per volt of ripple.
     - serious
     - No well is filtered, since the pair cascodes alone bring the rows inside their limit. vbpair has its 2.4 pF capacitor to vss. An off segment of a later programmable Q must keep its drains off the outputs of the cells where it is off.
     - The own rows ``psrr_f0`` and ``psrr_f0_track``, with the direct share into iout printed, which shows the balance of the out branch.
   * - 22
     - The filter's supply wiring sets the OTA tails, and no bench saw it. g1 and g3 took vdd and vss through one 0.3 um Metal3 riser fed from pins at the filter's left end, so at code 21 each OTA's vss sat 10 to 25 mV above the filter's vss pin by the review's estimate, and twice that at code 63. The tails copy vbn, which bias makes against its own ground, so g1's tail would run about 18% low and g3's 8%. The capacitance-only extraction puts the four OTA grounds on one node.
     - serious
     - vdd and vss run as TopMetal2 straps (29.5 um and 22 um wide) from the pins at the filter's left edge, where bias will join them, over each OTA's rails, with a stack of via arrays on two stretches of each rail. Budget: at most 1 mV from each pin to each OTA's supply terminals at code 63, within the kit's current densities (the README's layout section). The ground branch of bias and the trim DAC is not drawn yet, and comes with their layout.
     - The own rows ``vdd_drop`` and ``vss_drop`` of ``signoff/core.toml`` (bench ``filter_rc``, an operating point at code 63 at tt of the whole IP with the filter extracted with resistance). The trim and one_code benches at the four corners with both extractions, recorded by ``make rc-record`` in ``doc/rc_record.md``.
   * - 23
     - The drawn filter's wiring resistance broke Q, and the capacitance-only sign-off could not see it. With the filter as drawn at commit 063ffff extracted with resistance, the trim bench at tt and code 21 gave f0 8.95 MHz and Q 2.02 against 10.30 MHz and 2.98 (``doc/rc_record_063ffff.md``). n1 reached C1 from g2's and g4's outputs through about 100 Ohm of 0.3 um wire, which carries the simulated inductor's current while g2 and g3 sense n1 beyond it, a series loss in the inductor. The supplies reached the tails through 35 to 90 Ohm and the array's bottom plates through 40 Ohm.
     - serious
     - n1, n2 and n3 are stars at their capacitor's bus: each OTA output on its own force line (1 um Metal4 on n1 and n2), each group of inputs on its own wire to its own stack on the bus. The bottom-plate sheet joins the vss strap through three Metal5 strips with TopVia1 and TopVia2 arrays. ``signoff/core.toml`` extracts the filter with resistance. Budget: at most 3 Ohm shared between a sense gate and its capacitor, at most 1 Ohm from the bottom plates to the vss pin.
     - The own rows ``n1_sense``, ``n2_sense``, ``n3_sense`` and ``bottom_plates`` (bench ``wiring``) and ``filter_rc_q`` (Q within 2.55 to 3.45 at tt and code 21) of ``signoff/core.toml``, and the planted fault ``tests/faults/n1_thin_trunk.patch``, which draws n1 as one thin trunk again and fails ``n1_sense``. ``doc/rc_record.md`` and ``doc/rc_record_063ffff.md`` record the trim and one_code benches with both extractions after and before the redraw.
   * - 24
     - Code-0 tails were 54 to 56 uA, under 60 uA: diodes and copies sat at different drain voltages.
     - minor
     - MI, MNB cascoded like their copies; vrnc from a DAC base-cell replica.
     - Own row ``tail_code0``, each corner.
   * - 25
     - Code-0 tails were 59.94 to 60.01 uA, under 60 uA, with exactly 10 uA into iref; the bench mirror sourced 0.1 to 0.3% more.
     - minor
     - A quarter unit (1u/16u) in the DAC base.
     - ``tail_code0`` with exactly 10 uA into iref.
   * - 26
     - Two TopVia2 of the C3 strap reached 0.3 um past its end (TV2.d), which the kit's enclosed check does not mark.
     - minor
     - The strap ends 0.5 um past its last TopVia2.
     - Own deck ``rules/via_inside.drc`` (V1.c to TV2.d) in ``make rules``.
