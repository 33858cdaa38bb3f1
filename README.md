# arete-vco

arete-vco is a 2.1 to 2.4 GHz LC voltage-controlled oscillator on SKY130 for
the clock PLL of a processor core. Its main figure is gain linearity: a
cross-coupled VCO with one MOS varactor sees its KVCO swing several-fold
across control, which moves the PLL's bandwidth and damping. Here the
varactor is split into six units a side, AC-coupled to the tank and biased
at staggered DC offsets from a resistor ladder, so that each unit turns on
over its own part of the control range. The offsets and unit widths are
found by an Error-Bound PSO sizer (`sizer/`), whose velocity update weights
the local and global errors by zeta1 and zeta2, varied exponentially between
their bounds.

```
 VDD --[vco_enable: header, hold, order]--VP--+   (EN low: tank held near its running level)
 IREF 100uA -->[vco_tail 1:20]--TAIL--+       |
 EN --(END)---^                       |       |
                              +--[vco_gm: PMOS pair / NMOS pair]--+
                        OUTP  o====[ 2 nH, Q 10 (outside core) ]==o  OUTN
 VCTRL -[10k source]->--------+--[vco_varactor_array, 6 units/side]+<- VREF 1.2 V
 B2 B1 B0 (static) ---------->+--[vco_band_bank 4C 2C C + fixed C]-+
                        [vco_buffer]->CLK->dfxtp_1 CLK   [replica]->equal load
 core = gm + tail + varactor array + band bank + enable, drawn in Magic (layout/);
 buffers, inductor, flop stay schematic
```

KVCO is negative: frequency falls as VCTRL rises, and code 7 is the lowest
band. Supply 1.62-1.98 V, -20 to 100 C.

## Results

The datasheet (docs/datasheet.md) gives every figure below with its
source and run, the pins, the operating conditions, the tuning curves
and the model's use.

Every row of the specification from the whole CI run of commit b6f8a03
(`.ci/run` on a clean clone with an empty HOME, 2026-12-26): `make test`,
whose `signoff run signoff/vco.toml` ran every bench at the five locked
corners on the drawn core's extraction (`make pex`), with the inductor,
clock buffers and flops from their SPICE (signoff's table says "met on the
schematic" for these blocks, which have no layout). The locked corners: tt
(1.8 V, 27 C), ss_1v62_100, ss_1v62_m20, ff_1v98_m20, ff_1v62_100 (slow
with res and cap high, fast with low). Source: "extracted" is a bench on
the extracted core; "model" is vco_model in Icarus against the
transistors on the extracted core; "estimate" is the phase-noise estimate.

| Row | Limit | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| 1 Lowest frequency, eight codes | <= 2.1 GHz | 1.988 | 1.919 | 1.944 | 2.053 | 2.005 | `tuning` | extracted |
| 1 Highest frequency | >= 2.4 GHz | 2.509 | 2.458 | 2.537 | 2.542 | 2.440 | `tuning` | extracted |
| 1 Least overlap of adjacent codes | >= 20% | 61.1 | 56.2 | 55.3 | 65.6 | 64.8 | `tuning` | extracted |
| 2 KVCO ratio, code nearest 2.25 GHz | <= 2.0 (stretch 1.5) | 1.393 | 1.322 | 1.782 | 1.478 | 1.462 | `kvco` | extracted |
| 3 Start-up to 90% | <= 50 ns at ss_1v62_100 | 6.62 | 10.04 | 17.3 | 4.42 | 8.01 | `startup` | extracted |
| 4 Duty at the flop's clock pin | 45-55% | 50.57 | 49.35 | 48.56 | 49.88 | 50.58 | `duty` | extracted |
| 4 Duty, 30 mismatch samples at ss_1v62_m20 | 45-55% | | | **43.02**-51.61 (1 of 30 outside) | | | `duty` | extracted |
| 5 Pushing, worst code | <= 60 MHz/V | 38.9 | 46.2 | 50.3 | 31.8 | 42.1 | `pushing` | extracted |
| 6 Supply current | <= 6 mA at tt | 3.05 | 2.72 | 2.54 | 3.70 | 3.08 | `current` | extracted |
| 7 Model against transistors, check points (fit points) | <= 1% | 0.354 (0.205) | 0.341 (0.226) | 0.479 (0.265) | 0.280 (0.120) | 0.163 (0.071) | `model` | model |
| Buffer bias start-up | <= 50 ns | 5.24 | 7.91 | 15.6 | 4.85 | 5.54 | `bufstart` | extracted |
| Buffer bias overshoot | <= 10% | 0.82 | 1.17 | 6.14 | 0.15 | 0.36 | `bufstart` | extracted |
| Phase noise at 1 MHz (stretch) | <= -115 dBc/Hz | -104.3 | -106.0 | -116.5 | -102.0 | -103.6 | `pnoise` | estimate |
| Core mid-band, code 3, VCTRL 0.9 V (`signoff/vco_core.toml`) | 2.1-2.4 GHz | 2.245 | 2.185 | 2.230 | 2.296 | 2.223 | `core` | extracted |

The project's own rows, same run:

| Row | Limit | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Finding |
|---|---|---|---|---|---|---|---|
| `device_stress`: largest V_GS, V_GD, V_DS of a core MOS, enable included | <= 2.08 V | 1.866 | 1.843 | 1.895 | 2.042 | 1.834 | T1, P1 |
| `junction_forward`: largest junction forward bias | <= 0.3 V | 0.066 | 0.076 | 0.065 | 0.062 | 0.075 | P2 |
| `clk_overshoot` / `clk_undershoot` | <= 0.1 V | 0.068 / 0.038 | 0.020 / 0.016 | 0.003 / 0.041 | 0.072 / 0.044 | 0.059 / 0.028 | T4 |
| `tuning_settled` (MHz) | <= 0.1 | 0.043 | 0.055 | 0.055 | 0.004 | 0.045 | T3, P5 |
| `kvco_settled` (MHz) | <= 0.1 | 0.0011 | 0.0018 | 0.0023 | 0.0001 | 0.0008 | T3, P5 |
| `pushing_settled` (MHz) | <= 0.1 | 0.0020 | 0.0031 | 0.0020 | 0.0013 | 0.0024 | T3, P5 |
| `kvco_step_accuracy` / `pushing_step_accuracy` (MHz) | <= 0.1 | 0.0092 / 0.0031 | 0.0086 / 0.0041 | 0.0055 / 0.0053 | 0.0057 / 0.0027 | 0.0089 / 0.0046 | second review, case 2 |
| `disabled_current` (EN low, worse of codes 0 and 3), uA | <= 10 uA | 5.02 | 4.14 | 3.86 | 6.43 | **11.32** | R10 |
| `lock_overlap`: least overlap of adjacent codes' windows over -20..100 C (MHz) | >= 0 | 19.11 | 21.68 | 21.68 | 16.97 | 23.30 | D1 |
| `lock_low`: code 7's window low end (GHz) | <= 2.1 | 1.9995 | 1.9439 | 1.9439 | 2.0535 | 2.0424 | D1 |
| `lock_high`: code 0's window high end (GHz) | >= 2.4 | 2.4540 | 2.4581 | 2.4581 | 2.4495 | 2.4402 | D1 |
| `drift_settled` (MHz) | <= 0.1 | 0.032 | 0.038 | 0.038 | 0.027 | 0.028 | D1 |
| `band_order`, `startup_every_corner` | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | R3; second review, case 1 |

Start-up runs at code 7 and VCTRL 1.5 V, the hardest start (the locked
limit names ss_1v62_100; the other figures are the same bench's, from that
run's logs); its amplitude is half the differential peak-to-peak over
90-100 ns, so a latched tank fails. Duty runs at code 0 and VCTRL 0.3 V, the
highest frequency, and reads 0 unless the clock goes below 0.1 VDD and above
0.9 VDD in every cycle; its 30-sample mismatch run is locked at
ss_1v62_m20. `bufstart` times the buffer's bias from EN's edge in the real
power-up order. Supply current is a limit at tt only; the others are the
same bench's. Every frequency is a settled reading (design notes, "Settled
readings"). The KVCO ratio meets the stretch 1.5 at four corners, not at
ss_1v62_m20 (1.782). `drift` runs each code at -20 C and 100 C at the
corner's process and supply (the deck sets the temperature): a code picked
cold holds lock while the die warms inside [f(1.5 V, -20 C), f(0.3 V, 100
C)], and the two slow corners, which differ only in temperature, read
alike. The model's row is its largest error at six points never fitted;
the model's own figures (the 8 codes x 13 points linearity table, the
tuning and KVCO plots of the datasheet) come from `make model`, not from
CI, and are labelled model figures.

What this run shows against the release: the varactor array is sized over
the five corners with each code's range at least 2.0 band steps, and the
band bank has no fixed MIM pair (design notes, "KVCO ratio, attempt 5" and
"Lock over temperature"). The KVCO ratio at ff_1v62_100 fell from 2.928 to
1.462 and `lock_overlap` rose from -13.08 to +16.97 MHz at its worst corner;
pushing rose with the array's n-well area on VDD (worst 50.3 MHz/V at
ss_1v62_m20, 41.0 at the release); each code's |KVCO| rose to ~95-130
MHz/V. Open in `signoff/pending` with their figures: the disabled current at
ff_1v62_100 (11.32 uA) and the duty mismatch run at ss_1v62_m20 (43.02%, 1
of 30), both now at locked corners and mended in the next part of the plan,
the core's area, the two stretch rows and CI's CPU.

The same CI run: the sizer's tests 22 passed, 0 failed; the model's
Icarus bench passed (19 checks) and failed on both planted cases (bits
swapped, 10 of 19 checks; a clock with no start value, 2 of 19);
`signoff run signoff/vco.toml` ended `SIGNOFF OPEN vco` (27 of 29 specification
and project items, the two open ones those of `signoff/pending`; the
stretch rows printed as missed; both circuit faults caught: the tank inductor with both ends on OUTP by the start-up row; band bits B0 and B2 swapped where vco_top connects the core by the model's row, err_pct 4.31-6.24% at the five corners); `signoff run
signoff/vco_core.toml` ended `SIGNOFF PASS vco_core` (DRC zero errors, LVS match,
the extraction matched, the core row at five corners, the layout fault
caught by lvs). Wall time 5240 s on this 8-core machine, `make layout`
and `make pex` included; CPU time of the whole run 25182.5 s user + 187.9 s
sys = 422.8 core-minutes (`/usr/bin/time` around `.ci/run`), far over the
150 core-minutes that a 2-core machine can carry in CI's 120 minutes
(`signoff/pending`, ci_cpu_budget). Another session's runs shared the machine
for the first ~45 minutes (two to three ngspice runs beside CI's eight);
on this machine a process's CPU time grows several-fold when the cores are
oversubscribed (one `tuning` run read 592 s of CPU at a load of 10-15
against ~140 s alone), so the figure overstates the run's own cost, but
the budget is not met; the release's CI run
(commit 761e161, four corners) took 1388 s and 136.3 core-minutes. The
`kvco` walk (design notes, "The code search of `kvco`") is the only cut in
it; a cheaper settled reading, measured on a copy of the tree at two
corners (30-38% fewer time points), is not in it (design notes, "CI's CPU
with five corners").

Outside CI: every bench at five crossings of the specification's ranges, on
the schematic of the release (runs/crossings/README.md names each run's
tree: commit 40952a2, and c460e0c for the runs repeated after the enable
change); of the rows missed there, the disabled current at ff_1v98_100 with
passives low (13.81 uA) and duty over 30 mismatch samples at ss_1v62_m20
with passives low (44.63%, 2 samples) stay open in `signoff/pending`; they
were not run again on this array.

## The drawn core

![The drawn core](docs/layout.png)

`make layout` draws the core (vco_gm, vco_tail, vco_enable above; the
varactor array and the band bank below; the tank straps OUTP and OUTN on
met4/met5 at -30 and +30 um) from the kit's Magic generators:
layout/vco_core.tcl joins layout/part_active.tcl and layout/part_passive.tcl,
each reading its sizes from the blocks' spice files. `make layout-png`
redraws the picture above.

| Figure | Value | Source |
|---|---|---|
| Area | 153,540 um2 (over the architecture's budget of 40,000 um2: `signoff/pending`) | `signoff run signoff/vco_core.toml`, vco_core.area_um2, CI run of commit b6f8a03 |
| Extracted wiring capacitance | 4,454 fF in all; OUTP 538 fF, OUTN 545 fF, of which 121 fF between them (commit b6f8a03) | vco_core.wiring_fF; `make pex` |
| MIM plate overlap left out | 959 fF | `make pex` (commit b6f8a03) |
| DRC, LVS | zero errors (KLayout and Magic rules), match | `signoff run signoff/vco_core.toml` |

Every bench simulates the project's extraction (`make pex`,
layout/pex.tcl): the drawn devices and their nets, each device's fingers
gathered into the schematic's instances, and Magic's capacitors less the
MIM plate overlap that the MIM model already holds (design notes, "The
drawn core"). Against Magic's own finger-by-finger extraction, one settled
core reading at tt (`make pexcheck`, runs/pex/compare.txt): 2.23275 GHz with
the overlap kept against Magic's 2.23335 GHz (-0.027%); 2.24497 GHz with it
left out; 39.7 s of CPU against 357 s.

## Set-up on a fresh machine

The machine needs ngspice, Magic, Icarus Verilog 13 (`iverilog`, `vvp`),
the SKY130 kit under `$PDK_ROOT` (`/opt/pdk`), tclsh with tcllib, make,
patch, and `signoff`; `make layout-png`
needs KLayout's Python module (`$PYTHON_EXE`). `make cv` and `make plots` draw their plots with Python 3 and
matplotlib (`python3 -m pip install matplotlib`). The make targets run
ngspice in folders made by `sim/rundir.sh`, with the kit's own ngspice
start-up file, as `signoff` does. Then:

```
make kvco CORNER=tt     # the full sweep: 8 codes x 13 control points, frequency and KVCO (JOBS=N workers, default nproc)
make model CORNER=tt    # the model's fit and check at a corner, its parameter file
make test               # the sizer's and the model's tests, then signoff run on every configuration in signoff/
```

`make test` is the test command; CI (`.ci/run`) installs the Debian packages
it uses and runs it.

## Sign-off

`signoff` is a tool that the project needs: it is installed on this kind of
machine and is not part of this repository. `signoff run signoff/vco.toml`
runs the benches at the five locked corners (typical; slow at 1.62 V and
100 C; slow at 1.62 V and -20 C; fast at 1.98 V and -20 C; fast at 1.62 V
and 100 C), the duty cycle over a 30-sample fixed-seed mismatch run at slow,
1.62 V and -20 C, and the planted faults, and holds
each figure to the specification. `signoff run signoff/vco_core.toml` checks
the drawn core: DRC, LVS, the project's extraction against the schematic,
the core row at the five corners and the layout fault. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, each row with its reason and best
figure; rows whose key has no colon are parts of the specification not
built yet. The specification's limits are locked: `signoff/vco.limits.toml`
is an equal copy of the shared lock, and `signoff run` compares the two.

## Daily targets

| Target | What it does |
|---|---|
| `make test` | `tclsh tests/run.tcl` (the sizer's tests; last line `N passed, N failed`), `tests/model.sh` (the model's Icarus bench), `make pex`, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make pnoise CORNER=tt` | the phase-noise estimate outside sign-off on the extracted core (benches/pnoise.sh; runs/pnoise/CORNER.txt): Leeson's tank term and the FM terms of the bias, control and tail sources, labelled an estimate |
| `make test-model` | the model's self-checking Icarus bench (model/vco_model_tb.sv), then the same bench on each planted case of tests/cases/model_*.patch, each of which it must fail |
| `make model CORNER=tt` | the model bench outside sign-off on the extracted core (builds nothing: run `make pex` first): 16 transients, the fit, the model in Icarus; writes model/params/vco_CORNER.params (the PLL designer's file), runs/model/CORNER.txt (transistors against model) and runs/model/table_CORNER.txt (the model's 8 codes x 13 points: model figures) |
| `make size CORNER=tt` | EB-PSO sizing of the varactor array at a corner (`CORNER=all`: the worst of the five); rewrites only the marked lines of `spice/vco_varactor_array.spice` |
| `make turnon` | where each unit of the written array turns on against VCTRL at every corner, by the sizer's law (sizer/turnon.tcl; runs/size/turnon_*.txt) |
| `make kvco CORNER=... [JOBS=N]` | the full sweep on the extracted core (builds `make pex`): 8 codes x 13 control points, one queue of 104 settled readings (benches/reading.inc) split by whole codes over JOBS workers (default `nproc`, at most 8), one ngspice run each, into `runs/kvco/CORNER.csv`: 837 s wall, 3766 s CPU at tt with 8 workers, on commit 4c2881b, with the 8 cores shared (load average 9.3-18.9, 1-17 other ngspice runs); 1486 s wall, 1476 s CPU in one ngspice process on commit 222c497 |
| `make cv` | the unit varactor's C-V at the five corners, both flavours (design review R1) |
| `make headroom` | tail V_DS and current, pair gm and loop gain at the balanced point (R2) |
| `make layout`, `make pex` | the core's GDS from layout/vco_core.tcl (build/layout/), then its extraction (build/pex/vco_core.spice), which sign-off simulates; `make test` runs both |
| `make pexcheck` | the core bench at tt on the project's extraction and on Magic's own (runs/pex/compare.txt, design review P3) |
| `make layout-png` | docs/layout.png from the GDS |
| `make plots` | docs/tuning.png and docs/kvco.png, the datasheet's curves, from the model's records runs/model/ (docs/plots.py; no simulation) |
| `make rewrite` | the array's sized section written again with the same sizes under today's sizer settings (a drawing rule changed), no search |
| `make tank CORNER=tt` | settled readings (benches/reading.inc) of the whole VCO on the extracted core at code 3 and three controls, from which the sizer takes each corner's C_fix and swing (`runs/tank/`) |
| `make blocks CORNER=tt` | the varactor array's C and loss against VCTRL, the band bank's C and Q per code, its switches' voltages (design review R3, R6; build/blocks/) |
| `make buffer` | the clock buffer alone at the five corners: duty, levels, current, input capacitance, then its bias start-up (build/buffer/) |
| `make geometry` | the lvt unit's threshold against channel length and finger width, and the lowest unit's step ratio against finger count (runs/cv/vth_geometry.txt, runs/cv/fingers.txt) |

`make kvco` and `make tank` simulate the extracted core, as sign-off's
benches do (`sim/run_deck.sh -x`: the extraction's flat inner nets,
xcore.xvar_gp0 for the schematic's xcore.xvar.gp0); `cv`, `headroom`,
`blocks`, `buffer`, `geometry` and `size` (through its tables) simulate
blocks alone, from their schematics.

## Where things are

- `spice/`: one block a file (`vco_gm`, `vco_tail`, `vco_varactor_array`,
  `vco_band_bank`, `vco_enable`, `vco_buffer`, `vco_inductor`), and the
  hierarchy `vco_core`, `vco_top`.
- `layout/`: the drawn core (`vco_core.tcl` with its two parts), Magic's
  extraction script and the project's extraction (`pex.tcl`), the picture's
  script.
- `benches/`: the sign-off benches (plain ngspice decks); the frequency
  benches (`tuning`, `kvco`, `pushing`, and `drift`, lock over temperature)
  share `benches/tank_dut.inc` (the core with its inductor and the buffers'
  input capacitance), `benches/dut_sources.inc` (their sources) and
  `benches/reading.inc` (one settled reading a job, at a temperature of the
  deck's where it sets `rd_temp`: design notes, "Settled readings"); the
  phase-noise estimate is a command bench
  (`benches/pnoise.sh` with `pnoise.sp` and `pnoise.tcl`), whose run folder,
  like the model bench's, `benches/command_dir.sh` makes; `sim/`: the decks
  and scripts of the make targets.
- `model/`: the real-number model (`vco_model.sv`), its Icarus bench
  (`vco_model_tb.sv`), the model bench (`run.sh`: `transients.sp`,
  `fit.tcl`, `vco_model_points.sv`, `compare.tcl`), the linearity table
  (`table.tcl`) and the parameter files of the five corners (`params/`,
  written by `make model`).
- `sizer/`: the EB-PSO algorithm (`ebpso.tcl`), the varactor cost, the
  netlist writer, `size.tcl`; `tests/`: its tests; `tests/faults/`: the
  planted faults.
- `signoff/`: the configurations (`vco.toml`, the whole VCO; `vco_core.toml`,
  the drawn core), the locked limits, the pending list.
- `docs/datasheet.md`: the datasheet, with its curves (`docs/plots.py`,
  `make plots`) and the layout picture.
- `docs/design-notes.md`: each design failure, its cause and its fix, and
  the decisions of the design review's runs; `docs/review.md`: the review
  table (findings R1-R11 of the first review, cases 1-4 of the second,
  T1-T10 and P1-P5 of the later ones, E1-E7 of the enable change's).
- `runs/`: recorded results, each named with its generator (`runs/README.md`);
  `runs/crossings/`: the benches at five corners outside the locked four.
