# arete-vco: review table

The project's own table of the findings of its design reviews: each finding,
the bench, test or run that covers it, and its result. "Open" names the part
that will bring it. Figures name the run that made them; a `signoff sim`
figure is one bench at one corner, a `signoff run` figure the whole
configuration (see the README for the last whole run).

## First review of the plan (findings R1-R11)

| ID | Finding | Covered by | Result |
|---|---|---|---|
| R1 | The specified pfet_01v8 varactor can't respond below VCTRL ~0.7 V: the KVCO ratio fails | `make cv` (runs/cv/reach.csv); the `kvco` bench | pfet_01v8 reaches only 0.63-0.87 V, pfet_01v8_lvt 0.40-0.63 V: the array uses pfet_01v8_lvt (design notes). lvt alone still missed 0.3 V; the two lowest units' n-well on VCTRL reaches 0.21-0.27 V (0.48 V at ss_1v62_m20). The ratio row: see `kvco` in the README's table and `signoff/pending` |
| R2 | Headroom: the tail leaves saturation at ss_1v62_m20 | `make headroom` (runs/headroom/headroom.txt); `startup` and `tuning` at the slow corners | Tail V_DS 0.25 V and 2.005 mA at ss_1v62_100, loop gain 2.75 at R_p 200 Ohm; starved at ss_1v62_m20 (0.04 V, 0.97 mA at balance) but oscillating and starting there (runs/headroom/gm_osc.txt, 10.1 ns at 6.5 pF a side). Pairs stay pfet_01v8/nfet_01v8. `startup` and `tuning` at both slow corners: see the README's table |
| R3 | Band-bank switch bias: a pull-up leaves the switch off; >1.95 V across an off switch | `tuning` (row `band_order`: eight distinct, ordered codes); `sim/cv.sh run bandbank_dc ff_1v98_m20` | Complement-code bias through a divider: on V_GS = VDD; off, worst terminal pair 1.418 V at ff_1v98_m20 with 0.3 V a side of swing; junctions reverse-biased by >= 0.92 V. `band_order` met at tt |
| R4 | Sizer cost: half differential share, per-unit Cc and swing, 2-D table, worst corner, drawable offsets, NaN | `tests/run.tcl` (NaN cost, equal-offset floor, missing bound, x^2, order, `nokit`, marked lines; a bound whose span is not finite, a bound entry not a list of three, a cost ending with break, continue or return, an error raised by the cost, each refused with the entry or the point named); `make size CORNER=all`; the sizer's predicted ratio against the `kvco` bench | The cost is the architecture's (sizer/cost.tcl); the tests pass (see the README). Prediction against the bench, settled readings, the array of attempt 4: within -9.5% to +4.5% at the four corners (runs/size/predict_attempt4.txt; design notes, "KVCO ratio, attempt 4"); `make size CORNER=all` sized that array The bad-input cases failed on the code before their fix (design notes, "The sizer") and pass after it: 22 passed, 0 failed (`make test-sizer`; the CI run in the README). |
| R5 | Start-up bench: kick decays before the tail is on; a dead tank passes | `startup` bench; the planted fault `tests/faults/inductor_one_node.patch` | The kick fires at 95% of the idle supply current; a dead tank prints the run length. Moving the fault to vco_top (P4) showed that a latched tank passed (the largest differential voltage was read as the amplitude): `amp_final_v` is now half the differential peak-to-peak, and the fault reads 100 ns (design notes, "Start-up bench: a latched tank passed"). The fault is caught by `spec:startup` in the whole CI run (README) |
| R6 | Tank budget: ~3 pF a side had no block; cap corners move frequency +-5.5% | `tuning` at every corner | Fixed MIM pair in the band bank, trimmed on the whole VCO at tt (design notes). `tuning` met at all four corners in the whole CI run of commit bafe7d5: 1.895-2.578 GHz over the corners, least overlap 38.7% (README); the pair re-centred on the array of attempt 4 (11.10 um) |
| R7 | Pushing bench stepped the supply outside 1.62-1.98 V | `pushing` bench | Steps inside the range (+0.1 V at 1.62 V, -0.1 V at 1.98 V, -+50 mV at 1.8 V); each supply value its own run (second review, case 3) |
| R8 | CI time | CI's wall and CPU time, in the README | Each frequency reading starts settled (benches/reading.inc: passes of 25 ns, a reading at 35 ns; the model's bench stops refining at 5 mV and reads at 25 ns) on the core with the buffers' input load (the buffers and flops stay in duty, current, start-up, bufstart, stress and the model's and pnoise's runs of vco_top); each deck loops in one ngspice process; duty reads from 40 ns (design notes, "Duty read from 40 ns"). The whole CI run of commit 761e161: 1388 s wall on 8 cores, 136.3 core-minutes of CPU (budget 150); the run of 73d34f8 before the duty change took 151.5. With five corners and `drift`, the whole CI run of commit b6f8a03: 5240 s wall, 422.8 core-minutes on a machine shared with another session's runs, over the budget (`signoff/pending`, ci_cpu_budget); the `kvco` walk is its one cut |
| R9 | Phase-noise estimate misses FM noise of the bias resistors | `pnoise` bench (stretch row `phase_noise`, printed as an estimate) | Leeson's tank term plus the FM terms of R_b, ladder, VREF, the tail mirror and the control source, each K_i^2 S_v,i / (2 df^2) from one set of `.noise` runs with correlations kept, K_i from settled readings (KVCO, and IREF +10% for the tail) split by the sizer's law (design notes, "Phase-noise estimate"). `l_1mhz_dbc` -104.3 / -106.2 / -118.7 / -101.8 dBc/Hz at tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20 (`make pnoise CORNER=C`, runs/pnoise/CORNER.txt; `signoff sim signoff/vco.toml pnoise --corner C --samples 0` reads the same at each): the stretch row is met at ss_1v62_m20 only. The tank term is -125.8 to -128.6; the tail mirror's reference unit dominates the FM terms (AM to FM through the swing), the R_b, ladder and control terms lie at -123 to -134. A gate pair's differential part, left out, moves f to first order (runs/pnoise/gate_pair.txt): the R_b terms may read a few dB low |
| R10 | Buffer idles mid-rail with EN low | `current` bench, rows `disabled_current` and `disabled_clock_low`; `bufstart` | With EN low: 2.3 uA from VDD and the clock pin at 7.5 uV at tt |
| R11 | Layout fault invisible to LVS | the `lvs` check of `signoff/vco_core.toml`; `tests/faults/cross_strap.patch` (build `make layout`) | The planted strap (XM1Pa's gates on its own drain) leaves DRC clean and fails lvs; caught in the whole CI run (README) |

## Second review of the plan (cases 1-4)

Cases found by reading the plan and the specification; each was checked by
the shortest simulation that shows it and kept as a row of the project's
own configuration (`signoff/vco.toml`).

| Case | What held | Covered by | Result |
|---|---|---|---|
| 1 | Start-up was tested at one unnamed code and one hot corner, while every other bench starts the tank swinging: a VCO that can't start by itself would pass | `startup` bench at code 7 (the lowest band) and VCTRL 1.5 V, the hardest start; row `startup_every_corner` (`startup.started`) at every corner, beside the locked 50 ns row at ss_1v62_100 | Met at all four corners in the whole CI run of commit bafe7d5: 90% of the final amplitude 6.48 ns after EN at tt, 8.43 at ss_1v62_100, 17.5 at ss_1v62_m20, 4.74 at ff_1v98_m20 (EN now through the kit inverter and the tail's overshoot removed, T5, T6) |
| 2 | A frequency read to 0.05% (~1.1 MHz) can't judge a 9 MHz KVCO step or a 6 MHz pushing difference | `kvco` and `pushing` print `step_err_mhz`: the step of smallest gain (the ratio's denominator) and the worst pushing code run again at half the time step and a tenth of reltol; rows `kvco_step_accuracy` and `pushing_step_accuracy` (<= 0.1 MHz) | Met at all four corners in the whole CI run of commit bafe7d5: at most 0.0076 MHz for `kvco` and 0.0069 MHz for `pushing` (ff_1v98_m20); settling is bounded apart by the `*_settled` rows (T3, P5) |
| 3 | Pushing read while the varactor gate biases still recover from a supply step | `pushing`: each supply value is its own run from its own operating point, read after 80 ns | The bench has no step in it; each reading starts settled (T3). Pushing met at all four corners, worst 42.2 MHz/V at ss_1v62_m20 (whole CI run of commit bafe7d5) |
| 4 | The duty row passes a clock that never reaches logic levels | `duty` at code 0, VCTRL 0.3 V (the highest frequency); `duty_pct` prints 0 unless every one of the 20 cycles goes below 0.1 VDD and above 0.9 VDD | Met at all four corners in the whole CI run of commit bafe7d5: duty 48.5-50.5%; the clock passes the rails by at most 0.071 V high and 0.044 V low (rows `clk_overshoot`, `clk_undershoot`, T4) |

## Review of the first landing (findings T1-T10)

| ID | Finding | Covered by | Result |
|---|---|---|---|
| T1 | Varactor gate oxide: unit 0 at 2.29 V after enable (1.97 V steady) | bench `stress` (codes 0 and 7, VCTRL 1.5 and 0.3 V, enabled through the kit inverter and held), row `device_stress` <= 2.08 V | Before any change 2.303 / 2.284 / 2.274 / 2.477 V (tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20; runs/stress/before.txt); held from the enabled operating point every corner stayed under 1.98 V: the enable step was the cause. Fixed by the enable block (`spice/vco_enable.spice`: a header on the gm pair's sources, the tank held near its running level by a pfet replica while disabled, the tail switched last; reviewed before it was built, faults E1-E7 below) and the tail fix (T5): 1.868 / 1.830 / 1.865 / 2.045 V (`signoff sim signoff/vco.toml stress --corner C --samples 0`, runs/stress/after.txt). In steady state unit 0 has 0.20-0.25 V of room under 2.08 V (`make size CORNER=all`, design notes "KVCO ratio, attempt 4"). Crossings 1.86-2.06 V (runs/crossings/). Whole CI run: see the README |
| T2 | KVCO ratio 4.61 at ss_1v62_m20; sizer predicted 2.57 | `kvco` at every corner; `tclsh sizer/predict.tcl -bench runs/kvco/attempt4.txt` (runs/size/predict_attempt4.txt) | Settled readings alone gave 2.588 there on the same array (runs/kvco/settled_before.txt). Attempt 4 (unit 0's tap on VSS, 1 um fingers for units 0-1, `make size CORNER=all` with each corner's swing and C_fix): bench 1.643 tt, 1.490 ss_1v62_100, 1.671 ss_1v62_m20, 1.770 ff_1v98_m20; predicted within -9.5 to +4.5% (design notes, "KVCO ratio, attempt 4"). Row met at four corners; the stretch 1.5 only at ss_1v62_100. Whole CI run: see the README |
| T3 | Frequency read before the varactor biases settle | rows `tuning_settled`, `kvco_settled`, `pushing_settled` <= 0.1 MHz (benches/reading.inc) | Met at four corners (`signoff sim`, design notes "Settled readings"); whole CI run: see the README |
| T4 | Clock pin rings to 2.27-2.28 V at ff_1v98_m20 | `duty` prints `clk_overshoot_v` and `clk_undershoot_v`; rows `clk_overshoot`, `clk_undershoot` <= 0.1 V | INV3/INV4 in pfet_01v8/nfet_01v8 at L 0.15 um, an 8 fF clock wire in vco_top: overshoot 0.068 / 0.022 / 0.005 / 0.071 V, undershoot 0.038 / 0.017 / 0.041 / 0.044 V (tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20, `signoff sim ... duty --samples 0`); 30 mismatch samples at ff_1v98_m20: at most 0.076 / 0.046 V |
| T5 | Tail overshoot at enable, 3.5-5.1 mA | `make headroom`; `stress` over the enable transient | Four mirror units as MOS capacitors on an inverted EN take back the output units' channel charge: peak 2.01 / 2.14 / 0.97 / 2.08 mA (was 4.38 / 3.47 / 1.01 / 5.09), within 5% 0.5-1.1 ns after EN (design notes). Start-up slows: 12.0 / 15.8 / 16.5 / 10.0 ns (`signoff sim ... startup`, with the clock branch's bench), under the 50 ns row |
| T6 | Ideal bench sources | the benches | EN from `sky130_fd_sc_hd__inv_4` with 100 ps input edges in every bench that moves or holds EN; VREF through 100 Ohm (a reference follower's output resistance); `bufstart` runs the whole VCO from the operating point with EN low (tank near VDD, the buffer's input on VSS) and times the bias from EN's edge |
| T7 | Bias noise and VREF as a second tuning port | the core's bias filtering, decided before drawing; the `pnoise` bench | Decided: no filter in the core. K_VREF up to 116 MHz/V; a pole at 100 kHz would need ~0.8 nF (ten times the core's area budget) or ~320 pF a tap, so the requirement goes to the reference: at most 6.9 nV/rtHz at 1 MHz (design notes, "T7, the taps against VREF's noise"). The `pnoise` bench counts them: at tt R_b -132.6 dBc/Hz (largest unit), ladder -134.1, the bench's 100 Ohm VREF -157.1 and a 6.9 nV/rtHz reference -142.5, the control source -124.8; all under the tail's -104.4 (R9) |
| T8 | zeta2 near gbest: Algorithm 1 against the abstract | `tclsh sizer/readings.tcl -varactor all runs/size/readings.txt` | Both readings, seeds 1-10 (varactor cost: 5 seeds), 100 iterations: Rosenbrock-10 median 9.07 (Algorithm 1) against 6.85 (abstract), ellipsoid-12 129.4 against 16.0, varactor cost 1.599 against 1.598 with 5/5 against 3/5 seeds still moving after iteration 90. Chosen: the abstract's reading (zeta2 held at its maximum), option `-zeta2near text`, the default; bad bounds and a bad option value fail with a message (tests/) |
| T9 | Wire-load estimate leaves out coupling and nets | the floorplan estimate, `tuning` at ss_1v62_100 with it; then `tuning` on the extracted core | Floorplan: 195 fF a side, range_high 2.4137 GHz at ss_1v62_100. The extraction held ~1.2 pF a side more than the schematic (finger metal of the gm pairs, varactor gate nets, switch coupling, junctions): the fixed MIM pair shrank from 11.10 to 4.50 um; the core reads 2.245 GHz at tt, `tuning` 1.929-2.435 GHz at ss_1v62_100 and 2.070-2.530 GHz at ff_1v98_m20 (design notes, "Fixed tank capacitance, on the extraction"); every corner in the whole CI run (README) |
| T10 | Style of the sources and notes | reading: every source under spice/, benches/, layout/, sim/, sizer/, tests/, model/ and the Makefile; docs/design-notes.md's order | Done: one ruled banner a file with an opening of about 15 lines at most; label comments with a reason beside each size; histories moved into the design notes, which open with the design, then the decisions, then the failures by block; documents cited by title and section. The non-comment lines of spice/ and benches/ were compared before and after (equal but for the decks changed on purpose), the GDS by a KLayout XOR (0 polygons on every layer), the extraction as a set (equal). sim/ decks with no make target left the tree (their results stay in runs/ and the design notes); `make kvco` reads through benches/reading.inc, the one frequency measure. |

## Review of the revised plan (findings P1-P5)

| ID | Finding | Covered by | Result |
|---|---|---|---|
| P1 | The enable step, not only the bottom units, breaks the oxide rule | `stress`, per-unit figures in its log | The window per unit and per switch, the enable step in it: design notes ("The enable step: window"); the enable block removes the step (T1). The `stress` log gives every unit's and switch's peak, enabled and held, and the device and time of each figure (runs/stress/after.txt) |
| P2 | `stress` at code 0 misses the band-bank switches | `stress` at codes 0 and 7; row `junction_forward` <= 0.3 V | Codes 0 and 7 at both controls in every run. The code-7 switches' nodes were clamped at -0.42 to -0.50 V at enable: 0.503 / 0.453 / 0.498 / 0.497 V forward (runs/stress/before.txt); with the enable block 0.068 / 0.078 / 0.054 / 0.065 V (runs/stress/after.txt); crossings at most 0.080 V. The code-7 switch is the least margin of `device_stress` (2.045 V at ff_1v98_m20, 2.056-2.069 V at the hot fast and cold high-supply crossings) |
| P3 | The extracted core too slow for CI | `make pexcheck` (runs/pex/compare.txt); CI's CPU time (README) | The project's extraction (layout/pex.tcl: drawn devices and nets, the schematic's fingering, Magic's capacitors less the MIM plate overlap) against Magic's own, one settled core reading at tt: see runs/pex/compare.txt and the README |
| P4 | Planted faults stop reaching the simulation once the core is drawn | `signoff run`'s faults check | The circuit fault patches vco_top (the inductor with both ends on OUTP), caught by `spec:startup`; the model-moving circuit fault patches vco_top too (band bits B0 and B2 swapped where it connects the core), caught by `spec:model_error` (err_pct 5.53% at tt through model/run.sh on a patched copy; design notes, "The real-number model"); the layout fault patches the layout script with `build = "make layout"`, caught by `lvs` (whole CI run, README) |
| P5 | A drift bound is not an error bound | `settle_err_mhz`: the deciding reading again from the same start after twice the settling time; rows `*_settled` | Met at four corners (T3) |

## Review of the enable change (faults E1-E7)

A change of architecture (a new block holding the tank's common mode with EN
low) was read before it was built by a reviewer who had no part in it, with
the specification, the plan, T1-T10, P1-P5 and the proposal, and short runs
of its own at the locked corners and at crossings of the specification's
ranges (scratch copies; not committed). Each fault and what was done:

| ID | Failing case (the reviewer's runs) | Fix | Result (run) |
|---|---|---|---|
| E1 | The header's off leakage (1200/0.15 um, 0.79-0.95 uA at ff 100 C) lifts the hold level: the tank steps 0.32-0.38 V down at enable; `stress` 2.245 V at ff_1v98_100, 0.324 V forward at ff_1v62_100 with passives high | Header 1920/0.25 um (0.5 nA off) | Hold 1.497 V against 1.539 V running at ff_1v98_100 (passives low): `stress` 2.069 / 0.089 V; ff_1v62_100 high 1.852 / 0.095 V (scratch crossing runs of the builder, runs/stress/after.txt) |
| E2 | With the hold restored, the code-7 switches read 2.096-2.100 V at ff_1v98_100 | Hold below the running level everywhere: replica current about 3x (700 um resistor); stronger ENB pull-down and END stage | Locked corners 1.868 / 1.830 / 1.865 / 2.045 V; ff_1v98_100 low 2.069 V (runs/stress/after.txt) |
| E3 | The 4/2 um END inverter let END ride above VDD: 2.081 V V_DS, 0.101 V forward at ff_1v98_m20 | END = NOR(ENB, ENBF), 2 x 32 um pfets, 8 um nfets | END's devices at most 2.028 V, 0.046 V forward at ff_1v98_m20 (`stress`) |
| E4 | The disable order could not be as stated (the header opened first: 0.062-0.183 V forward at the pair's sources) | END = NOR(ENB, ENBF), ENBF a small fast inverter on EN (tail off first); ENB's pull-up 4 um so the header opens after the tank's ring | 0.092 V forward in an EN-toggling run at ff_1v98_m20 (0.226 V with the NOR alone and a fast pull-up); a scratch deck of the builder, not committed |
| E5 | Disabled current 10.09 uA at code 0, ff_1v98_27 with passives low | The band bank's dividers at twice their resistance; `current` reads codes 0 and 3 and prints the larger | 3.86-6.43 uA at the locked corners (`signoff sim ... current`); 7.13 uA at ff_1v98_27 low, 7.12 uA at tt_1v98_100 (scratch crossing runs) |
| E6 | Found outside the change: disabled current 17.19 uA at ff_1v98_100 (passives low) before it | Traced: 13.86 uA with the change, of which the two clock buffers' lvt devices 7.43 uA, the band bank 4.04, the enable block 2.39 | Open: `signoff/pending` (disabled_current_crossing, with 11.43 uA at ff_1v62_100 from runs/crossings/); proposed as a fifth locked corner |
| E7 | The `stress` table of the proposal missed new devices | Every MOS of vco_enable in the table | Every device printed in the logs (runs/stress/after.txt) |

Also from the builder's runs: the header's impedance at twice the
oscillation frequency moved the KVCO ratio by at most +0.03 (on the array
before attempt 4: 2.650 against 2.621 at ss_1v62_m20); on the array of
attempt 4 `kvco` read 1.683 at ss_1v62_m20 with the block, against 1.671
without (`signoff sim signoff/vco.toml kvco --corner ss_1v62_m20`). Not run
by anyone: power-up with EN high during the ramp, IREF or VREF arriving
late, mismatch of the replica against the pair, the header's noise.

## Review of the release (findings D1-D5)

A reviewer who had no part in the design read the landed release. D1 is
covered; D2-D5 are open and come with the next parts of the plan (enable
before bias, D2; as the PLL sees it, D3-D5).

| ID | Finding | Covered by | Result |
|---|---|---|---|
| D1 | A fixed code can't hold lock while the die warms: windows [f(1.5 V, -20 C), f(0.3 V, 100 C)] with gaps between them | bench `drift` (each code at -20 C and 100 C at the corner's process and supply; code 3's four ends check that frequency falls as the die warms), rows `lock_overlap` >= 0 MHz (the review's `lock_gap_mhz` <= 0, as an overlap), `lock_low` <= 2.1 GHz, `lock_high` >= 2.4 GHz, `drift_settled` <= 0.1 MHz | On the release's array (commit 9814d49, runs/drift/README.md) `lock_overlap` read -11.36 / -8.62 / -8.62 / -13.08 / -8.93 MHz (tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20 / ff_1v62_100), always between codes 0 and 1. The drift splits ~60/40 between C_fix (gm pairs, bank, wiring) and the array (design notes, "Lock over temperature"); the mend is a wider range per code: `make size` with each code's range at least 2.0 band steps and no fixed MIM pair (three recorded attempts there). In the whole CI run of commit b6f8a03 (README): `lock_overlap` 19.11 / 21.68 / 21.68 / 16.97 / 23.30 MHz, `lock_low` at most 2.0535 GHz, `lock_high` at least 2.4402 GHz, `drift_settled` at most 0.038 MHz: met at five corners |
