# Crossings of the specification's ranges, outside CI

Each bench of `signoff/vco.toml` except `stress` and `current` (run again
after the enable change; see the end) once at each of five corners outside
the locked four, on the working tree of commit 40952a2 (the array of
attempt 4, the clock buffer, the tail fix; benches/reading.inc of that
commit), with the scratch corners of `corners.toml`:

    signoff sim build/cross/vco.toml BENCH --corner CORNER --samples 0 --out build/cross/out/BENCH_CORNER

(build/cross/vco.toml: signoff/vco.toml including build/cross/vco.limits.toml,
the locked limits plus corners.toml; neither is committed.) Four runs at a
time, one thread each. Each line: the rows the bench judges, figure and
verdict, then the run's CPU time.

- bufstart_ff_1v62_100: buffer_start 5.98 met; buffer_stability 0.855636 met; 30.45 user 0.27 sys 30.45 wall
- bufstart_ff_1v98_m20_rchigh: buffer_start 8.17 met; buffer_stability 0.1365 met; 31.18 user 0.20 sys 31.12 wall
- bufstart_ss_1v62_m20_rclow: buffer_start 12.025 met; buffer_stability 4.36786 met; 30.67 user 0.18 sys 30.47 wall
- bufstart_ss_1v98_m20: buffer_start 9.31 met; buffer_stability 2.07975 met; 29.87 user 0.21 sys 29.98 wall
- bufstart_tt_1v62_100: buffer_start 6.665 met; buffer_stability 0.971188 met; 28.85 user 0.20 sys 28.79 wall
- duty_ff_1v62_100: duty 50.5989 met; clk_overshoot 0.058704 met; clk_undershoot 0.0271758 met; 41.51 user 0.27 sys 41.54 wall
- duty_ff_1v98_m20_rchigh: duty 49.7149 met; clk_overshoot 0.072142 met; clk_undershoot 0.044279 met; 43.57 user 0.25 sys 43.64 wall
- duty_ss_1v62_m20_rclow: duty 48.2496 met; clk_overshoot 0 met; clk_undershoot 0.0393452 met; 44.36 user 0.25 sys 44.23 wall
- duty_ss_1v98_m20: duty 50.3931 met; clk_overshoot 0.073317 met; clk_undershoot 0.0428065 met; 44.31 user 0.27 sys 44.46 wall
- duty_tt_1v62_100: duty 50.8166 met; clk_overshoot 0.052928 met; clk_undershoot 0.0253452 met; 42.62 user 0.27 sys 42.87 wall
- kvco_ff_1v62_100: kvco_ratio 2.82767 missed; kvco_ratio_stretch 2.82767 missed; kvco_step_accuracy 0.00239853 met; kvco_settled 0.000220397 met; 185.53 user 1.29 sys 186.65 wall
- kvco_ff_1v98_m20_rchigh: kvco_ratio 1.61682 met; kvco_ratio_stretch 1.61682 missed; kvco_step_accuracy 0.00834235 met; kvco_settled 0.00387921 met; 207.37 user 1.42 sys 208.24 wall
- kvco_ss_1v62_m20_rclow: kvco_ratio 1.71007 met; kvco_ratio_stretch 1.71007 missed; kvco_step_accuracy 0.0494651 met; kvco_settled 0.0187337 met; 204.77 user 1.48 sys 205.97 wall
- kvco_ss_1v98_m20: kvco_ratio 1.62488 met; kvco_ratio_stretch 1.62488 missed; kvco_step_accuracy 0.0212095 met; kvco_settled 0.0141629 met; 200.04 user 1.39 sys 201.63 wall
- kvco_tt_1v62_100: kvco_ratio 1.96867 met; kvco_ratio_stretch 1.96867 missed; kvco_step_accuracy 0.0057677 met; kvco_settled 0.00239934 met; 193.15 user 1.36 sys 194.69 wall
- pushing_ff_1v62_100: pushing 38.4419 met; pushing_step_accuracy 0.00304323 met; pushing_settled 0.00163201 met; 157.05 user 0.96 sys 157.66 wall
- pushing_ff_1v98_m20_rchigh: pushing 26.6663 met; pushing_step_accuracy 0.0188066 met; pushing_settled 0.0402563 met; 170.41 user 1.16 sys 171.30 wall
- pushing_ss_1v62_m20_rclow: pushing 43.131 met; pushing_step_accuracy 0.0296512 met; pushing_settled 0.00163119 met; 175.56 user 1.27 sys 176.52 wall
- pushing_ss_1v98_m20: pushing 33.7169 met; pushing_step_accuracy 0.0163158 met; pushing_settled 0.012543 met; 163.29 user 1.16 sys 164.81 wall
- pushing_tt_1v62_100: pushing 39.7924 met; pushing_step_accuracy 0.00440121 met; pushing_settled 0.0165298 met; 159.48 user 1.15 sys 160.86 wall
- startup_ff_1v62_100: startup 11.8435 met; startup_every_corner 1 met; 20.17 user 0.18 sys 20.06 wall
- startup_ff_1v98_m20_rchigh: startup 10.9861 met; startup_every_corner 1 met; 22.46 user 0.20 sys 22.42 wall
- startup_ss_1v62_m20_rclow: startup 12.3271 met; startup_every_corner 1 met; 20.59 user 0.20 sys 20.52 wall
- startup_ss_1v98_m20: startup 12.1712 met; startup_every_corner 1 met; 20.97 user 0.20 sys 21.13 wall
- startup_tt_1v62_100: startup 13.3672 met; startup_every_corner 1 met; 19.64 user 0.20 sys 19.62 wall
- tuning_ff_1v62_100: range_low 2.02057 met; range_high 2.47772 met; band_overlap 45.763 met; band_order 1 met; tuning_settled 0.0224078 met; 134.98 user 1.05 sys 135.71 wall
- tuning_ff_1v98_m20_rchigh: range_low 1.91516 met; range_high 2.49044 met; band_overlap 38.1863 met; band_order 1 met; tuning_settled 0.0604739 met; 145.80 user 1.08 sys 146.47 wall
- tuning_ss_1v62_m20_rclow: range_low 2.06493 met; range_high 2.5993 met; band_overlap 53.304 met; band_order 1 met; tuning_settled 0.283512 missed; 149.12 user 1.15 sys 149.94 wall
- tuning_ss_1v98_m20: range_low 1.92799 met; range_high 2.51908 met; band_overlap 35.7741 met; band_order 1 met; tuning_settled 0.047277 met; 141.40 user 0.97 sys 142.79 wall
- tuning_tt_1v62_100: range_low 1.95888 met; range_high 2.45604 met; band_overlap 42.9725 met; band_order 1 met; tuning_settled 0.0425273 met; 138.08 user 1.14 sys 139.15 wall

KVCO steps at the two crossings nearest the row (MHz/V, 0.3 to 1.5 V):
- ff_1v62_100: kvco_step0=-94.2834 kvco_step1=-76.5884 kvco_step2=-63.0484 kvco_step3=-63.8542 kvco_step4=-77.5581 kvco_step5=-95.0794 kvco_step6=-107.614 kvco_step7=-109.821 kvco_step8=-97.8894 kvco_step9=-75.7204 kvco_step10=-54.6909 kvco_step11=-38.8379 code=3 
- tt_1v62_100: kvco_step0=-106.364 kvco_step1=-98.179 kvco_step2=-83.2492 kvco_step3=-71.1223 kvco_step4=-71.5801 kvco_step5=-82.9005 kvco_step6=-98.1937 kvco_step7=-109.129 kvco_step8=-110.727 kvco_step9=-99.2355 kvco_step10=-77.9049 kvco_step11=-56.2447 code=2 

Run again after the enable block (merge commit of wt-enable), the same command, for stress and current:
- stress_ff_1v62_100: device_stress 1.86207 met; junction_forward 0.0773942 met; 80.97 user 0.67 sys 81.61 wall
- stress_ff_1v98_m20_rchigh: device_stress 2.0564 met; junction_forward 0.0763984 met; 107.61 user 0.65 sys 108.07 wall
- stress_ss_1v62_m20_rclow: device_stress 1.88711 met; junction_forward 0.054946 met; 104.17 user 0.63 sys 104.65 wall
- stress_ss_1v98_m20: device_stress 2.04107 met; junction_forward 0.0610748 met; 106.92 user 0.78 sys 107.80 wall
- stress_tt_1v62_100: device_stress 1.86583 met; junction_forward 0.079898 met; 83.09 user 0.56 sys 83.39 wall
- current_ff_1v62_100: supply_current 3.07389 met; disabled_current 11.434 missed; disabled_clock_low 0.00010222 met; 19.12 user 0.31 sys 19.31 wall
- current_ff_1v98_m20_rchigh: supply_current 3.66729 met; disabled_current 4.84877 met; disabled_clock_low 3.81737e-07 met; 21.85 user 0.18 sys 21.86 wall
- current_ss_1v62_m20_rclow: supply_current 2.50759 met; disabled_current 5.13413 met; disabled_clock_low 3.25294e-09 met; 19.14 user 0.19 sys 19.04 wall
- current_ss_1v98_m20: supply_current 3.02286 met; disabled_current 4.94129 met; disabled_clock_low 6.88908e-09 met; 18.72 user 0.23 sys 18.88 wall
- current_tt_1v62_100: supply_current 2.85022 met; disabled_current 5.75103 met; disabled_clock_low 2.08105e-05 met; 19.21 user 0.13 sys 19.01 wall

Open at the crossings (not mended in this issue; each in signoff/pending and
proposed for a fifth locked corner): the KVCO ratio at ff_1v62_100 (2.83)
and tt_1v62_100 near its limit (1.97); the disabled current at ff_1v62_100
(11.43 uA, the project's 10 uA row) and, from the enable block's runs, at
ff_1v98_100 with passives low (13.86 uA). The `tuning_settled` miss at
ss_1v62_m20_rclow (0.28 MHz) was mended in benches/reading.inc and read
0.0015 MHz after it (design notes, "Settled readings"). `duty` with its 30
samples at the corner where duty is worst: see the end of this file.

`duty` with its 30 fixed-seed mismatch samples at the corner where the
nominal duty is worst (ss_1v62_m20 with passives low: 48.19%):

    signoff sim build/cross/vco.toml duty --corner ss_1v62_m20_rclow --out build/cross/duty30 -j 6

- row duty, met on the schematic: 48.1919 % (at least 45, at most 55) at ss_1v62_m20_rclow
- row duty_mismatch, missed on the schematic: 44.5341 % (at least 45, at most 55) at ss_1v62_m20_rclow sample 3; 30 values from 44.534 to 52.341, 1 outside
- row clk_overshoot, met on the schematic: 0 V (at most 0.1) at ss_1v62_m20_rclow
- row clk_undershoot, met on the schematic: 0.0393941 V (at most 0.1) at ss_1v62_m20_rclow

One sample of 30 (sample 3) reads 44.53%, under the 45% limit that the locked row holds at tt (49.01-52.64% there in the whole CI run of commit bafe7d5); open in signoff/pending (duty_mismatch_crossing), proposed for a fifth locked corner.

`kvco` again at the two crossings nearest its row, with the enable block
(commit d62697e), the same command:
- kvco_ff_1v62_100: kvco_ratio 2.83392 missed; kvco_settled 0.00045 MHz met; steps -94.8, -76.6, -62.9, -63.7, -77.2, -94.6, -107.7, -110.0, -98.0, -75.7, -54.6, -38.8 MHz/V
- kvco_tt_1v62_100: kvco_ratio 1.97276 met
