# runs: recorded results

Every file here is generated; this page names the generator of each. None is
read by a bench or by sign-off: they are the records that the design notes
and the datasheet cite. Every ngspice run behind them was made in a folder from
`sim/rundir.sh` (the corner's models and the kit's own ngspice start-up
file), as `signoff` runs, except where a row says otherwise.

| file | made by | what it holds |
|---|---|---|
| `cv/reach.csv`, `cv/reach_wellvc.csv` | `make cv` (sim/cv.sh, sim/cv_reach.tcl) | per corner and flavour (and n-well), the lowest VCTRL at which a unit on a 0 V tap moves its large-signal capacitance by 10% of its range (design review R1) |
| `cv/ceff_tap0.csv`, `cv/cv_gate0.csv`, `cv/cv_unit.png` | `make cv` (sim/cv.sh, sim/cv_plot.py) | the unit's large-signal and small-signal C against VCTRL at a 0 V tap, both flavours, four corners |
| `cv/cv_array_CORNER.csv`, `cv/cv_array_check.txt` | `sim/cv.sh run cv_array CORNER` (`make blocks`) | the array's small-signal capacitance and loss per side against VCTRL, and its comparison with the sizer's cost model |
| `headroom/*.txt` | `make headroom` (sim/headroom.sp); sim/gm_osc.sp and sim/gm_push.sp of commit 8d99029 (they left the tree) | design review R2: tail V_DS and current, gm, loop gain; the gm cell with the tail oscillating on ideal capacitors |
| `size/final_tt.txt` | `make size CORNER=tt` (sizer/size.tcl; its first line is its command) | the sizer's report behind the array of this commit: best cost, taps, widths, predicted KVCO ratio per corner |
| `size/attempt3_tt.txt`, `size/wellvc*.txt` | `make size` (each file's first line is its command), before the make targets used the kit's ngspice start-up file | the earlier sizings that the design notes cite ("KVCO ratio"); not the array of this commit |
| `sizer/convergence.txt` | `tclsh sizer/compare.tcl runs/sizer/convergence.txt` | EB-PSO against the same swarm with zeta1 = zeta2 = 1 |
| `kvco/CORNER.csv` | `make kvco CORNER=...` (sim/kvco_sweep.sh; the first line names the core simulated) | frequency and KVCO, 8 codes x 13 control points |
| `kvco/settled_before.txt` | `signoff sim signoff/vco.toml kvco --corner C` (first lines) | the KVCO ratio at four corners with settled readings, on the array before attempt 4 |
| `kvco/attempt4.txt` | the same, on the array of attempt 4 | the KVCO ratio and steps at four corners behind the design notes' attempt 4 |
| `settle/load_*.sp`, `settle/tank_top.inc`, `settle/load_check.txt` | `sim/run_deck.sh CORNER runs/settle/load_{core,top}_{tt,ss}.sp DIR` | the frequency benches' DUT (buffer inputs as MIMs) against the whole VCO, same readings |
| `size/attempt4_all.txt`, `size/refresh_all.txt` | `make size CORNER=all` (first line) | the sizing of attempt 4 (the array of this commit), and a re-sizing with the refreshed tank data (not kept) |
| `size/predict_attempt4.txt` | `tclsh sizer/predict.tcl -bench runs/kvco/attempt4.txt` | the sizer's predicted ratio against the bench's at four corners |
| `size/readings.txt` | `tclsh sizer/readings.tcl -varactor all runs/size/readings.txt` | the two readings of zeta2 near gbest (finding T8) |
| `size/stair_*.txt`, `size/tuning_attempt4.txt` | `sim/run_deck.sh C sim/kvco_stair.sp DIR` (the deck of commit 8d99029; it left the tree); `signoff sim ... tuning` (first lines) | a settled control staircase at code 3; tuning on the array of attempt 4 |
| `cv/fingers.txt`, `cv/vth_geometry.txt` | `tclsh sim/cv_fingers.tcl ...`; `sim/run_deck.sh C sim/vth_geometry.sp DIR` (both now `make geometry`) | the lowest unit's step ratio against finger width; lvt threshold against length and finger width |
| `tank/CORNER.txt` | `make tank CORNER=...` as it stood at the file's making (its first line): 400 ns transients of the schematic; the target now takes settled readings on the extraction | code 3 at three controls, settled: the swing and C_fix that the sizer's cost takes |
| `stress/*.txt` | `signoff sim signoff/vco.toml stress --corner C` (first lines) | device stress before any change, with the tail fix, on the array of attempt 4, and after the enable block |
| `crossings/README.md`, `crossings/corners.toml` | `signoff sim build/cross/vco.toml BENCH --corner C` (README) | every bench but stress and current at five corners outside the locked four |
| `pex/compare.txt` | `make pexcheck` (first lines) | the core bench at tt on the project's extraction, on the same with the MIM plate overlap kept, and on Magic's own finger-by-finger extraction: frequency and CPU time (design review P3) |
| `crossings/extracted.txt` | `signoff sim build/cross/vco.toml BENCH --corner C` (first lines) | the three missed crossings again, on the extracted core |
| `drift/README.md` | `signoff sim signoff/vco.toml drift --corner C --samples 0` (the record names the commit) | lock over temperature at the five locked corners: each code's window, the sign check, CPU time, and the proof that the deck's temperature takes effect (finding D1) |
| `pnoise/CORNER.txt` | `make pnoise CORNER=...` (benches/pnoise.sh; first line, which names the commit) | the phase-noise estimate and its terms at the five locked corners, on the array of commit ba8a1d3 (findings R9, T7) |
| `model/CORNER.txt`, `model/table_CORNER.txt` | `make model CORNER=...` (model/run.sh, model/table.tcl; first line), on commit ba8a1d3 | the model's fit and check points against the transistors, its parameters, and its 8 codes x 13 controls table, at the five locked corners; the parameter files are model/params/ |
| `model/sweep_tt.txt` | `tclsh model/against_sweep.tcl runs/model/table_tt.txt runs/kvco/tt.csv`, before commit ba8a1d3 | the model of the earlier array against that array's full sweep at tt; not made again |
| `pnoise/gate_pair.sp`, `pnoise/gate_pair.txt` | the deck in a folder of benches/command_dir.sh (the deck's opening) | a gate pair's differential against its common mode, five settled readings at tt |
