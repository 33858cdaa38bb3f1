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
 core = gm + tail + varactor array + band bank + enable; buffers, inductor, flop stay schematic
```

KVCO is negative: frequency falls as VCTRL rises, and code 7 is the lowest
band. Supply 1.62-1.98 V, -20 to 100 C.

## Results

Every binding row of the specification, transistor level (blocks from their
hand-written SPICE with estimated wire loads; the core is not drawn yet),
from the whole CI run of commit c460e0c (`.ci/run` on a clean clone with an
empty HOME, 2026-12-25; every figure the same as that of commit bafe7d5: `make test`, whose `signoff run signoff/vco.toml`
ran every bench at the four locked corners). The locked corners: tt (1.8 V,
27 C), ss_1v62_100, ss_1v62_m20, ff_1v98_m20 (slow with res and cap high,
fast with low).

| Row | Limit | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | Bench |
|---|---|---|---|---|---|---|
| 1 Lowest frequency, eight codes | <= 2.1 GHz | 1.977 | 1.895 | 1.914 | 2.060 | `tuning` |
| 1 Highest frequency | >= 2.4 GHz | 2.514 | 2.433 | 2.507 | 2.578 | `tuning` |
| 1 Least overlap of adjacent codes | >= 20% | 46.1 | 38.7 | 39.8 | 52.0 | `tuning` |
| 2 KVCO ratio, code nearest 2.25 GHz | <= 2.0 (stretch 1.5) | 1.655 | 1.500 | 1.683 | 1.786 | `kvco` |
| 3 Start-up to 90% | <= 50 ns at ss_1v62_100 | 6.48 | 8.43 | 17.5 | 4.74 | `startup` |
| 4 Duty at the flop's clock pin | 45-55% | 50.49 | 49.36 | 48.53 | 49.78 | `duty` |
| 4 Duty, 30 mismatch samples at tt | 45-55% | 49.01-52.64 | | | | `duty` |
| 5 Pushing, worst code | <= 60 MHz/V | 33.6 | 39.4 | 42.2 | 27.3 | `pushing` |
| 6 Supply current | <= 6 mA at tt | 3.03 | 2.70 | 2.51 | 3.68 | `current` |
| 7 Model against transistors | <= 1% | not built yet | | | | `model` |
| Buffer bias start-up | <= 50 ns | 7.70 | 8.40 | 15.1 | 6.25 | `bufstart` |
| Buffer bias overshoot | <= 10% | 2.18 | 1.57 | 5.76 | 1.78 | `bufstart` |
| Phase noise at 1 MHz (stretch) | <= -115 dBc/Hz | not built yet | | | | `pnoise` |

The project's own rows, same run:

| Row | Limit | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | Finding |
|---|---|---|---|---|---|---|
| `device_stress`: largest V_GS, V_GD, V_DS of a core MOS, enable included | <= 2.08 V | 1.869 | 1.860 | 1.892 | 2.045 | T1, P1 |
| `junction_forward`: largest junction forward bias | <= 0.3 V | 0.068 | 0.078 | 0.052 | 0.065 | P2 |
| `clk_overshoot` / `clk_undershoot` | <= 0.1 V | 0.068 / 0.038 | 0.024 / 0.017 | 0.007 / 0.041 | 0.071 / 0.044 | T4 |
| `tuning_settled` (MHz) | <= 0.1 | 0.025 | 0.028 | 0.022 | 0.002 | T3, P5 |
| `kvco_settled` (MHz) | <= 0.1 | 0.0018 | 0.0014 | 0.0029 | 0.0018 | T3, P5 |
| `pushing_settled` (MHz) | <= 0.1 | 0.0004 | 0.0015 | 0.0008 | 0.0013 | T3, P5 |
| `kvco_step_accuracy` / `pushing_step_accuracy` (MHz) | <= 0.1 | 0.0055 / 0.0046 | 0.0060 / 0.0061 | 0.0065 / 0.0052 | 0.0076 / 0.0069 | second review, case 2 |
| `disabled_current` (EN low, worse of codes 0 and 3) | <= 10 uA | 5.03 | 4.15 | 3.86 | 6.43 | R10 |
| `disabled_clock_low` | <= 0.1 V | 0.5 uV | 4.2 uV | 3 nV | 0.4 uV | R10 |
| `band_order`, `startup_every_corner` | 1 | 1 | 1 | 1 | 1 | R3; second review, case 1 |

Start-up runs at code 7 and VCTRL 1.5 V, the hardest start (the locked
limit names ss_1v62_100; the other figures are the same bench's, from that
run's logs); duty runs at code 0 and VCTRL 0.3 V, the highest frequency, and
reads 0 unless the clock goes below 0.1 VDD and above 0.9 VDD in every
cycle; over the 30 mismatch samples the clock pin passed the rails by at
most 0.073 V high and 0.041 V low. `bufstart` times the buffer's bias from
EN's edge in the real power-up order (the supply first, EN low, then EN):
with EN low the buffer holds its input at VSS, so its bias starts at EN.
Supply current is a limit at tt only. Every frequency is a settled reading
(design notes, "Settled readings"). The KVCO ratio meets the stretch 1.5 at
none of the corners (1.50025 at ss_1v62_100). The planted fault (the
cross-coupling wired straight) was caught by the start-up row.

The same CI run: the sizer's tests 18 passed, 0 failed; `signoff run` ended
`SIGNOFF OPEN vco (not signed off)`, 24 of 25 specification items passed,
the open one the model's row (not built yet; `signoff/pending`). Wall time
731 s (12.2 min) on this 8-core machine; CPU time of the whole run 5157.5 s
user + 27.2 s sys = 86.4 core-minutes (`/usr/bin/time` around `.ci/run`),
under the 150 core-minutes that a 2-core machine can carry in CI's 120
minutes.

Outside CI: every bench at five crossings of the specification's ranges
(runs/crossings/README.md). Two rows miss there, at corners that no locked
corner holds, and stay open in `signoff/pending`: the KVCO ratio at
ff_1v62_100 (2.83) and the disabled current at ff_1v62_100 (11.4 uA) and
ff_1v98_100 with passives low (13.9 uA).

## Set-up on a fresh machine

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT` (`/opt/pdk`),
tclsh with tcllib, make, and `signoff`. `make cv` also draws its plot with Python 3 and
matplotlib (`python3 -m pip install matplotlib`). The make targets run
ngspice in folders made by `sim/rundir.sh`, with the kit's own ngspice
start-up file, as `signoff` does. Then:

```
make kvco CORNER=tt     # the full sweep: 8 codes x 13 control points, frequency and KVCO
make test               # the sizer's tests, then signoff run on every configuration in signoff/
```

`make test` is the test command; CI (`.ci/run`) installs the Debian packages
it uses and runs it.

## Sign-off

`signoff` is a tool that the project needs: it is installed on this kind of
machine and is not part of this repository. `signoff run signoff/vco.toml`
runs the benches at the four locked corners (typical; slow at 1.62 V and
100 C; slow at 1.62 V and -20 C; fast at 1.98 V and -20 C), the duty cycle
over a 30-sample fixed-seed mismatch run, and the planted faults, and holds
each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, each row with its reason and best
figure; rows whose key has no colon are parts of the specification not
built yet. The specification's limits are locked: `signoff/vco.limits.toml`
is an equal copy of the shared lock, and `signoff run` compares the two.

## Daily targets

| Target | What it does |
|---|---|
| `make test` | `tclsh tests/run.tcl` (the sizer's tests; last line `N passed, N failed`), then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make size CORNER=tt` | EB-PSO sizing of the varactor array at a corner (`CORNER=all`: the worst of the four); rewrites only the marked lines of `spice/vco_varactor_array.spice` |
| `make kvco CORNER=...` | the full sweep (8 codes x 13 control points, settled readings), into `runs/kvco/CORNER.csv`: 314 s wall, 1242 s CPU at tt on 4 workers, on the design of commit bafe7d5 (was 19 minutes) |
| `make cv` | the unit varactor's C-V at the four corners, both flavours (design review R1) |
| `make headroom` | tail V_DS and current, pair gm and loop gain at the balanced point (R2) |
| `make tank CORNER=tt` | settled transients of the whole VCO at code 3 and three controls, from which the sizer takes each corner's C_fix and swing (`runs/tank/`) |

## Where things are

- `spice/`: one block a file (`vco_gm`, `vco_tail`, `vco_varactor_array`,
  `vco_band_bank`, `vco_enable`, `vco_buffer`, `vco_inductor`,
  `vco_wireload`), and the hierarchy `vco_core`, `vco_top`.
- `benches/`: the sign-off benches (plain ngspice decks); the frequency
  benches share `benches/tank_dut.inc` (the core with its inductor, wire
  loads and the buffers' input capacitance) and `benches/reading.inc` (one
  settled reading a job: design notes, "Settled readings"); `sim/`: the decks
  and scripts of the make targets.
- `sizer/`: the EB-PSO algorithm (`ebpso.tcl`), the varactor cost, the
  netlist writer, `size.tcl`; `tests/`: its tests; `tests/faults/`: the
  planted faults.
- `signoff/`: the configuration, the locked limits, the pending list.
- `docs/design-notes.md`: each design failure, its cause and its fix, and
  the decisions of the design review's runs; `docs/review.md`: the review
  table (findings R1-R11 of the first review, cases 1-4 of the second,
  T1-T10 and P1-P5 of the later ones, E1-E7 of the enable change's).
- `runs/`: recorded results, each named with its generator (`runs/README.md`);
  `runs/crossings/`: the benches at five corners outside the locked four.
