# arete-vco: design notes

The design of the VCO block by block, the decisions taken on recorded runs,
and each design failure met while building it: what failed, its cause, its
fix. Each figure names the run that made it (a make target or a `signoff
sim` call, with its corner); recorded results lie under `runs/`.

## The design

**The VCO.** arete-vco is a complementary cross-coupled LC VCO for a
processor core's clock PLL: 2.1-2.4 GHz in eight overlapping bands over a
control of 0.3-1.5 V, on SKY130 at 1.62-1.98 V. The tank is a 2 nH, Q 10
inductor (the specification's lumped model, not drawn) with the gm cell's,
the band bank's, the varactor array's and the wiring's capacitance. KVCO is
negative and kept flat by a distributed-bias varactor array. vco_core, the
drawn core, holds vco_gm, vco_tail, vco_enable, vco_varactor_array and
vco_band_bank; vco_top adds the inductor, two clock buffers and their flop
loads. Pins: OUTP, OUTN, VCTRL, VREF (1.2 V), IREF (100 uA), EN, B0-B2,
CLK, VDD, VSS.

**Negative resistance (vco_gm).** Complementary pairs, pfet_01v8 2 x 400 um
and nfet_01v8 2 x 200 um a device at L 0.15 um, each device two instances
for ABBA quads in the layout. At the balanced point (1 mA a device) the
loop gain (gm_n + gm_p)/2 x R_p is 2.75 at ss_1v62_100 for R_p 200 Ohm
(3.89 at the inductor's own 283 Ohm, 2.59 with the cell's g_ds counted as
tank loss), and the pairs leave the tail 0.25-0.51 V at three corners
(`make headroom`). The nfets run at 2.5 uA/um (gm/I_D 16 /V, moderate
inversion), the pfets at half that density for their third of the
mobility; a wider pfet buys little V_SG (-17 mV at 1000 um) for 0.15 pF
more a side. The cell is the tank's largest capacitance: 2.20 pF a side
small-signal at 2.25 GHz (2.17-2.20 pF over the corners), 1.78-1.92 pF at
0.54-0.80 V peak differential. Where the tail is saturated, dC/dVDD is -39
to -46 fF/V a side: OUTP and OUTN ride VDD - V_SG, so the nfets' drain
junctions and bias move with VDD (zeroing the nfet AD/PD in a scratch run,
before the make targets used the kit's start-up file, left -26 of -40 fF/V
at tt). The cell and tail alone push +11.7 to +21.3 MHz/V at ~2 GHz
(runs/headroom/gm_push.txt).

**Tail (vco_tail).** A 1:20 nfet_01v8 mirror of 80/1 um units sinks
2.0 mA +-5% from 100 uA of IREF: 1.25 uA/um (gm/I_D 16 /V, V_dsat
0.10-0.13 V, saturated from ~0.15 V of V_DS), L 1 um for matching and
output resistance, each unit its own instance, interdigitated with dummies
in the layout. RDS (res_high_po 0.35 x 2.5 um, 3.45 kOhm at tt) in the
diode connection puts the reference at the outputs' V_DS ("Tail mirror
ratio"); its +-14% moves the current ~1%, and its noise reaches the current
only through XMR's g_ds. The enable switch XMSW (120/0.15 um, R_on 5-12
Ohm) costs 10-25 mV at 2 mA. The reference leg carries IREF whatever EN,
so the ~10 pF mirror gate stays biased (R5) and the tail reaches 95% of
its current with EN's edge; four MOS capacitors on an inverted EN take back
the output units' channel charge at enable ("Tail overshoot at enable").
At ss_1v62_m20 the pairs leave the tail 0.04 V at the balanced point and
it is starved (0.97 mA), as R2 expected; oscillating, it draws its 2 mA.

**Enable (vco_enable).** A pfet_01v8 header (1920/0.25 um, ~7 mV at 2 mA)
puts the pfet pair's sources on VP only while EN is high. With EN low, a
2/0.15 um pfet replica at 1-2 uA sets VH = VDD - V_SG and two 1/0.15 um
switches hold the tank there, at or below its running common mode at every
locked corner: enable steps the tank up, and the MIMs carry no downward
step onto the varactor gates and switch nodes (T1, P1). Order: ENB falls
(header on) before END rises (tail on); at disable END falls first and ENB
rises over ~5 ns, once the tank has rung down ("The enable block").

**Varactor array (vco_varactor_array).** Six inversion-mode pfet_01v8_lvt
units a side ("R1, the varactor unit"), each gate AC-coupled to its tank
node by a MIM Cc (at least five times the unit's largest C, so that the
gate swings 0.83-0.97 of the tank) and biased through R_b = 25 kOhm from a
tap of a res_high_po ladder (1.41 um wide, ~20 kOhm) from VREF. Source and
drain sit on VCTRL: a unit inverts, and its capacitance rises, as VCTRL
passes its tap plus |V_th|, so KVCO < 0 and the taps spread the units'
turn-on over the control range. P and N units of one offset share a tap,
so the ladder carries no differential current. Units 0-1, the bottom of
the range, have their n-well on VCTRL (no body effect: reach 0.17-0.42 V
against 0.40-0.63 V), 1 um fingers, and unit 0's R_b on VSS (tap 0 V)
("KVCO ratio, attempt 4"); the array is sized over the five locked corners
("KVCO ratio, attempt 5"). The array of attempt 4 cost 2.8-3.1% of the tank's loss at
VCTRL 0.3 V (budget 3% with the ladder; `make blocks`,
runs/cv/cv_array_check.txt); R_b's own share, on the array before, was
2.0-2.6%, and hardly moves with the sizes. VCTRL's 1.82 pF MIM makes a
pole at 8.7 MHz with the 10 kOhm source, above a clock PLL's loop
bandwidth, and holds VCTRL at RF ground for the units' 2f and common-mode
currents. `make size` writes the sized section (EB-PSO, sizer/).

**Band bank (vco_band_bank).** Three binary bits of unit MIM pairs
(13.08 um squares, 0.350 pF), each bit switched differentially by an
nfet_01v8 (135 um at L 0.15 for the LSB, doubled per bit: Q >= 48 at every
corner against a budget of 40); code 7 is the lowest band. A step of
~65 MHz at 2.25 GHz needs dC_diff = 2 (S/f) C_diff = 0.144 pF of ~2.5 pF,
0.289 pF a side; the off switch leaves ~17% of the MIM in series with its
junctions, so the LSB step is 0.291 pF a side at tt (`make blocks`). The
switch nodes are biased through 50 kOhm from m<k>, a 640k/960k divider on
the bit's complement: 0 V when on (V_GS = VDD), 0.6 VDD when off, where the
junctions stay reversed and no terminal pair exceeds ~1.5 V with the tank
swinging (R3; bandbank_dc at ff_1v98_m20). The bias resistors load the
tank only while a bit is off, at most 0.6% of its loss; the MIMs' bottom
plates face the tank, so their parasitic is fixed capacitance. A fixed MIM
pair (two 4.50 um squares in opposite orientations) centres code 3 at
VCTRL 0.9 V at 2.245 GHz on the extracted core at tt.

**Clock buffers (vco_buffer).** Each tank node drives a four-stage buffer:
a 32 fF MIM into a self-biased lvt inverter (INV1, held at its trip point
through 51 kOhm), a second lvt inverter at half size, then pfet_01v8 /
nfet_01v8 inverters at L 0.15 um (INV3, INV4) that switch rail to rail
into ~10 fF (8 fF of estimated clock wire and the flop's pin). EN low
pulls the bias node to VSS and opens the feedback: the clock is held low
with no current (R10). Budgets: duty 50 +-2% at 0.2-0.4 V and 1.98-2.53
GHz, the pin within 0.1 V of the rails, at most 0.8 mA at tt (`make
buffer`). The buffer on OUTN drives an equal load, so both tank sides are
loaded alike; the flop is a load (D low), not a divider, since a toggling
flop can't meet its clock-to-Q at 2.4 GHz.

**The drawn core.** Magic draws vco_core from the kit's generators, every
size read from the block's spice file (`make layout`); sign-off simulates
the project's extraction, the drawn devices with the schematic's fingering
and Magic's wiring capacitance (`make pex`, "The drawn core" below). The
inductor stays the specification's model: Magic extracts no inductance.

## Decisions

### The design review's first runs (R1, R2)

**R1, the varactor unit: pfet_01v8_lvt.** `make cv` (sim/cv.sh: a 2-D
small-signal C-V sweep of a 10/0.35 um unit, gate bias x VCTRL, n-well on
the corner's VDD, at the four corners, both flavours; runs/cv/). From a tap
at 0 V with 0.25 V of gate swing, the lowest VCTRL at which the unit's
large-signal capacitance has moved by 10% of its range (runs/cv/reach.csv); these
figures are from the second recording, with the kit's ngspice start-up
file, see "Make targets outside the kit's ngspice mode" below; the first
differed by at most 11 mV):

| corner | pfet_01v8 | pfet_01v8_lvt |
|---|---|---|
| tt | 0.774 V | 0.463 V |
| ss_1v62_100 | 0.627 V | 0.400 V |
| ss_1v62_m20 | 0.850 V | 0.627 V |
| ff_1v98_m20 | 0.868 V | 0.471 V |

The specified pfet_01v8 can't reach VCTRL 0.3 V at any corner, so the array
uses pfet_01v8_lvt, the same inversion-mode device in its low-threshold
flavour, as R1 rules. The lvt unit misses 0.3 V too, by less: the lowest
KVCO step rests on the lowest unit's tail (see the KVCO ratio below).

**R2, headroom: the pairs stay pfet_01v8 / nfet_01v8.** `make headroom`
(sim/headroom.sp, vco_gm on vco_tail at the balanced point, runs/headroom/;
second recording, with the kit's ngspice start-up file):

| corner | V(TAIL) | tail current | gm_n / gm_p | loop gain, R_p 200 Ohm |
|---|---|---|---|---|
| tt | 0.332 V | 2.003 mA | 18.9 / 14.1 mS | 3.30 |
| ss_1v62_100 | 0.248 V | 2.005 mA | 15.8 / 11.7 mS | 2.75 |
| ss_1v62_m20 | 0.039 V | 0.970 mA (starved) | 11.0 / 8.6 mS | 1.96 |
| ff_1v98_m20 | 0.507 V | 2.032 mA | 23.7 / 16.3 mS | 4.00 |

The budget, (gm_n + gm_p)/2 >= 2/R_p at ss_1v62_100, holds (2.75 x 1/R_p).
At ss_1v62_m20 the tail is starved at the balanced point, as R2 expected;
oscillating, the two blocks draw 1.95 mA there and start from a 1 mV kick
(sim/gm_osc.sp with the inductor and 6.5 pF a side: 10.1 ns;
runs/headroom/gm_osc.txt). No recorded run
shows a binding row lost at a slow corner, so the pairs keep the specified
flavours.

### Settled readings (findings T3, P5)

Every frequency that `tuning`, `kvco`, `pushing`, `drift` and `make kvco`
print comes from benches/reading.inc: one procedure, one reading a job.

- The slow nodes are the varactor gates (R_b (Cc + C) ~ 50 ns for units 0
  and 1), the band-switch nodes and their bias midpoints (hundreds of ns),
  VCTRL (10 kOhm against the decoupling and the units' channels, ~70 ns) and
  the tail mirror's gate (~8 ns). A gate's mean under swing is its tap (no DC
  path but R_b), a switch node's and VCTRL's their DC: `op` gives every
  target.
- Each node starts (`.ic`, parameters changed by `alterparam` and `reset`)
  so that its mean over 14 whole periods from 14 ns of a 25 ns pass equals
  its target; the start is moved by (target - mean) over the node's own
  slope (a secant between passes, held in 0.7-1.2), up to four passes,
  stopping once every node is within 0.5 mV. A first pass with the nodes at
  their targets gives the tank's common mode, where every later pass of the
  job starts it; the mirror gate starts so that its mean over 3-8 ns meets
  that of the window (its mean under swing is not its DC).
- The reading: 20 periods from 35 ns, amplitude before and after within 1%.
  The deciding reading of each bench is taken again from the same start
  (every slow node's, the common mode's and the mirror gate's) after 70 ns
  (`settle_err_mhz`), and at half the time step and a tenth of reltol
  (`step_err_mhz`).
- The DUT of the frequency benches is the core, inductor and wire loads with
  each buffer's input as a 2.85 um MIM (16.2 fF); design review R8 allows it.
  Against the whole VCO (runs/settle/, `sim/run_deck.sh CORNER
  runs/settle/load_{core,top}_{tt,ss}.sp`): the core reads 0.2-0.3 MHz high
  at ss_1v62_m20 and 0.5-0.7 MHz high at tt, code 3's KVCO within 0.1%, code
  0's pushing within 0.7 MHz/V (runs/settle/load_check.txt).

Figures of the whole CI run of commit bafe7d5 (the sign-off table of that commit), tt / ss_1v62_100 /
ss_1v62_m20 / ff_1v98_m20: `tuning` settle_err_mhz 0.025 / 0.028 / 0.022 /
0.002; `kvco` 0.0018 / 0.0014 / 0.0029 / 0.0018; `pushing` 0.0004 / 0.0015
/ 0.0008 / 0.0013. Before the array of attempt 4, with the first cut of this
procedure (`signoff sim signoff/vco.toml kvco --corner C`, the array of
commit ccf565f, runs/kvco/settled_before.txt), the KVCO ratio read 1.256 tt
(code 3), 1.300 ss_1v62_100 (2), **2.588** ss_1v62_m20 (2), 1.276
ff_1v98_m20 (4).

The KVCO ratio of the same array read 1.43 / 1.38 / 4.61 / 1.35 with the
old readings (100 ns from the operating point, read at 80 ns): at
ss_1v62_m20 the unsettled gates had made the first steps -28 and -59
MHz/V; settled they are -51.6 and -82.0 MHz/V, and the ratio misses 2.0 by
less (runs/kvco/settled_before.txt, recorded before any other change).
CPU: one corner's `tuning`, `kvco` and `pushing` take 130, 190-200 and
145-160 s (about 8 minutes a corner for the three, against 45-55 before).

### Lock over temperature (finding D1)

**Method.** A PLL picks its code cold and must hold lock as the die warms.
With KVCO < 0 and frequency falling as the die warms, a code holds a target
over -20 to 100 C only inside its window [f(1.5 V, -20 C), f(0.3 V, 100 C)].
The `drift` bench (benches/drift.sp) reads, at the corner's process,
supply, res and cap, each code at 1.5 V cold and at 0.3 V hot, and code 3
at the other two ends: frequency at 100 C must lie below that at -20 C at
both controls, or every figure fails. Eighteen settled readings, cold jobs
first; then the two readings that decide the least overlap again after
70 ns (`settle_err_mhz`, the larger change). The deck sets `rd_temp`, and
benches/reading.inc runs each job at its `jtemp` by `option temp` after
every `reset`; a deck that does not set it runs as before (the `tuning`
log at tt equal byte for byte with and without the change).

**What it reads** (`signoff sim signoff/vco.toml drift --corner C
--samples 0` on commit 9814d49, runs/drift/README.md): windows 50.9-53.8
MHz wide at tt, 59.7-65.3 at the slow corners, 37.8-43.5 at ff_1v98_m20,
42.3-46.8 at ff_1v62_100; code 3 falls 44.6 / 63.8 MHz (1.5 / 0.3 V) from
-20 to 100 C at tt, 36.6 / 49.6 slow, 50.5 / 72.3 and 46.4 / 71.4 fast.
`lock_overlap` -11.36 MHz at tt, -8.62 slow, -13.08 at ff_1v98_m20, -8.93
at ff_1v62_100: the high codes leave gaps (at ff_1v98_m20 every adjacent
pair), always widest between codes 0 and 1. The covered span's ends meet
their rows: code 7's low end 1.949-2.070 GHz, code 0's high end 2.434-2.442
GHz. The two slow corners differ only in temperature, which the deck sets,
and read alike.

**The temperature takes effect.** One reading (code 3, VCTRL 0.3 V) with
`option temp=100` at tt, and at a scratch corner tt_1v8_100 whose header
sets `.temp 100` (scratch configuration under build/, not committed): both
2.25725 GHz, 20 periods 8.860331 ns, every printed digit equal; at the
header's 27 C the same reading is 2.29846 GHz.

CPU: 653-696 s a corner on the shared machine, about 1.1 times `tuning`
run at the same time (18 readings and 2 repeats against 16 and 1).

**Where the drift comes from.** The two slow corners differ only in
temperature, so the sizer's model splits the drift (C_fix of each from
`make tank`, the array's C from the C-V tables of `make cv`; a scratch
script over sizer/cost.tcl, not kept): from -20 to 100 C at code 3, C_fix
(the gm pairs, the band bank, the wiring, the buffers' input) rises by 66
fF differential, -26 to -30 MHz, and the array's C by 30-44 fF, -13 to -19
MHz, the larger at the control's ends. Taps referred to a replica
threshold would take at most the array's share, 40%; the rest lies in the
gm cell, whose sizes set the start-up and headroom rows. A code's window is
its range R less its drift, and two codes' windows overlap by R - S less
the drift: the lever within the present architecture is R/S.

**Three attempts.** `signoff sim signoff/vco.toml drift --corner C
--samples 0` on the extracted core (ss_1v62_m20 reads as ss_1v62_100; its
own run in the whole sign-off run), with `kvco` beside it:

| attempt | array | lock_overlap (MHz) tt / ss / ff_1v98_m20 / ff_1v62_100 | lock_high, least (GHz) | KVCO ratio, worst |
|---|---|---|---|---|
| before | attempt 4 (range >= 1.65 S, four corners) | -11.36 / -8.62 / -13.08 / -8.93 | 2.4340 | 2.93 (ff_1v62_100) |
| 1 | KVCO attempt 5 (range >= 1.65 S, five corners) | -9.52 / -7.03 / -10.44 / -4.72 | 2.4226 | 1.832 |
| 2 | range >= 2.1 S; fixed pair 2.00 um | +25.39 / +28.03 / +22.96 / +30.39 | 2.4224 (ff_1v62_100) | 1.805 (ss_1v62_m20) |
| 3 | range >= 2.0 S; no fixed pair | 19.11 / 21.68 / 16.97 / 23.30 | 2.4402 (ff_1v62_100) | 1.782 (ss_1v62_m20) |

Attempt 1 (build/a5/, the commit of KVCO attempt 5) moved the overlaps by
2-4 MHz: its range grew little (range_min, 1.65 S, bound at ss_1v62_100 and
ff_1v62_100). Attempt 2 (`tclsh sizer/size.tcl -range 2.1 all`, then
`make size` with settings::range_min at 2.1 S) fills units 1 and 5 to the
120 um bound: each code's range grows by 27-30 MHz in the model, the
overlaps by 30-35 MHz, and the KVCO ratio falls at four corners (1.256-1.403,
under the stretch 1.5) and rises at ss_1v62_m20 to 1.805. Its extra
capacitance took the top of the span at ff_1v62_100 to 2.4224 GHz, a
margin of 0.93% against the 1.4% of the release. Attempt 3 gives 0.1 S of
range back and removes the fixed MIM pair (the array fills the tank, R6)
to re-centre. Its figures are those of the whole CI run of commit b6f8a03
(README, "Results"): every drift row met at five corners, the span's ends
2.4402 GHz at ff_1v62_100 and 2.0535 GHz at ff_1v98_m20 (`tuning`),
margins of 1.7% and 2.2%, the KVCO ratio 1.393 / 1.322 / 1.782 /
1.478 / 1.462 (the stretch 1.5 missed at ss_1v62_m20 alone, where the
first step rests on the lowest units' threshold). The array is the one
`make size CORNER=all` writes with settings::range_min at 2.0 S. What it
costs: the core's box grew to 153,540 um2; each code's |KVCO| rose to
~95-130 MHz/V (the PLL's loop gain; datasheet, "Tuning"), and with it the
control, R_b and ladder terms of the phase-noise estimate (0.7-7.6 dB;
"Phase-noise estimate").

### Floorplan loads and bias filtering (findings T9, T7)

**T9, wire loads from the floorplan.** Before the core was drawn, the
estimate of 180 fF a side became one from the floorplan of
layout/vco_core.tcl, with the terms that the first one left out
(spice/vco_wireload.spice of commit 40299fe listed each; the extraction replaced the file): Cc bottom plates 56 fF, band-bank
and fixed-pair bottom plates 33 fF, tank straps on met4/met5 45 fF, gm
straps 40 fF, and the side-to-side coupling of the cross-coupled straps
(~10 fF, counted twice) 20 fF: 195 fF a side. The inductor, which is not
drawn, got its winding capacitance (spice/vco_inductor.spice: ~180 fF of a
200 um three-turn met5 spiral, 30 fF across). With both, `tuning` at
ss_1v62_100 (`signoff sim signoff/vco.toml tuning --corner ss_1v62_100
--samples 0`) read range_high 2.4137 GHz, 13.7 MHz inside its limit,
against 2.433 GHz in the whole CI run of commit c460e0c; at tt, 1.965 to
2.493 GHz. The extraction then replaced both estimates, and the
inductor went back to the specification's model ("Fixed tank
capacitance, on the extraction" below).

**T7, the taps against VREF's noise: no filter in the core.** The taps are
fractions of VREF, so VREF tunes the VCO: K_VREF = (t_i / VREF) K_i summed
over the active units, up to 0.97 x 119.5 = 116 MHz/V (the top tap, and the
largest KVCO step of the CI run, at ss_1v62_m20). Its FM term at 1 MHz,
K^2 S_v / (2 df^2), stays 10 dB under the stretch row (-125 dBc/Hz) only
if VREF's noise is at most 6.9 nV/rtHz there. Filtering in the core would
need a pole near 100 kHz (20 dB at 1 MHz), R_f C_f = 1.6 us:
- in series with the ladder (60 uA), each 100 Ohm of R_f moves every tap
  by 0.5%, a quarter of the shortest segment at the top tap; even 2 kOhm,
  sized into the ladder, needs C_f = 0.8 nF, ~400,000 um2 of MIM, ten times
  the core's area budget of 40,000 um2;
- on each tap, the ladder's Thevenin resistance (at most ~5 kOhm) needs
  ~320 pF a tap.
So the core has none, and the requirement goes to the reference: VREF's
noise at most 6.9 nV/rtHz at 1 MHz offset (the datasheet's operating
conditions), met by a follower bypassed at the pin. The ladder's own
thermal noise (at most ~9 nV/rtHz at a tap) and R_b's (20 nV/rtHz, its pole
~3 MHz) are counted in the phase-noise estimate ("Phase-noise estimate"
below: at tt, R_b and ladder -132.6 and -134.1 dBc/Hz, VREF at 6.9
nV/rtHz -142.5; the tail's term dominates).

### The drawn core (findings R11, P3, P4)

**Drawing.** layout/vco_core.tcl (Magic, `make layout`) sources one file a
group: layout/part_active.tcl draws vco_gm, vco_tail and vco_enable and
places them above y = 0; layout/part_passive.tcl draws vco_varactor_array
and vco_band_bank below y = -10; the script bridges the gap with six met5
straps (OUTP, OUTN, VSS and VDD pairs) and makes the ports in the
schematic's order. Every size comes from the blocks' spice files (the
array's from its sized section). `signoff run signoff/vco_core.toml --only
drc,lvs`: zero DRC errors in KLayout's and Magic's rules, LVS match;
area 130,430 um2 (the architecture's budget is 40,000 um2: missed, see
"Area over the budget").

**Extraction (P3).** `make pex` runs Magic's C-only extraction
(layout/extract.tcl, every finger a device) and layout/pex.tcl, which keeps
the drawn devices and connections, gathers each device's fingers back into
the schematic's instances (model, length and nets equal; finger counts and
junction areas summed) and keeps Magic's capacitors. Sign-off matches it
against the schematic before any bench runs on it.

### Clock buffer devices

**Buffer gain at ss_1v62_m20: low-threshold devices (a decision).** With
nfet_01v8 2 um / pfet_01v8 4 um, a self-biased inverter at its trip point
drew 3.8 uA with a gain of 0.75 at 2.25 GHz at ss_1v62_m20 (a scratch
small-signal deck of one inverter): the standard thresholds at 1.62 V and
-20 C leave too little overdrive, and the clock would not reach logic
levels at the top of the band. The buffer uses nfet_01v8_lvt and
pfet_01v8_lvt (gain 3.7 at 2.25 GHz, 19 uA for 1/2 um in the same deck). The
specification names no device for the buffer; the choice stands here and in
the block's header.

### Duty read from 40 ns (CI's CPU budget)

The whole CI run of commit 73d34f8 took 151.5 core-minutes of CPU, over
the budget of 150; its `duty` runs (4 corners and 30 mismatch samples,
each 100 ns at a 2 ps step, read from 80 ns) took 1929 s of it, the most
of any bench. The duty depends on the buffer's bias (within 1% 5-16 ns
after EN, `bufstart`) and on the tank's swing, not on the varactor
gates' slow settling, which moves the frequency by ~0.1%. Read from 40
ns (`tran 2p 50n`), `signoff sim signoff/vco.toml duty` gave at tt /
ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20 50.562 / 49.371 / 48.597 /
49.874% against 50.552 / 49.366 / 48.602 / 49.859% from 80 ns in that CI
run, the clock's excursions within 0.3 mV, and mismatch samples 1-3 at
tt 49.388 / 50.834 / 50.310% against 49.380 / 50.825 / 50.300%: within
0.02% of duty everywhere, against a margin of 3.6% to the nearest limit.
The bench now reads from 40 ns and stops at 50 ns.

### The code search of `kvco` (CI's CPU budget)

With the fifth corner and the `drift` bench, CI's CPU grows by about a
third (the issue's estimate), so each corner's benches must cost less.
`kvco` read all eight codes at 0.9 V to pick the one nearest 2.25 GHz,
then 12 control points and 4 repeats: 24 settled readings, each ~14 s of
CPU on an idle machine (`make kvco`'s 1476 s for 104 readings on commit
222c497). Frequency falls as the code rises (row `band_order`), so the
bench now walks from code 3 towards 2.25 GHz until two read codes
straddle it and takes the nearer: 2 readings at tt (codes 3 and 2), at
most 5, so 18 jobs where 24 were. `signoff sim signoff/vco.toml kvco
--corner tt` on the array of KVCO attempt 5 gave the same code, ratio
(1.66769) and step error (0.00510182 MHz) to every printed digit, and a
settled-check change of 0.00016 against 0.00009 MHz (build/walk/, against
build/a5/). Each code's reading starts from its own operating point, as
before, so the order of the walk does not enter a reading.

### CI's CPU with five corners

The whole CI run of commit b6f8a03 (README, "Results") took 5240 s of wall
time and 422.8 core-minutes of CPU on this 8-core machine, with another
session's two to three ngspice runs beside it for its first ~45 minutes
(per-process CPU time grows several-fold here when the cores are
oversubscribed). Without a
cut beyond the `kvco` walk, five corners and `drift` put CI over the budget
of 150 core-minutes (`signoff/pending`, ci_cpu_budget). A cheaper settled
reading was measured but not merged in this part, since no whole CI run
could check it in time (measured on a copy of the tree, not landed; the
next part takes it up): a warm start of each job from the nearest job already read at the
same code and temperature (its settled offsets and starting common mode,
no pass 0, at most five refining passes), refining passes at 20 ps and
reltol 1e-3 (the reading stays at 5 ps and 1e-4), and passes of 23 ns. At
tt and ss_1v62_m20 it cut the accepted time points of `tuning`, `kvco`,
`pushing` and `drift` by 30-38%, moved no printed frequency by more than
0.06 MHz, and kept every settled and step-accuracy row under 0.1 MHz
(settled rows up to 0.051 MHz). A settling time of 25 ns instead of 35
failed: code 0 at 0.3 V is still settling (`tuning_settled` 0.138 MHz).

### The real-number model (specification row 7)

**Equation and law.** model/vco_model.sv computes
f = 1/(2 pi sqrt(L (C_fix + C_lsb code + k C_var(VCTRL, A)))), with
C_var = 1/2 sum_i S_i(VCTRL, A), S_i unit i's Cc in series with its C_eff
under the swing: the sizer's law (sizer/cost.tcl, varcost::unit_series,
given the swing), at the unit's drawn tap and width, from the unit's C-V
tables at that corner; A = a0 + a1 code + a2 VCTRL is the tank's swing a
side. model/fit.tcl fits A to the measured swings, tabulates each S_i on
0-1.6 V in 50 mV steps by five swings over the span of codes 0-7, and
solves C_fix, C_lsb and k by linear least squares, on 10 transients of
vco_top on the extracted core (codes 0-7 at 0.9 V; the code nearest
2.25 GHz at 0.3 and 1.5 V). Six more transients, never fitted (code 0 at
0.3 V, code 7 at 1.5 V, the mid code at 0.6 and 1.2 V, one more code each
at 1.2 and 0.6 V), are compared with the model run in Icarus.

**Figures** (`make model CORNER=...`, runs/model/CORNER.txt; largest
error at the check points, then at the fit points; swing in V):

| corner | err_pct | err_fit_pct | C_fix (pF) | C_lsb (pF) | k | A |
|---|---|---|---|---|---|---|
| tt | 0.318 | 0.217 | 1.8548 | 0.1258 | 0.9326 | 0.5087 -0.0154 code -0.0182 VCTRL |
| ss_1v62_100 | 0.316 | 0.241 | 1.9390 | 0.1458 | 0.9325 | 0.4712 -0.0175 code -0.0169 VCTRL |
| ss_1v62_m20 | 0.431 | 0.274 | 1.8372 | 0.1524 | 0.9786 | 0.5274 -0.0220 code -0.0230 VCTRL |
| ff_1v98_m20 | 0.235 | 0.124 | 1.7981 | 0.1060 | 0.9258 | 0.5270 -0.0124 code -0.0185 VCTRL |

The fit's residuals have one shape at every corner: codes 0 and 7 read
0.1-0.3% high, the middle codes 0.05-0.15% low: the bank's step is not
the same at every code (its switches' parasitics), while the equation
takes one C_lsb. The largest error, +0.43% at ss_1v62_m20, code 0,
VCTRL 0.3 V, is that shape at its extreme. A C_lsb per bit would take it
out, with five unknowns on ten points; not needed for the 1% row.

**On the array of commit ba8a1d3** (`make model CORNER=...` at the five
locked corners; the table above is of the earlier array): err_pct 0.354,
0.341, 0.479, 0.280 and 0.163% (tt, ss_1v62_100, ss_1v62_m20, ff_1v98_m20,
ff_1v62_100), err_fit_pct 0.205, 0.226, 0.265, 0.120 and 0.071%. The
residuals keep their shape; the largest is again code 0 at VCTRL 0.3 V,
ss_1v62_m20 (+0.479%). The parameters are in the datasheet, Section 11
("The model").

**Against the transistors' full sweep** (`tclsh model/against_sweep.tcl
runs/model/table_tt.txt runs/kvco/tt.csv`, runs/model/sweep_tt.txt; the
sweep is `make kvco CORNER=tt` on the extracted core of commit 222c497,
no netlist change since):

```
# tclsh model/against_sweep.tcl runs/model/table_tt.txt runs/kvco/tt.csv
# code, KVCO ratio (transistors, model), largest frequency error (%), largest KVCO step difference (MHz/V)
code 0  ratio 1.447 1.351  f_err 0.289%  kvco_diff 8.3 MHz/V
code 1  ratio 1.530 1.430  f_err 0.104%  kvco_diff 6.2 MHz/V
code 2  ratio 1.621 1.519  f_err 0.083%  kvco_diff 4.3 MHz/V
code 3  ratio 1.715 1.617  f_err 0.160%  kvco_diff 2.8 MHz/V
code 4  ratio 1.822 1.729  f_err 0.158%  kvco_diff 3.9 MHz/V
code 5  ratio 1.936 1.849  f_err 0.134%  kvco_diff 5.2 MHz/V
code 6  ratio 2.070 1.983  f_err 0.135%  kvco_diff 6.0 MHz/V
code 7  ratio 2.223 2.132  f_err 0.219%  kvco_diff 6.5 MHz/V
```

The model follows the ratio's rise with the code and reads it 0.05-0.13
low; its KVCO steps lie within 8.3 MHz/V of the transistors' (of 40-130
MHz/V). Loop-gain figures for a PLL design are the model's to that
accuracy; the `kvco` bench's are the transistors'.

**Reading economy.** The model's transients run vco_top (the buffers and
flops included: the model's fault swaps bits where vco_top connects the
core), 2.2 times slower a step than the frequency benches' tank. To stay
inside CI's CPU budget the model's deck sets two knobs of
benches/reading.inc that the other benches leave off: refining passes stop
at a 5 mV residual (rd_res; 0.5 mV elsewhere), and after the first job the
tank starts at the last reading's common mode with no pass 0 (rd_cm).
Readings settle for 25 ns (35 ns in `tuning`). At tt this read every point
within 0.01% of the same deck with the benches' settings (35 ns, 0.5 mV)
and took 4.1 minutes of CPU against 8.1 (build/model runs at tt, not kept).

**The planted fault.** B0 and B2 swapped where vco_top connects the core
(tests/faults/band_bits_swapped.patch), on a copy of the tree through
model/run.sh at tt: err_pct 5.53%, err_fit_pct 7.32% (the same with
the first model and with this one, refitted on the same transients).

**Design failures of the model.**
- *Settling.* What failed: readings settled for 20 ns; code 6 at 0.9 V at
  tt did not settle (its amplitude moved by more than 1% across the
  reading) and the fit stopped. Fix: 25 ns.
- *Time step.* What failed: readings at a 10 ps step (the passes') read
  every frequency 0.09-0.13% low against 5 ps. Cause: the trapezoidal
  rule's frequency warping, about (w h)^2/12 at 2-2.5 GHz. Fix: 5 ps.
- *KVCO across codes.* What failed: the first model took one swing a
  corner (code 3's, sizer/settings.tcl), and its KVCO ratio was
  1.582-1.611 at every code at tt, against 1.447 (code 0) to 2.223
  (code 7) for the transistors, while its frequency held within 0.32%
  (found comparing records for the datasheet). Cause: the tank's swing
  falls from code 0 to code 7 (1.96 against 1.53 V pp at tt); a smaller
  swing sharpens each unit's C_eff, so the dips and peaks of KVCO grow
  with the code. Fix: the swing as a function of code and control, fitted
  to each transient's swing, and the units' tables over it; the ratio
  now follows the code (above), and err_pct fell from 0.346 / 0.324 /
  0.659 / 0.260% to the figures above.

### EB-PSO against plain PSO, and its readings near gbest (T8)

**EB-PSO is no faster than plain PSO here (a finding, not a failure).**
`tclsh sizer/compare.tcl runs/sizer/convergence.txt`: on x squared (seeds
1-20) the mean converged iteration is 29.4 for EB-PSO against 26.4 for the
same swarm with zeta1 = zeta2 = 1 (medians 27.0 and 27.5); on the varactor
cost at tt (seeds 1-5) 95.2 against 95.2, with best costs 1.155-1.171
for both (the second recording, on the C-V table made with the kit's
ngspice start-up file; the first read 92.6 against 94.0). The paper's faster convergence did not reproduce in these runs. The
algorithm's choices where the paper is loose are in "The sizer" below.

**EB-PSO near gbest: the paper's two readings (T8).** Algorithm 1 and eq. (7)
of "An Error Bound Particle Swarm Optimization for Analog Circuit Sizing" set
zeta2 to its minimum (0) once the global error is within alpha2, which drops
the pull towards gbest; its abstract and the last paragraph of Section III
hold zeta2 at its maximum (1) there. `tclsh sizer/readings.tcl -varactor all
runs/size/readings.txt` runs both with the sizer's options (seeds 1-10 on the
test functions, 1-5 on the varactor cost; 100 iterations; median final cost,
mean converged iteration):

| case | z2min (Algorithm 1) | z2max (abstract, Section III) | plain PSO |
|---|---|---|---|
| x squared on [-5, 5] | 2.6e-12, 29.8 | 2.1e-11, 45.2 | 2.2e-11, 30.4 |
| Rosenbrock, 10 variables | 9.07, 97.1 | 6.85, 99.0 | 9.48, 97.4 |
| shifted ellipsoid, 12 variables | 129.4, 99.6 | 16.0, 99.6 | 27.5, 98.7 |
| varactor cost, all corners, 11 variables | 1.599, 98.4 | 1.598, 92.2 | 1.598, 88.6 |

Chosen: z2max (option -zeta2near text, the default): far lower costs on both
cases of ten or more variables, the same on the varactor cost, where it
settles earlier (3 of 5 seeds still improving after iteration 90 against 5
of 5); on x squared both reach 1e-3 on every seed. The option takes
"algorithm" or "text"; any other value fails with a message naming both.

## Phase-noise estimate (findings R9, T7)

ngspice has no periodic noise analysis: the `pnoise` bench
(benches/pnoise.sh, benches/pnoise.sp, benches/pnoise.tcl) gives an estimate
from `.noise`, and labels the figure and each term an estimate, in the
figure's line and in the log. vco_top with the extracted core, code 3, VCTRL
0.9 V, IREF 100 uA, at 1 MHz offset; CPU 57-79 s a corner with `make
pnoise`, 66-98 s under `signoff sim` on the shared machine.

**Operating point.** `.noise` runs about the balanced DC point of the
enabled VCO (OUTP = OUTN; 1.053 V at tt), each gate pair at its tap, the
mirror gate at its DC (0.668 V at tt). The bench fails unless the two tank
nodes agree within 1 mV.

**Tank term (Leeson).** L_tank = 2 F k T / P_s (1 + (f0 / (2 Q df))^2). A
.noise run across the tank from a 1 A differential probe gives |Z|^2 (output
over input noise) and each source's share, at 2.05 to 2.45 GHz in 0.1 GHz
steps, taken at f0; the loss sources (the inductor's series resistance, the
varactor array, the band bank) give 4 k T / R_p, so R_p = 4 k T |Z|^2 /
S_v,loss and Q = R_p / (2 pi f0 L). F = 1 + (S_v,active / S_v,loss) G_p /
G_m: the active devices' noise at the balanced point (the gm pairs' channel
noise, nearly all of it), scaled by G_p / G_m, since in steady state the
pair's average negative conductance equals the tank's loss (G_m from an `ac`
run: G_p - Re(1/Z)). At the balanced point alone F reads 5.97 at tt, which
would count the pair at four times its time-averaged conductance. P_s = A^2
/ (2 R_p), A half the differential peak-to-peak of the settled readings. The
tail's noise near f0 and 2 f0 (its up-conversion in the switching pair) is
left out of F.

**FM terms.** Each source's K^2 S_v / (2 df^2) through one frequency node,
fm = KVCO (v(VCTRL) + sum sh_i (v(gp_i) + v(gn_i))/2) + K_I v(IREF), so that
correlated paths (R_b, the ladder and VREF reach several gates) add as
voltages. KVCO from two settled readings, VCTRL 0.85 and 0.95 V; sh_i, unit
i's share, from the sizer's law (model/fit.tcl's S_i = (W_i/W_u) S_u(tap_i,
VCTRL)): sh_i = (dS_i/dtap) / sum_j (dS_j/dVCTRL), both derivatives taken
from the law, not assumed equal (KVCO < 0, so a gate's K_i = sh_i KVCO is
positive where sh_i < 0). At tt sh_i is -0.197, -0.170, -0.378, -0.120,
+0.003, +0.010 (units 0-5), summing to -0.85: the rest of KVCO is VCTRL's
own pull on the units whose n-well sits on VDD (V_SB moves with VCTRL); at
ss_1v62_m20 units 0-1 hold -0.49 and -0.40. K_I is the frequency's
sensitivity to the mirror gate, from a third reading with IREF 110 uA and
the gate's DC in both: -1229 MHz/V at tt (-0.77 MHz per uA of IREF). The
estimate counts a gate pair's common mode only: for a linear, symmetric tank
the differential part moves the capacitance to second order (the two sides'
units move in opposite directions). Checked, it does not hold: a scratch run
of five readings at tt (runs/pnoise/gate_pair.sp and .txt) moved f by
+0.190, -0.204 and +0.097 MHz for +10, -10 and +5 mV of unit 2's
differential, odd and linear, first order at 19.7 MHz/V; +10 mV of its
common mode moved it by +0.352 MHz, 35.2 MHz/V, where the law's share gives
24.8. The R_b terms may then read low, by about 1.2 dB from the differential
part (each R_b sits on one side) and 3 dB from the share at unit 2; the
tail's term, which dominates, takes no share. Not mended: a differential law
per unit is open. The tail's 20 output units' own drain noise is not seen at
the mirror gate and is left out (1/20 of the reference unit's mirrored noise
in power). The noise runs come before the readings ("A failing op" below),
when KVCO and K_I are not known yet, so the bench runs three frequency nodes
(fma: VCTRL and the gates weighted by sh_i; fmb: the mirror gate; fmc: their
sum) and rebuilds each source's share of S_f: KVCO^2 A + K_I^2 B + KVCO K_I
(C - A - B), correlations kept.

**Solver.** ngspice's default sparse solver (the log names it); KLU, which
breaks `.noise` here, is never set.

**Poly resistors.** res_high_po makes noise in `.noise`: its body and head
resistors appear as sources (R_b of unit 0: 2.93e-2 Hz^2/Hz of S_f at tt;
the ladder 7.76e-2), and the log prints the check.

**Figures** (`make pnoise CORNER=C`, which runs benches/pnoise.sh C
build/pnoise/C on the extraction of `make pex`; recorded in
runs/pnoise/C.txt; `signoff sim signoff/vco.toml pnoise --corner C
--samples 0` reads the same). Terms in dBc/Hz at 1 MHz, all estimates:

| term | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 |
|---|---|---|---|---|
| f0 (GHz), KVCO (MHz/V) | 2.245, 65.5 | 2.180, 69.1 | 2.221, 87.6 | 2.300, 65.2 |
| K_I at the mirror gate (MHz/V) | -1229 | -879 | -148 | -1751 |
| swing A (V), R_p (Ohm), Q, F | 0.894, 266, 9.45, 2.25 | 0.807, 248, 9.05, 2.30 | 0.883, 259, 9.28, 2.14 | 0.948, 283, 9.78, 2.26 |
| tank (Leeson) | -127.6 | -125.8 | -128.5 | -128.6 |
| tail (mirror gate) | **-104.4** | **-106.4** | -123.3 | **-101.9** |
| control source, 10 kOhm | -124.8 | -123.4 | -123.1 | -125.5 |
| R_b, largest unit | -132.6 (2) | -130.4 (2) | -128.5 (0) | -132.7 (2) |
| ladder | -134.1 | -131.7 | -144.3 | -134.3 |
| VREF, the bench's 100 Ohm | -157.1 | -155.2 | -182.7 | -156.5 |
| VREF at the budget, 6.9 nV/rtHz | -142.5 | -141.5 | -167.4 | -141.2 |
| all FM | -104.3 | -106.2 | -119.2 | -101.8 |
| **l_1mhz_dbc** | **-104.3** | **-106.2** | **-118.7** | **-101.8** |

The stretch row (-115 dBc/Hz) is met at ss_1v62_m20 only. The FM terms
dominate at every corner. At tt, ss_1v62_100 and ff_1v98_m20 one source
does: the tail mirror's reference unit XMR (98.8% of S_f at tt; its flicker
noise about 57% of that at 1 MHz, its channel thermal noise the rest). At
ss_1v62_m20 the control source (41%) and XMR (39%) share it. XMR's noise at
the mirror gate (7 nV/rtHz at tt) is mirrored twenty times into the tail;
the tank's swing follows the tail current (IREF +10%: swing +6.5% at tt),
and the varactors' large-signal capacitance follows the swing: AM to FM. At
ss_1v62_m20 the starved tail (R2) and the units there (units 0-1, on VCTRL,
carry most of KVCO) give K_I one eighth of tt's. The R_b, ladder, VREF and
control terms sit under the hand estimate of T7 (-118, -119) because KVCO at
code 3 is 65-88 MHz/V, not 128, and each unit holds a share of it.

**On the array of commit ba8a1d3** (`make pnoise CORNER=...` at the five
locked corners; the table above is of the earlier array): l_1mhz_dbc
-104.3, -106.0, -116.5, -102.0 and -103.6 dBc/Hz (tt, ss_1v62_100,
ss_1v62_m20, ff_1v98_m20, ff_1v62_100). KVCO at code 3 is 94-122 MHz/V
where it was 65-88, which raises the control, R_b and ladder terms by
0.7-7.6 dB (the control term by 20 log of the KVCO ratio, ~3 dB); the
tail term, which takes no share, moves by at most 2.3 dB. The stretch
row is met at ss_1v62_m20 only, by 1.5 dB where it was 3.7, the control
source (44%) and XMR (38%) sharing S_f there; at the other four corners
XMR holds 94.6-98.7% of it. The terms are in the datasheet, Section 10
("Phase noise").

What would lower it: filtering the mirror gate, not the varactor bias. The
output units' gates (~8.6 pF) behind ~190 kOhm of res_high_po (~200 um of
0.35 um) from XMR's gate put a pole at 100 kHz, 20 dB at 1 MHz, which brings
the tail term under -120 at tt and ff_1v98_m20; the enable kick on those
gates (T5) would then recover in R C ~ 1.6 us, not through 1/g_m, so the
filter needs a bypass during enable or the charge cancel matched more
closely, and `startup` and `stress` run again. A longer, wider reference
unit takes off the flicker part (at most ~3.7 dB at tt). Less swing
dependence of the varactors' capacitance would lower K_I itself. The same
path carries a real reference's noise, which the bench's ideal IREF leaves
out: for IREF's own term to stay 10 dB under the row, IREF needs at most
about 1 pA/rtHz at 1 MHz (1.0 at tt, 0.78 MHz/uA; 0.8 at ff_1v98_m20, 0.99
MHz/uA), an operating condition for the datasheet. Not changed here: the
circuit is not this bench's part.

**A failing op (ff_1v98_m20).** The first cut ran the noise point's `op` and
the `.noise` runs after the three readings; at ff_1v98_m20 the `.noise`
run's own operating point failed (gmin and source stepping) and fell back to
a transient op, still running after 3 minutes (an oscillator has no steady
DC state); at ss_1v62_100 the op of a reading failed the same way. Cause:
Newton's method reaches the enabled VCO's balanced point (an unstable
equilibrium) there only by source stepping, and the stepping failed at the
default gmin of 1e-12 S. Fix: the noise runs come first, at gmin 1e-10 S
(only for them: the readings run at the default), and a `.nodeset` puts both
tank nodes at 0.6 VDD, near the balanced point (0.59-0.61 VDD at tt and
ff_1v98_m20). All four corners then run with no transient op.

**A split log line (ff_1v98_m20).** Under `signoff sim` the report stopped
at ff_1v98_m20 with a noise source missing from one of the three FM runs:
ngspice's stepping messages, written unbuffered into the same file as its
buffered printed lines, had cut a line in two. Fix: the messages go to their
own file (pnoise.err); a source missing from any run still fails the bench.

## The sizer

The EB-PSO sizer of the varactor array (`make size`; sizer/). The
architecture, section "Sizer", gives the algorithm and the cost; this
section holds what the sources leave out: the choices where the paper is
loose, the sizer's bad inputs, and the runs behind its settings.

**EB-PSO where the paper is loose.** sizer/ebpso.tcl follows "An Error
Bound Particle Swarm Optimization for Analog Circuit Sizing", Algorithm 1
with eq. (2), (6) and (7), decided as follows:
- Errors: e1 = pbest - x and e2 = gbest - x per particle, each component
  over its variable's span (hi - lo); |e| is the largest component.
- Weights: if |e2| > alpha2, z2 = z2max e^(-k/N) and z1 = z1min; else if
  |e1| > alpha1, z1 = z1max - (z1max - z1min) e^(-k/N) and z2 = z2near;
  else z1 = z1max, z2 = z2near. z2near is z2max (`-zeta2near text`, the
  default; "EB-PSO near gbest" below) or z2min (`algorithm`). k counts the
  velocity updates from 0 to N - 1. Each zeta is held inside its own [min,
  max], as the abstract says ("vary exponentially, within the bounds"): at
  the defaults this never acts (z2max e^(-k/N) >= 0.37 > z2min = 0), and
  with `-zeta1 {1 1} -zeta2 {1 1}` it gives z1 = z2 = 1, plain PSO (eq. 1)
  with the same swarm, seed and damping, and no switch of its own.
- Motion: v = w v + z1 c1 r1 (pbest - x) + z2 c2 r2 (gbest - x), r1 and r2
  drawn per component; |v_i| <= vmax span_i; x = x + v, clamped to [lo,
  hi], and a clamped component's velocity set to zero (the wall absorbs
  it, so the particle does not keep pressing on it). w starts at `-w` and
  is multiplied by `-wdamp` after each iteration.
- Start: positions uniform in the bounds, velocities uniform in +-vmax span
  (the paper: "uniform random velocity and position").
- Best points: gbest starts at +Inf and moves only on a strictly lower
  cost, so the point kept does not depend on the order in which costs
  arrive, and a NaN never becomes gbest (in Tcl, NaN < x and x < NaN are
  both false: a NaN gbest would freeze); pbest alike. A non-numeric or
  non-finite cost counts as +Inf; if every cost is, there is no best point:
  an error.
- Random numbers: the file's own generator (drand48's 48-bit linear
  congruential one), seeded by `-seed`, so a run neither depends on nor
  disturbs Tcl's rand().
- "converged": the first index of the gbest history from which every later
  entry stays within tol x max(1, |final cost|) of the final cost.

**Bad bounds and cost return codes.** What failed: bounds
-1e308 and 1e308 passed the checks (each finite), the span overflowed to
Inf, the cost was called twice at non-finite points, and the run ended in
a bare "domain error" naming nothing; a bound entry that was empty or not a
list gave "a bound entry has no variable name" or Tcl's own "unmatched open
brace in list", with no index; a cost ending with `return -code break`
(continue, return, any code but ok and error) gave 'key "-errorcode" not
known in dictionary', and an error of the cost gave the point's values
without their names. Cause: the bounds were checked value by value, never
as a span or as a list of three, and the cost's catch read an error code
that only errors carry. Fix: ebpso::minimize refuses, before any cost
call, a bound entry that is not a list of three (named by its index from 0
and its text) and a bound or span that is not finite (named by its
variable); a cost ending with any code but ok and error is an error naming
the code and the point (name = value); an error of the cost keeps its
error code and names the point. Cases in tests/test_ebpso.tcl (`make
test-sizer`); all four failed before the fix (commit 554e02b) and pass
after it.

**Settings' figures.** The runs behind sizer/settings.tcl's values that
other notes do not give:
- Cmax, the unit's largest small-signal C per um of width: 2.928 fF/um
  (pfet_01v8_lvt, n-well on VDD, ff_1v98_m20; `make cv`,
  runs/cv/reach.csv), 2.934 fF/um over the wider gate range of a 0.45 V
  swing (-0.45 to 1.65 V; runs/cv/reach_wellvc.csv), so Cc/Cmax is still 5
  x 0.89 x 2.93/2.934 = 4.44 at the low cap corner; with the n-well on
  VCTRL, 1 um fingers: 2.944 fF/um at ff_1v98_m20 (gate -0.45 to 1.65 V,
  VCTRL 0.3 to 1.5 V; the same record). The settings take 2.93 and 2.95.
- Units with the n-well on VCTRL, tied to source and drain: no body effect,
  so from a 0 V tap they reach VCTRL 0.17-0.42 V against 0.40-0.63 V over
  the four corners (`make cv`, runs/cv/reach_wellvc.csv), with a higher
  C_min (0.79 against 0.51 fF/um at tt) and the n-well's junction on VCTRL.
  Their own C-V table holds the gate's excursions above VCTRL (the
  accumulation side, which `make size` prints). Two such units: "KVCO
  ratio: the lowest units' n-well on VCTRL" below; their 1 um fingers and
  unit 0's tap on VSS: "KVCO ratio, attempt 4" below.
- R_b's share of the tank's loss: 25 kOhm (after "R_b too small" below).
  The settings file's former comment gave, for the sizes of well_vctrl = 2,
  the whole array at 2.86% (tt) and 3.18% (ff_1v98_m20), R_b 2.3% and 2.6%
  of it by difference with R_b opened (units' own loss 0.57% and 0.56%),
  and 2.69% for R_b with the hand sizes at ff_1v98_m20; the run of those
  figures is not kept. The recorded one, on the array of `make size
  CORNER=tt` (runs/cv/cv_array_check.txt, `sim/cv.sh run cv_array CORNER`):
  R_b 2.01-2.64% at VCTRL 0.3 V over the four corners, under the 3% budget
  of R_b and ladder. R_b's share hardly moves with the sizes: each gate
  swings Cc/(Cc + C) = 0.83-0.97 of the tank's swing whatever its width.
  The ladder carries no differential current: the P and N units of one
  offset share a tap and swing in opposite phase.

## Design failures

### Make targets and tools

**Make targets outside the kit's ngspice mode.** `make kvco CORNER=tt` read
2.5247 GHz at code 0, VCTRL 0.3 V, where the `tuning` bench of the whole CI
run read 2.5204 GHz on the same netlists: every point 0.1-0.2% apart, more
than the benches' 0.1 MHz step accuracy allows between two tools. Cause:
`signoff` runs ngspice with the kit's start-up settings (ngbehavior=hsa: W
is a multi-finger device's total width, and the model bin is chosen per
finger), and the decks of the make targets (sim/run_deck.sh, sim/cv.sh,
sim/headroom.sh, sim/buffer_check.sh) ran without them, so every nf > 1
device (the gm pairs, the tail, the band-bank switches, the 2-finger
varactor unit of the sizer's C-V table) was modelled from other bins. One
deck run both ways in a scratch folder gave 2.52472 and 2.52035 GHz. Fix:
sim/rundir.sh makes each run folder with the corner's header and the kit's
own start-up file (libs.tech/ngspice/spinit) as .spiceinit, and all four
scripts use it. Recorded again with it: `make cv` (R1; reach moved by at
most 11 mV), `make headroom` and the gm_osc / gm_push records (R2; loop
gain at ss_1v62_100 2.81 to 2.75), `make kvco CORNER=tt`, and `make size
CORNER=tt`, which from the corrected C-V table returned a different array
(see "KVCO ratio" below), re-centred by the fixed MIM pair. `make tank`
failed on a relative run folder (the header's include path); run_deck.sh
now makes the folder absolute. The records under runs/size other than
final_tt.txt were made before this fix.

**`make kvco` on the schematic core, four runs at a time.** `make kvco`
simulated the schematic core (spice/vco_core.spice, no wiring capacitance)
while sign-off simulates the extraction, and ran eight decks, one a code,
four at a time: over the two ngspice processes that a worker runs on this
machine. Cause: sim/run_deck.sh included every block of spice/, and the
extraction's inner nets are flat (xcore.xvar_gp0 where the schematic has
xcore.xvar.gp0), so the settled reading's probes and starts could not reach
them. Fix: `make kvco` builds the extraction (`make pex`) and runs one
deck, one queue of 104 settled readings (benches/reading.inc), through
`sim/run_deck.sh -x build/pex/vco_core.spice`, which writes the benches'
includes inline and maps each xcore.xBLOCK.NET onto xcore.xBLOCK_NET. Two
of its jobs run alone at tt (a scratch copy of sim/kvco_sweep.sp with two
jobs) read 2.29846 GHz (code 3, VCTRL 0.3 V) and 2.42678 GHz (code 0,
0.9 V), the digits of a `signoff sim signoff/vco.toml kvco --corner tt` run
on the extraction. The whole sweep (`nice make kvco CORNER=tt` on commit
222c497, runs/kvco/tt.csv; 1486 s wall, 1476 s CPU, one ngspice process)
reads code 3 at all 13 points as that `kvco` run does (2.29846 to 2.18964
GHz), code 0 at VCTRL 0.3 V 2.49087 GHz and code 7 at 1.5 V 1.9998 GHz,
the `tuning` ends of the whole CI run at tt (2.491 and 2.000 GHz).

**`make kvco` in one process.** The sweep of commit 222c497 took 1486 s
wall, 1476 s CPU at tt: too long for a daily target (5 minutes on the
machine's 8 cores). Cause: all 104 readings in one queue, one ngspice run
on one core. Fix: sim/kvco_sweep.sh splits the queue by whole codes over
JOBS workers (default `nproc`, at most 8), one ngspice run each in
build/kvco/CORNER/wN; jobs keep their numbers, and a failed worker or a
reading printed other than once fails the command with no table. A job
hands the next only the start of its tank's common mode in pass 0 (the
last reading's; 0.7 VDD for a queue's first job), so a worker's first job,
always VCTRL 0.3 V, starts there at 0.7 VDD. At tt on commit 4c2881b, JOBS=2
and JOBS=8 gave all 104 readings equal to the one-process run of the deck
of commit 003e1d9 (run again with its common modes also printed: 3715 s
wall, 3617 s CPU, load average 6.7-14.6) and to runs/kvco/tt.csv of
222c497, to the 6 printed digits: largest difference 0 GHz, 0 MHz/V.
With 8 workers: 837 s wall, 3766 s CPU, the 8 cores shared with other
runs (load average 9.3-18.9); 5 minutes not met there (each worker had
about half a core).

**`make cv` without a corner.** It called sim/cv.sh with no argument, which
printed its usage and exited 2. Fix: no argument means all corners.

**`make plots` drew four of five corners.** With ff_1v62_100 in its
corner list, docs/plots.py still laid out a 2 x 2 grid, and zip() over
its four panels dropped the fifth corner with no message (found drawing
the plots at five corners on commit ba8a1d3). Its KVCO panels also took
max/min from the table's rounded steps (1.469 at ff_1v62_100 against the
table's 1.471). Fix: a 3 x 2 grid with the spare panel off, x labels
under each column's last panel, a stop when the corners outnumber the
panels, and the table's own ratio line in each KVCO title.

**Sizer settings overwritten on source.** The first `size.tcl -wellvc` run
changed nothing: each sourced file reloaded settings.tcl and reset the value.
Fix: the override is applied after all the sources.

### Tail

**Tail mirror ratio.** A plain diode-connected 1:20 mirror of 80/1 um units
gave 20 x 0.95-0.98 at the output's working V_DS (0.24-0.5 V) and 0.91 at
0.15 V (scratch sweeps at the four corners). Cause: past the knee the
current still rises ~6% per 0.3 V (DIBL), at L = 1 and 2 um alike, and the
reference sat at V_DS = V_GS. Fix: RDS, 3.45 kOhm of res_high_po in the
diode connection, sets the reference's V_DS to 0.26-0.33 V, next to the
outputs'; the tail is then within +0.4 to +1.7% of 2.0 mA at the three
saturated corners (sim/headroom.sp).

**Tail overshoot at enable (T5).** With EN low the output units sit at
V_DS = 0; when the switch closes their channel charge kicks the mirror gate
up 70-80 mV, and the tail peaked at 3.5-5.1 mA, within 5% of 2 mA only 18-25
ns after EN (`make headroom`: tail_peak_ma 4.38 / 3.47 / 1.01 / 5.09 at tt /
ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20, settle5_ns 19.7 / 25.0 / 0.7 /
17.8). It swelled the tank's swing at enable (+0.19 V at unit 0's gate, tt,
`stress`). A ~0.5 pF capacitor driven by the inverted EN left a 3 mA peak
and a dip to 1.3 mA (a scratch run, not kept): a linear capacitor does not
track the channel charge. Fix: four units equal to the output units, as MOS
capacitors with source and drain on an inverted EN (20/10 um inverter in
the tail), take the charge back on the same edge: tail_peak_ma 2.01 / 2.14 /
0.97 / 2.08, settle5_ns 0.5-1.1 (`make headroom`, runs/headroom/headroom.txt).
The 40-50 ns mean reads 1.997 / 1.982 / 0.967 / 2.030 mA against 2.003 /
2.005 / 0.970 / 2.032 before (-0.3 to -1.1%, inside the tail's +-5%; its
cause is not found yet). In the whole VCO the mirror gate's kick at enable fell from
+75 to +14 mV at ff_1v98_m20 with the tank held near its running level
(scratch run, see "The enable step: window"), and to +48 to +54 mV with the
tank at VDD while disabled, as now (`stress`), where the tail's drain rises
further at enable. Unit 0 at tt then reads 2.114 V against 2.302 V. What
the overshoot bought is given back in start-up: 6.88 / 8.77 / 15.7 / 5.11 ns
against 2.74 / 3.92 / 10.4 / 2.13 ns (`signoff sim signoff/vco.toml startup
--corner C`; the row is 50 ns); `current` is met at the four corners (idle
2.57-3.71 mA, disabled 1.88-2.94 uA).

### Enable and device stress

**Device stress through enable (T1, T5, P1, P2).** The `stress`
bench failed at all four corners before the enable block (runs/stress/before.txt:
`signoff sim signoff/vco.toml stress --corner C`, commit 0a0b50c):

| corner | vmax_v | set by | vfwd_v | unit 0, enable / held | band switch at code 7, enable / held |
|---|---|---|---|---|---|
| tt | 2.303 V | XSW2 V_GS, code 7 | 0.503 V | 2.302 / 1.802 V | 2.303 / 1.800 V |
| ss_1v62_100 | 2.284 V | unit 0 V_SG, code 0 | 0.453 V | 2.284 / 1.801 V | 2.073 / 1.620 V |
| ss_1v62_m20 | 2.274 V | unit 0 V_SG, code 0 | 0.498 V | 2.274 / 1.880 V | 2.118 / 1.620 V |
| ff_1v98_m20 | 2.477 V | XSW2 V_GD, code 7 | 0.497 V | 2.298 / 1.818 V | 2.477 / 1.980 V |

Cause: with EN low the tank sits at 1.52-1.96 V (VDD less a leakage drop);
running, its common mode is 0.89-1.42 V, so enable drops it by 0.49-0.63 V
within ~5 ns while the tail overshoots. The MIMs carry the drop onto every
varactor gate (they recover through R_b in ~50 ns) and onto the band bank's
switch nodes, which at code 7 are clamped at -0.45 to -0.50 V by their
junctions and recover in ~0.6 us (an estimate: ~200 kOhm, ~2.8 pF at bit
2). Held (EN high from the operating point), every figure is within 1.98 V
and no junction is forward by more than 12 mV. With the tail's overshoot fixed
(see above; runs/stress/tailfix.txt, the same commands) the figures are
2.265 / 2.092 / 2.137 / 2.441 V and 0.465 / 0.422 / 0.490 / 0.461 V (tt /
ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20): the step alone still breaks both
rows.
Fix: the enable block ("The enable block" below).
The bench steps at most 10 ps (T/40 at 2.5 GHz) and reads each peak over
hundreds of cycles at a drifting sample phase: every device's peak is
within 2 mV of a 5 ps run at tt, and 20 ps runs are no faster.

**The enable step: window (T1, P1).** From the `stress` logs of
runs/stress/before.txt (the bias nodes' excursions), per unit and switch:
- Units 0 and 1 (taps 26 and 53 mV) carry the rule. At VCTRL 1.5 V a gate
  may go 0.58 V plus its tap below its tap. The steady swing below the gate's
  mean (held case) is 0.39-0.48 V at code 0, 0.27-0.33 V at code 7; the
  enable case takes the gates 1.04-1.15 V below their taps at VCTRL 1.5 V
  (~0.87 of the step through Cc, and the overshoot's larger swing); VCTRL dips
  through the decoupling, so the units read 2.25-2.30 V against 1.77-1.88 V
  held. Settled, unit 0 reads about 1.88-1.94 V (an estimate: midway
  between the two cases' ends), 0.14 V (ss_1v62_m20) to 0.20 V under the
  limit.
- Units 2-5 (taps 0.51-1.13 V) read at most 1.82 V in the enable case and
  1.63 V held (unit 5 at VCTRL 0.3 V, gate above the channel): inside the
  window at every corner, enable step included.
- Band switches, code 7 (on): sources and drains at 0 V; any drop of the
  switch nodes adds to V_GS = VDD, so at ff_1v98_m20 a drop of 0.1 V breaks
  the rule and one of 0.3 V forward-biases the junctions. Code 0 (off): the
  nodes sit on 0.6 VDD; the step pulls them down (less stress), an upward
  step of 0.2 V (the held case) reads 1.52-1.82 V.
What each lever buys: removing the step brings the enable figures to the
held ones (unit 0 <= 1.88 V, switches <= VDD), and is the only lever for the
switches at code 7 short of a low-resistance path on their nodes. The
tail's overshoot adds ~0.2 V of gate excursion at enable (the remaining
excess once the step is gone, below). The settled margin of units 0 and 1
(0.14-0.20 V at VCTRL 1.5 V) is what the bottom of the array may spend on
more swing at its gates (reach at VCTRL 0.3 V moves ~1:1 with it); taps
can't go lower (tap 0 is 26 mV), and threshold levers (channel length,
well) move reach without oxide cost.
Scratch runs of the proposed hold (header on the pfet pair's sources, the
tank held at a replica of its running level while disabled; a copy of the
netlists under build/, run with sim/run_deck.sh): ss_1v62_m20 1.953 V /
0.119 V with a 4/2 um ENB inverter; ff_1v98_m20 2.361 / 0.381 V with it,
2.153 / 0.173 V with a 40/20 um one, 2.081 / 0.101 V with the header switched
before the tail; there unit 0 reads 2.038 V against 1.818 V held, the tail
overshoot's share. With the tail's charge-cancelling units added as well:
1.881 / 0.081 V (tt), 1.881 / 0.115 V (ss_1v62_100), 1.865 / 0.055 V
(ss_1v62_m20), 2.052 / 0.072 V (ff_1v98_m20, the code-7 switch: VDD plus a
72 mV dip of its nodes). The change is a new block and bias path; it was
reviewed before it was built, and built with the review's faults fixed
("The enable block").

**The enable block (T1, P1, P2).** What failed: the
enable step (above). Cause: with EN low the pfet pair's sources sat on VDD
and nothing sank current, so the tank floated to 1.52-1.96 V and dropped
0.49-0.63 V at enable. Fix: `vco_enable` (spice/vco_enable.spice), a block
of vco_core: a header XMH (pfet_01v8 1920/0.25 um) puts the pair's sources
on a net VP, off with EN low; a 2/0.15 um pfet replica at 1-2 uA sets VH =
VDD - V_SG and two 1/0.15 um hold switches hold the tank at VH while
disabled; ENB (50 um nfet, 4 um pfet) turns the header on first, and END =
NOR(ENB, ENBF) turns the tail on one gate later and off at EN's fall, before
ENB's slow rise opens the header. The band bank's dividers went to twice
their resistance (640k/960k) to pay for the replica in the disabled current.
Held level against the running common mode (`stress` logs, below): tt
1.112 V against 1.21-1.25 V, ss_1v62_100 1.038 against 1.08-1.12,
ss_1v62_m20 0.786 against 0.87-1.00, ff_1v98_m20 1.250 against 1.38-1.41:
enable steps the tank up at every locked corner.
`stress` (runs/stress/after.txt; `signoff sim signoff/vco.toml stress
--corner C --samples 0`), vmax_v / vfwd_v: tt 1.868 / 0.068 V, ss_1v62_100
1.830 / 0.078 V, ss_1v62_m20 1.865 / 0.054 V, ff_1v98_m20 2.045 / 0.065 V
(the code-7 switch, VDD plus a 65 mV dip of its nodes ~0.5 ns after EN;
35 mV of margin). At two crossings (a scratch copy of sim/header.sh,
`sim/run_deck.sh x_ff_1v98_100_low benches/stress.sp`): ff_1v98_100 with
passives low 2.069 / 0.089 V (VH 1.497 V against 1.539 V running),
ff_1v62_100 high 1.852 / 0.095 V (VH 1.177 V against 1.174-1.184 V).
The review before it was built found seven faults (E1-E7); each, its fix,
and the run that shows it (the review's own runs used scratch copies of
the netlists; the runs here are of the committed ones):
- E1, the header's off leakage lifted VH at hot, fast corners (0.95 uA at
  L 0.15 um; VH 1.870 V against 1.547 V running at ff_1v98_100): header at
  L 0.25 um, W 1920 um for the same drop.
- E2, the code-7 switches at ff_1v98_100 over 2.08 V with the hold
  restored: the replica at about three times its current (XRREP 700 um) so
  VH sits below the running level at every corner, the ENB stage's pull-down
  at 50 um. ff_1v98_100 low now reads 2.069 V (above); the review's copy
  with the same sizes read 2.063 V.
- E3, the END driver (4/2 um) let END ride 0.1 V above VDD through XMSW's
  C_gd: END's pull-up is two series 32 um pfets (16 um alone). END's
  highest: 2.028 V at ff_1v98_m20 (`stress`), its pfet's drain junction
  forward 0.046 V.
- E4, the disable order: END is the NOR of ENB and a fast copy ENBF, so the
  tail turns off first. That alone was not enough: at disable the tank rings
  down for ~4 ns, and a header opening within ~0.3 ns (ENB pull-up 100 um)
  let the ring and the header's gate kick pump VP above VDD, the pair's
  source junction forward 0.226 V (EN toggled at ff_1v98_m20, scratch deck
  `stress` with EN high 1-41 ns and 51-91 ns). With ENB's pull-up at 4 um the
  header opens over ~5 ns: 0.092 V. A slower header turn-off costs
  nothing: the tail is already off. The residue is the header's gate
  kick into the floating VP (VP 0.07 V over VDD ~6 ns after EN's fall;
  scratch deck of the disable edge). Run with the committed netlist:
  `sim/run_deck.sh ff_1v98_m20 build/scratch/toggle.sp` (scratch deck).
- E5, the disabled current at code 0 over 10 uA at ff_1v98_27 (passives
  low): the dividers at twice their resistance, and `current` reads code 0
  as well as code 3 (the larger is idd_off_ua). `signoff sim
  signoff/vco.toml current --corner C --samples 0`: 5.03 / 4.14 / 3.86 /
  6.43 uA (tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20, code 0 the worst
  everywhere); at crossings (`sim/run_deck.sh X benches/current.sp` in the
  scratch copy) 7.13 uA at ff_1v98_27 low (10.09 in the review's run of the
  proposal) and 7.12 uA at tt_1v98_100. The bank's bias time constant
  doubles (~1.2 us): `stress` starts its held case from the operating point,
  so it does not see it; not run over a 1 us transient.
- E6, the disabled current at ff_1v98_100 (passives low) over 10 uA before
  the change (17.19 uA, the review), 13.86 uA with it: traced by block (a scratch deck with each block on its own
  supply ammeter, EN low, a 20 ns transient at x_ff_1v98_100_low): 13.86 uA
  at code 0 = the two clock buffers 7.43 uA, the band bank 4.04 uA (0.49 at
  code 7), vco_enable 2.39 uA, the rest under 0.01 uA. In each buffer the
  lvt pfet of INV2 (XM2P, off with VDD across it) leaks 2.94 uA, the
  feedback gate 0.65 uA, INV4 0.13 uA (operating point of one buffer, EN
  low). Open: the buffers' lvt devices (a decision of "Buffer gain at
  ss_1v62_m20") set it; ff_1v98_100 is a crossing, on the list for a fifth
  locked corner.
- E7, `stress` did not list every new device: every MOS of vco_enable is in
  its table (ENB's and END's nets saved; END's vector is `ven`).

**KVCO ratio with the header (open).** What failed: the ratio got worse
with the enable block: ss_1v62_m20 2.650 against 2.621 before, ff_1v98_m20
1.282 against 1.276, tt 1.258 against 1.256; ss_1v62_100 1.300 against 1.301
(`signoff sim signoff/vco.toml kvco --corner C --samples 0`;
runs/stress/after.txt). At ss_1v62_m20 the first step is -50.9 MHz/V
against -51.4 with the header shorted, the largest -134.8 against -134.6. Cause: the header's
impedance on VP at twice the oscillation frequency, not its DC drop. Scratch
copies of the netlist, `kvco` through sim/run_deck.sh at ss_1v62_m20 /
ff_1v98_m20: header shorted 2.621 / 1.274; header with VP held at AC ground
by an ideal 1 nF (DC drop kept) 2.621 / 1.275; header at twice the width
2.637 (ss_1v62_m20 only); the tail switch at 180 um (7 mV of headroom back
at the tail) 2.651; band-bank dividers as before 2.650. A 20 pF decoupling
capacitor VP to VDD (16 MIMs of 25 um, ~10^4 um2) gave 2.627 / 1.275, but
the code-7 switches' dip at enable deepened (not traced in waveforms; VP
then has ~20 pF to charge through the header as the tail turns on): `stress` 2.074 V at ff_1v98_m20
(6 mV of margin) and 1.891 V at tt; it was removed. The bench's VDD is an
ideal source, so it has no impedance at 2f; a supply with its pad and
package would put one in series with the pair's sources too (not run). Not
fixed: the lead's decision (a decoupling capacitor with the tail's turn-on
delayed until VP is up, a wider header, or the row as it stands).

### Varactor array and KVCO ratio

**R_b too small.** 20 kOhm bias resistors cost 3.1% of the tank's loss at
VCTRL 0.3 V, tt (sim/cv.sh run cv_array tt), over the 3% budget: a unit that
is off passes ~0.97 of the tank swing to its gate, not the 0.83 first
assumed. Fix: 25 kOhm (2.5% at tt, 2.9% at ff_1v98_m20).

**Ladder width.** A 0.35 um ladder's shortest drawable segment (0.5 um) is 88
mV of tap, which kept the lowest tap far from 0 V (the KVCO ratio of a unit
at 46 mV was ~12.6 against ~7.6 at 0 V, tt, in the sizer's model). Fix: the
ladder is res_high_po 1.41 um wide: its shortest segment is 24 mV.

**KVCO ratio: the lowest units' n-well on VCTRL.** With every n-well on VDD
the array's gain ratio stayed far above 2.0: no unit responds below VCTRL
~0.4 V from a 0 V tap (0.63 V at ss_1v62_m20), so the first 0.1 V step gets
only the lowest unit's tail. Cause: lvt's threshold plus ~0.15 V of body
effect from the well on VDD, and taps can't go below 0 V. Records (three
attempts, in order; the sizer's predictions of 1-3 come from C-V tables made
before the make targets used the kit's ngspice start-up file, the bench
figures from `signoff sim`, which always did):
1. hand sizes, wells on VDD: `signoff sim signoff/vco.toml kvco --corner tt`
   measured 3.63 at tt (steps -30 to -110 MHz/V; the sizer's model, with the
   first estimate A = 0.27 V, had predicted 8.8);
2. EB-PSO sizes, wells on VDD (`make size CORNER=tt` after C_fix and A came
   from `make tank`; runs/size/wellvc0_tt.txt): predicted 2.44 tt, 1.98
   ss_1v62_100, 14.7 ss_1v62_m20, 2.74 ff_1v98_m20; the `kvco` bench on a
   scratch copy with these sizes measured 3.07 at tt (steps -42 to -128
   MHz/V);
3. the two lowest units with body on source and drain (VCTRL), sized by
   EB-PSO at tt (runs/size/attempt3_tt.txt): predicted 1.19 tt, 1.30
   ss_1v62_100, 2.73 ss_1v62_m20, 1.35 ff_1v98_m20; the `kvco` bench
   measured 1.40 at tt (code 3, steps -74 to -103 MHz/V), 1.34 at
   ss_1v62_100, 1.44 at ff_1v98_m20 and 3.63 at ss_1v62_m20 (code 2, first
   step -31 MHz/V against -112 at most): the whole CI run of commit f5251dd.
Then the same sizing again, from the C-V table made with the kit's start-up
file (`make size CORNER=tt`, runs/size/final_tt.txt; the array of this
commit): predicted 1.17 tt, 1.29 ss_1v62_100, 2.57 ss_1v62_m20, 1.31
ff_1v98_m20. With the fixed MIM pair re-centred, `signoff sim signoff/vco.toml
kvco --corner C` at each corner measured 1.43 tt, 1.38 ss_1v62_100, 1.35
ff_1v98_m20 and 4.61 ss_1v62_m20 (code 3, first step -28 MHz/V against -128 at most).
The new array has ~20% more range per code (129 against 108 MHz at tt in the
model), so its largest step grew while the first step at ss_1v62_m20 did not:
that corner's ratio rose from 3.63 to 4.61. The array stays the sizer's
output, so that `make size CORNER=tt` reproduces it; 3.63 is the best figure
measured, with attempt 3's sizes. `make size CORNER=all` (the worst corner,
runs in a scratch copy, not kept) predicted 2.40 at ss_1v62_m20 but 1.54 tt
and 1.84 ff_1v98_m20, over the stretch row where tt sizing stays under it.
The sizer's model reads low against the bench (2.44 against 3.07, 1.17
against 1.43, 2.57 against 4.61 at ss_1v62_m20): it takes one swing A and
one C_fix for every point, and a small-signal table averaged over the swing,
and the first step at ss_1v62_m20 rests on the edge of the lowest unit's
turn-on, where those simplifications weigh most.
What stays: at ss_1v62_m20 the first step is -28 MHz/V against -128 at most
(lvt's threshold at -20 C; taps can't go below 0 V). The costs of the change:
the n-well junction to the substrate sits on VCTRL (its leakage comes from the
control source; the kit's models carry no n-well diode, so extraction will
show it), C_min rises from 0.51 to 0.79 fF/um, and at VCTRL 0.3 V those gates
rise 0.14-0.18 V above VCTRL for 27-30% of the cycle (towards accumulation:
0.07-0.63 fF of 97-149 fF in the sizer's check; each unit's C still rises
with VCTRL at all 12 steps, so KVCO keeps one sign).
The -28 MHz/V first step was largely an unsettled reading; attempt 4
follows.

**KVCO ratio, attempt 4: the window at the bottom of the array (T1, T2).**
The window. A unit's source and drain sit on VCTRL and its gate swings a_i
about its tap t_i; in steady state the gate's mean is its tap (R_b carries
no DC: `make tank CORNER=tt`, runs/tank/tt.txt, at VCTRL 0.3 V unit 0's gate
mean is 0.2 mV over VSS, unit 1's 23.7 mV against its 24 mV tap). So its largest gate-source voltage is
VCTRL - t_i + a_i, at VCTRL 1.5 V at most 2.08 V (a_i - t_i <= 0.58 V), and
its reach, the gate's peak V_SG at VCTRL 0.3 V, is 0.3 - t_i + a_i: both ends
are set by d_i = a_i - t_i. Taps are >= 0 V and a_i <= A, the tank's swing a
side (0.39-0.49 V over the corners and controls, runs/tank/), so d_i <= 0.49
V: in steady state the oxide end holds for every unit at every corner, and
the reach end binds, at ss_1v62_m20 only. `make size CORNER=all`'s oxide
window (runs/size/attempt4_all.txt), unit 0 (the nearest the rule; `make
tank CORNER=tt` reads its gate swing at VCTRL 1.5 V as 0.365 V, so 1.865 V):

| corner | V_SG max at 1.5 V | room to 2.08 V | peak V_SG at 0.3 V |
|---|---|---|---|
| tt | 1.863 V | 0.217 V | 0.721 V |
| ss_1v62_100 | 1.830 V | 0.250 V | 0.681 V |
| ss_1v62_m20 | 1.858 V | 0.222 V | 0.730 V |
| ff_1v98_m20 | 1.879 V | 0.201 V | 0.741 V |

The room is what a transient below the tap may add. If the enable step
stays (0.54 V at ff_1v98_m20, carried by Cc onto every gate, recovering with
R_b (Cc + C) ~ 50 ns), the `stress` bench at ff_1v98_m20 (`signoff sim
signoff/vco.toml stress --corner ff_1v98_m20`, runs/stress/attempt4_ff.txt;
code 0, VCTRL 1.5 V) reads unit 0 at 2.152 V 5.9 ns after enable (2.108 V
on the array before, runs/stress/tailfix.txt) and 1.849 V held, against the
window's 1.879 V settled: the step's peak is damped by the tank's swing
still growing, and the step still breaks the rule. To take it, units 0-1
would need taps >= ~0.3 V, which delays their reach by as much and gives up
the first steps at ss_1v62_m20: the step has to go (the enable part of this
issue), or shrink under 0.20 V. The band-bank switches' window (their
sources and drains pulled below VSS at enable) belongs to that part too.
The levers, each with its run:
- Channel length (runs/cv/vth_geometry.txt, `sim/run_deck.sh CORNER
  sim/vth_geometry.sp DIR`; |V_SG| at 100 nA x W/L, body on source): at
  ss_1v62_m20 0.586 V at L = 0.35 um, 0.649 at 0.5, 0.672 at 1.0; at tt
  0.399 / 0.469 / 0.504. In this kit's lvt model the longer channel has the
  higher threshold, so L stays 0.35 um (also the least series resistance).
- Finger width (same record): 0.562 V at 1 um against 0.586 V at 5 um
  (ss_1v62_m20). With the unit's own model, from a 0 V tap at ss_1v62_m20,
  its largest 0.1 V step over its first is 1.59 with 1 um fingers against
  2.05 with 5 um, 1.49 with 0.5 um (runs/cv/fingers.txt, `tclsh
  sim/cv_fingers.tcl DIR 2 DIR 10 DIR 20` on tables of `sim/cv.sh CORNER
  01v8_lvt DIR vctrl NF`). Taken for units 0-1: 1 um, a bin of the kit's
  model, at half the fingers of 0.5 um.
- Tap 0: the ladder's shortest segment put it at >= 24 mV; on VSS it is 0
  V: the unit's ratio 1.75 at 24 mV against 1.59 at 0 V (same record).
  Taken: unit 0's R_b returns to VSS (settings::tap0_vss).
- Widths and number: `make size CORNER=all` with the cost that agrees with
  settled readings (below); N stays 6, two units with their n-well on
  VCTRL. Unit 0 lands on the width bound, 120 um (its Cc a 29.6 um square,
  under the MIM's 30 um).
- Not taken: a forward well bias of units 0-1 and a gate bias below VSS
  that follows the threshold each need a new bias path (an architecture
  change, reviewed before it is built); neither was built or simulated here.
Result (attempt 4; the array of `make size CORNER=all`,
runs/size/attempt4_all.txt), measured by the `kvco` bench with settled
readings (`signoff sim signoff/vco.toml kvco --corner C`, runs/kvco/attempt4.txt)
and predicted by the sizer at the bench's code (`tclsh sizer/predict.tcl
-bench runs/kvco/attempt4.txt`, runs/size/predict_attempt4.txt):

| corner | code | bench | predicted | error | smallest / largest step, bench (MHz/V) |
|---|---|---|---|---|---|
| tt | 3 | 1.643 | 1.591 | -3.1% | -67.1 / -110.2 |
| ss_1v62_100 | 2 | 1.490 | 1.560 | +4.7% | -72.1 / -107.4 |
| ss_1v62_m20 | 2 | 1.671 | 1.604 | -4.0% | -71.5 / -119.5 |
| ff_1v98_m20 | 4 | 1.770 | 1.598 | -9.7% | -62.1 / -110.0 |

Before it, on the array of commit ccf565f, the same bench read 1.256 tt,
1.300 ss_1v62_100, 2.588 ss_1v62_m20 (first step -51.6 MHz/V) and 1.276
ff_1v98_m20 (runs/kvco/settled_before.txt). The row (at most 2.0) is met at
every corner; the stretch (1.5) only at ss_1v62_100. At ss_1v62_m20 the
first step still sets the ratio (-71.5 against -51.6 MHz/V before); at tt
and ff_1v98_m20 the dip at VCTRL 0.8-0.9 V, between units 0-1's top and
units 2-3's turn-on, does. A settled staircase at
code 3 (`sim/run_deck.sh C sim/kvco_stair.sp DIR`, runs/size/stair_C.txt)
read 1.64 at tt and 1.68 at ss_1v62_m20, as the bench. What it costs: unit 0
is 120 fingers of 1 um (more diffusion edges; their junctions sit between
source, drain and well, all on VCTRL), and each code's range falls to
109-123 MHz (bench) from 131-140 MHz; range_min of the sizer (1.65 band
steps in its model) is met at ss_1v62_100 with 0.1% to spare.

**KVCO ratio at the fast, hot, low-supply crossing (open).** Attempt 4's
array reads 2.83 at ff_1v62_100 (ff, 1.62 V, 100 C, passives low) and 1.97
at tt_1v62_100, while the row holds at the five other corners run
(runs/crossings/README.md). At ff_1v62_100 the steps fall at the top: -94,
-77, -63, -64, -78, -95, -108, -110, -98, -76, -55, -39 MHz/V from 0.3 to
1.5 V (code 3). Cause: lvt's threshold there is ~0.3 V below its value at
ss_1v62_m20 and the swing is smaller at 1.62 V, so every unit turns on
earlier; the top unit (tap 1.166 V) is fully inverted before VCTRL 1.5 V,
and no tap can sit above VREF (1.2 V), as none can sit below 0 V for the
slow, cold end. The taps span a fixed share of VREF while the threshold
moves ~0.3 V over the specification's corners: a tap ladder that follows
the threshold (a reference from a replica unit) would cover both ends; it is
a new bias path, so a change of architecture to be reviewed before it is
built, and was not tried here. ff_1v62_100 became the fifth locked corner;
attempt 5 below mends the row there.

**KVCO ratio at five corners: where each unit turns on.** `make turnon`
(sizer/turnon.tcl: each unit's series C against VCTRL by the sizer's law,
with the C-V tables of `make cv` at five corners and each corner's tank
swing from `make tank`) gives the control at which a unit has made 10, 50
and 90% of its rise, depleted to inverted. On the array of attempt 4
(runs/size/turnon_attempt4.txt), the 50% point of unit 2 (tap 0.624 V) and
the 10% point of the top unit 5 (tap 1.166 V), with the threshold as
`make cv`'s reach (an lvt unit on a 0 V tap, 0.25 V of swing;
runs/cv/reach.csv) and the tank's swing a side at 0.9 V:

| corner | lvt reach | pfet_01v8 reach | swing A | unit 2, 50% | unit 5, 10% |
|---|---|---|---|---|---|
| tt | 0.463 V | 0.774 V | 0.449 V | 1.206 V | 1.263 V |
| ss_1v62_100 | 0.400 V | 0.627 V | 0.403 V | 1.160 V | 1.182 V |
| ss_1v62_m20 | 0.627 V | 0.850 V | 0.442 V | 1.342 V | above 1.6 V |
| ff_1v98_m20 | 0.471 V | 0.868 V | 0.478 V | 1.204 V | 1.292 V |
| ff_1v62_100 | 0.217 V | 0.596 V | 0.390 V | 0.974 V | 1.051 V |

At ff_1v62_100 the lvt threshold lies 0.25 V under tt's and 0.41 V under
ss_1v62_m20's, and the swing is the smallest of the five (1.62 V), so every
unit turns on ~0.23 V earlier than at tt: units 3-5 (taps 0.65-1.17 V) are
past their midpoints by ~1.4 V, and the steps sag at the top (-55 and -39
MHz/V on the schematic, runs/crossings/README.md). What each lever buys,
by the sizer's model (its prediction of attempt 4 at ff_1v62_100 is 2.830,
against 2.83 measured on the schematic and 2.93 on the extracted core):
- A pfet_01v8 top unit: its reach falls from 0.774 V at tt to 0.596 V at
  ff_1v62_100, but to 0.627 V at ss_1v62_100 too: it does not turn on at
  fast and hot alone. Sized with the rest (`tclsh sizer/size.tcl -hvt 1
  all` on a scratch copy, build/try/, not kept) it predicts a worst ratio
  of 1.612 against 1.610 for six lvt units sized the same way: it buys
  nothing, and is not taken.
- Up to eight units: the five-corner sizing below puts two of its six
  units on the width floor (2.04 and 2.24 um): more units buy nothing in
  the model.
- Taps referred to a replica threshold: the one lever that also lowers the
  drift over temperature (D1, "Lock over temperature" below), but a new
  block, reviewed before it is built; not needed for this row once the
  array is sized over the five corners, and not built.
- `make size CORNER=all` over the five corners: taken (attempt 5).

**KVCO ratio, attempt 5: the array sized over five corners.** `make size
CORNER=all` with ff_1v62_100 among the corners (its tank data from `make
tank CORNER=ff_1v62_100`, runs/tank/ff_1v62_100.txt; EB-PSO seed 1, cost
1.6099): taps 0 / 0.024 / 0.593 / 1.086 / 1.110 / 1.134 V, widths 120 / 98
/ 119.9 / 117.6 / 2.24 / 2.04 um. The search moved the top of the array
into one wide unit at 1.086 V (unit 3, 117.6 um, against 38.5 um at 0.648
V before) and left units 4-5 at the floor: at tt unit 3's midpoint lies
above the range (1.585 V) and its rising edge carries the top steps; at
ff_1v62_100 its midpoint is at 1.353 V, inside the range, so the top steps
no longer sag (runs/size/turnon_attempt5.txt). The writer now gives every
unit at least two fingers, one a half of the layout's common-centroid row
(units 4-5: 2 x 1.12 and 2 x 1.02 um). `signoff sim signoff/vco.toml kvco
--corner C --samples 0` on the extracted core (runs/kvco/attempt5.txt),
against the sizer's prediction at the bench's code (`tclsh sizer/predict.tcl
-bench runs/kvco/attempt5.txt`, runs/size/predict_attempt5.txt):

| corner | code | bench | predicted | error | smallest / largest step, bench (MHz/V) |
|---|---|---|---|---|---|
| tt | 3 | 1.668 | 1.566 | -6.1% | -65.5 / -109.3 |
| ss_1v62_100 | 2 | 1.510 | 1.524 | +0.9% | -70.7 / -106.7 |
| ss_1v62_m20 | 2 | 1.680 | 1.607 | -4.4% | -72.5 / -121.8 |
| ff_1v98_m20 | 4 | 1.832 | 1.615 | -11.8% | -59.6 / -109.1 |
| ff_1v62_100 | 2 | 1.639 | 1.604 | -2.1% | -64.5 / -105.7 |

The row (at most 2.0) is met at all five corners; the stretch (1.5) at
none (1.510 at ss_1v62_100). The array costs area: its MIMs grew with
units 2-3, and the core's box from 130,430 to 139,200 um2 (`signoff run
signoff/vco_core.toml`: DRC clean, LVS match). The prediction misses by
more than 10% at ff_1v98_m20: the model's steps there run 7-21% above the
bench's, most in the dip at 0.8-1.0 V, where unit 2 takes over from units
0-1 (the same place as in attempt 4, -9.7% then).

**Sizer cost read low at the bottom of the range (T2).** The cost predicted
2.57 at ss_1v62_m20 where the `kvco` bench read 4.61 (first step -48 against
-28 MHz/V). Causes, in order of weight: (1) the bench's readings were not
settled (finding T3): on the same array a settled staircase read the first
two steps at -48.3 and -78.0 MHz/V, the model -47.8 and -80.1
(runs/size/stair_before_ss_1v62_m20.txt), so the model was right and the
bench low; (2) one C_fix and one swing A for every corner and control (2.29
pF, 0.45 V from one tt run): `make tank` now runs code 3 at VCTRL 0.3, 0.9,
1.5 V for 400 ns each at every corner (runs/tank/), and the cost takes each
corner's A at each control (0.388-0.490 V) and C_fix (2.174, 2.357, 2.290,
2.022 pF at tt, ss_1v62_100, ss_1v62_m20, ff_1v98_m20: 1/(w^2 L) less the
model's array at the three controls, whose spread is at most 12 fF). The
model's gate swings agree with the run's per-unit ones within 2 mV at tt.
Fix: both, and `sizer/predict.tcl` prints the model's prediction for the
written array, at the code the bench chose. On the array of ccf565f the
model (the 5 um-finger tables of then, code 3) gave 1.189 tt, 1.333
ss_1v62_100, 2.590 ss_1v62_m20, 1.200 ff_1v98_m20 against the settled bench's
1.256, 1.300, 2.588, 1.276 (a run of predict.tcl in this worktree before the
change, not kept); on the array of attempt 4 it is within 10% at every
corner (table above; the predictions there take the tank data of `make
tank` run again on this array; with the data of the array before it they
were -3.1, +4.5, -4.6 and -9.5%). The model's steps still run ~3-8% above
the bench's, most in the dip at VCTRL 0.8-0.9 V at ff_1v98_m20 (-70.1
against -62.1 MHz/V): the first place to look if the model must get closer.
`make size CORNER=all` with the new tank data finds another array of the
same predicted worst ratio (1.608 against the written array's 1.604:
runs/size/refresh_all.txt; the optimum is flat); the written array, sized
with the data before and measured at four corners, stays.

### Band bank and fixed tank capacitance

**Band-bank switch Q.** A 105 um LSB switch gave Q 37 at ss_1v62_100 (sim/cv.sh
run bandbank_ac), under the 40 of the budget. Fix: 135 um (Q >= 47.8 at every
corner), doubled per bit; the LSB step then fell to 281 fF a side, and the
unit MIM grew from 12.89 to 13.08 um to bring it back to 291 fF (65.5 MHz at
2.25 GHz).

**Band-bank bias current with EN low.** The `current` bench's disabled state
read 17.8 uA at tt (`signoff sim signoff/vco.toml current --corner tt`),
over the project's 10 uA row: each bit that is off drew 18 uA through its
40k/60k bias divider, whatever EN. Fix: a 320k/480k divider (the same 0.6
VDD off level; it only holds the switch nodes against leakage): 2.3 uA at tt.
With the enable block's replica (1-2 uA while disabled) the dividers went to
640k/960k, and `current` reads code 0 (every bit off, every divider drawing)
as well as code 3 ("The enable block", E5).

**Fixed tank capacitance.** The fixed MIM pair's first estimate (1.89 pF a
side) put code 3 at VCTRL 0.9 V at 2.12 GHz on the whole VCO at tt (a probe
of sim/tank_point.sp): the gm pairs give ~1.85 pF a side at full swing, more
than the estimate. Trimmed to 1.31 pF a side, the eight codes covered
1.966-2.482 GHz at tt (`signoff sim signoff/vco.toml tuning --corner tt`),
centred 1.3% low; trimmed again to 1.18 pF a side. The array sized again with the
kit's ngspice start-up file (see above) put code 3 at VCTRL 0.9 V at 2.2255
GHz against 2.2509 (`make tank CORNER=tt`): the pair went from 11.37 to
10.74 um squares (57 fF differential less), and `make tank` read 2.2494 GHz.
The array of attempt 4 ("KVCO ratio, attempt 4") gives 32 fF differential less at VCTRL 0.9 V,
tt, in the sizer's model: the pair grew to 11.10 um squares, to hold code 3
at VCTRL 0.9 V where the settled `make tank CORNER=tt` read 2.245 GHz.

**Fixed tank capacitance, on the extraction.** The core bench (`signoff sim
signoff/vco_core.toml core --corner tt`, code 3, VCTRL 0.9 V) read 2.2684
GHz on the schematic with no wire loads and 2.0097 GHz on the first
extraction (2.0255 GHz once the MIM overlap was left out): ~1.2 pF a side
more than the schematic, against the floorplan estimate of 195 fF. Cause:
the estimate counted straps and plates; the extraction also holds the
metal beside every finger of the gm pairs (OUTP to VP 105 fF, to TAIL 54
fF, OUTP to OUTN 124-129 fF, counted twice in differential mode), ~60 fF on
each varactor gate net (its gate beside its own source and drain strips),
the band-bank switches' side-to-side coupling (sa2 to sb2 93 fF) and drawn
junctions larger than the schematic's estimates (OUTP 231 um2, OUTN 265
um2 of drain against 174). Fix: the fixed MIM pair, which was there to
complete the tank, shrinks from 11.10 to 4.50 um squares (0.253 to 0.046
pF each): 2.2877 GHz with no pair, 2.2450 GHz with the 4.50 um pair. The
inductor keeps the specification's model (2 nH, Q 10): the winding
capacitance estimated for T9 (30 fF across) is not in the specification's
model and was taken out again. `tuning` on the extraction: 1.929-2.435 GHz
at ss_1v62_100, 2.070-2.530 GHz at ff_1v98_m20 (`signoff sim signoff/vco.toml
tuning --corner C --samples 0`).

**MIM plates counted twice.** Magic's rules add met4 over met3 (84 aF/um2)
where a MIM's top plate lies over its own bottom plate; the capm between
them shields that path, and the kit's MIM model (2 fF/um2) already holds
the plates' capacitance: ~4% more Cc on every MIM, 771-792 fF in all.
Fix: layout/pex.tcl takes 84.03 aF/um2 of each MIM's area off the
capacitor between its two plates (never below zero) and prints the sum.

### Frequency readings

**Frequency read too early.** The benches' first cut read the frequency
from 21 ns of 32 ns runs; at tt every run failed its own validity test (the
peak-to-peak before and after the window differed by ~2%). Cause: once the
tank swings, the varactors' nonlinear charge moves their gates' mean off the
taps, and it returns through R_b with a time constant of ~20-25 ns (the
control node, through 10 kOhm and its 1.8 pF decoupling, alike). A 100 ns
probe at tt, code 3, VCTRL 0.9 V showed the frequency falling 6.4 MHz from
5 to 88 ns, 0.04 MHz/ns at the end. Fix: runs of 100 ns, the 20-period mean
read from 80 ns, the amplitude windows at 70-80 and 90-100 ns.

**Settled readings: failures met on the way** (findings T3, P5; scratch decks, 2 to 6 readings each; the method is under "Settled readings"):
- **Starting at the targets is not settled.** Once the tank swings, the
  varactors' nonlinear charge moves each gate's mean by several mV; it then
  returns with R_b (Cc + C). Fix: start each node off its target by the
  measured shift.
- **A common mode that changed between passes.** With the tank's start taken
  from one pass and used in the next, the Cc-coupled step differed between
  the pass that measured the shift and the reading: at ss_1v62_m20 (1.8 V
  supply) code 3 read 0.29-0.53 MHz apart at 35 and 70 ns. Fix: every pass of
  a job starts at the same common mode.
- **An early window sees the start-up transient.** The mirror gate is bumped
  ~1.4 mV by the onset of oscillation and recovers in ~8 ns; the amplitude
  and the common mode follow it, so gates matched to their taps over 5.5-12
  ns sat 1-4 mV off by 20 ns (ss_1v62_100, code 0, VCTRL 0.3 V: 0.10 MHz
  between 35 and 70 ns). Fix: a window from 14 ns and the mirror gate's start
  matched as above; the same reading then moves 0.01 MHz from 35 to 60 ns.
- **Passes that chased each other** (crossing ss_1v62_m20 with passives
  low, code 7 at VCTRL 1.5 V: `tuning_settled` 0.28 MHz, runs/crossings/).
  The common mode taken again after each pass moved the Cc-coupled nodes
  under the secant, and a slope clamp down to 0.3 let a node's step grow
  3.3 times. Fix: the common mode from one first pass, the clamp at 0.7.
- **A repeat that did not start where its original did.** The repeat kept
  the slow nodes' and the common mode's starts but not the mirror gate's:
  the same case still read 0.10 MHz apart. Fix: the repeat takes the mirror
  gate's start too: 0.0015 MHz (`signoff sim build/cross/vco.toml tuning
  --corner ss_1v62_m20_rclow`, the crossings' scratch configuration).

**`make tank` with a measure of its own.** The settled reading stood in
benches/reading.inc for `tuning`, `kvco`, `pushing`, `core` and `make kvco`,
while `make tank` (sim/tank_point.sp) and three decks of sim/ read 20
periods after a long wait of their own (400 ns a point for `make tank`) on
the schematic. Fix: `make tank` takes three settled readings through
benches/reading.inc, of the whole VCO (benches/top_dut.inc, as the `core`
bench) on the extracted core; the three decks left the tree ("Decks that
left the tree"). At tt on the extraction (`sim/run_deck.sh -x
build/pex/vco_core.spice tt DECK DIR`, the deck of commit 8d99029 and
today's), VCTRL 0.3 / 0.9 / 1.5 V: the 400 ns deck (2 ps step, read from
381 ns) 2.29950 / 2.24649 / 2.19041 GHz, swing a side 0.4580 / 0.4479 /
0.4360 V; the settled readings (5 ps step) 2.29788 / 2.24497 / 2.18899 GHz,
0.4569 / 0.4467 / 0.4349 V. They are 1.4-1.6 MHz (0.07%) apart, about 3 fF
of C_fix in the sizer's cost; the step and the settling differ, and were
not separated. The 0.9 V reading is the `core` bench's, 2.24497 GHz. The
per-unit gate swings that the old deck printed are no longer printed.

**Temperature lost at each reset** (the `drift` bench). A scratch deck (a
diode and a resistor) that set `option temp=100` and then ran `reset` was
analysed at 27 C: ngspice's `reset` reloads the circuit and with it the
netlist's `.temp` (signoff's header), or 27 C where there is none. Fix:
benches/reading.inc sets the job's temperature after every `reset`, the
job's own and each pass's. `option temp=$&tj` then failed with "no such
variable" where tj was first made inside the job loop; it is made before
the loop, where `rd_temp` is set.

### Clock buffer

**Buffer duty 46% at tt (first cut).** An enable switch in series with the
first inverter only moved its trip point away from the second's. Fix: the
enable left the signal path (b is pulled to VSS and the feedback opened by
a transmission gate when EN is low).

**Buffer duty moved with amplitude.** A three-stage buffer with a 128 fF
coupling cap gave 51.3 / 48.9 / 46.2% at 0.18 / 0.25 / 0.35 V peak
(ss_1v62_m20, sim/buffer_check.sp). Cause: the first inverter, overdriven,
clipped, and its clipped output moved the self-bias point; a one-transistor
switch in the feedback added an offset. Fix: a 32 fF coupling cap (the
input node swings ~0.3 of the tank), four stages, a transmission gate in the
feedback, sizes searched over the corners and 0.22-0.38 V of input.

**nfet_01v8_lvt model error at ff_1v98_m20.** A 4 um nfet_01v8_lvt in two
fingers stopped ngspice (Pclm < 0) at ff_1v98_m20. Fix: one finger. Found later: with the kit's
ngspice start-up file the two-finger device runs at ff_1v98_m20
(sim/buffer_check.sh on a scratch copy), so the failing run was one made
without it (see "Make targets outside the kit's ngspice mode"). One finger
stays.

**Buffer bias overshoot on a fast supply ramp.** 13.5% at tt and 11.1% at
ss_1v62_m20 after a 1 ns ramp (sim/buffer_start.sp), over the 10% row.
Cause: the first inverter's pfet gate couples b to VDD. Fix: a 12.5 fF MIM
from b to VSS (2.9% at tt in the `bufstart` bench).

**Clock overshoot past the rails.** The clock pin rang up to 0.30 V past
VDD and 0.10-0.14 V below ground (the design review's finding T4; 2.28 and
-0.096 V at ff_1v98_m20 in `signoff sim signoff/vco.toml duty --corner
ff_1v98_m20 --samples 0` on commit ccf565f). Cause: the last inverter, smaller than its
driver, drove ~3 fF with no wire: o3's fast edge coupled into OUT through
the gate-drain capacitance of INV4, mostly the channel of its lvt pfet
(L 0.35 um) while it is in triode. Adding the estimated clock wire alone
(8 fF, see vco_top) left 0.15 V at ff_1v98_m20 (a scratch sweep of the
buffer alone, 0.25-0.45 V, 2.0-2.5 GHz); a wider lvt INV4 rang more, since
its coupling grows with its width. Fix: INV4 in pfet_01v8 / nfet_01v8 at
L 0.15 (a shorter channel couples less for its drive), 0.65 / 1.5 um for the
~10 fF of wire and flop pin. With INV4 alone in these flavours (0.5 /
1.25 um, INV3 the lvt one at half size), duty moved with temperature,
47.8-54.2 % over the corners (the same scratch sweep), as the
standard-threshold pfet weakens at cold; INV3 in the same flavours and p/n (0.42 / 1.0 um) cancels
the skew: 48.8-51.8 % there. `signoff sim signoff/vco.toml duty --corner C
--samples 0` on commit 57dab54: clk_overshoot_v 0.068 / 0.022 / 0.005 /
0.071 V and clk_undershoot_v 0.038 / 0.017 / 0.041 / 0.044 V, duty 50.45 /
49.34 / 48.51 / 49.73 % at tt / ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20.
Over the 30 fixed-seed mismatch samples at ff_1v98_m20 (`signoff sim
signoff/vco.toml duty --corner ff_1v98_m20 -j 2`, figures from each
sample's log): clk_overshoot_v at most 0.076 V, clk_undershoot_v at most
0.046 V, duty 48.11-50.67 %. At tt, the locked mismatch corner (`signoff
sim signoff/vco.toml duty --corner tt -j 2`): duty_mismatch 48.00-52.04 %,
clk_overshoot_v at most 0.073 V, clk_undershoot_v at most 0.040 V. The
small INV3 and INV4 widen the duty's mismatch spread (49.10-50.31 % in the
last CI run): the buffer alone over 30 samples (`sim/buffer_check.sh
--mismatch 30`) spreads 49.26-53.53 %, and INV3 and INV4 at 1.5 times
their widths (a scratch copy) spread 50.19-52.67 % but ring to VDD +
0.099 V over those samples (0.078 V as built); the overshoot row is kept with margin, the duty rows keep
~3 % each side. The sizes hold for the wire as estimated:
the same wire shielded at minimum spacing (0.23 fF/um, 23 fF, a Magic extraction of 100 um of met2 between
two VSS lines) slows the edges so that duty falls to ~30 % at ss_1v62_m20 and 2.5 GHz
and the pin misses the rails (scratch sweep); a shielded clock wire needs
INV4 sized again.

**Duty over mismatch at the slow, cold crossing (open).** With its 30
fixed-seed samples at ss_1v62_m20 with passives low, `duty` read one sample
at 44.53% (limit 45%; 44.53-52.34% over the 30, nominal 48.19%;
runs/crossings/README.md). At tt the same 30 read 49.01-52.64% (whole CI
run of commit bafe7d5). Cause: the buffer's duty falls by ~2% at slow and
cold (48.5% at ss_1v62_m20) and the spread grew when INV3 and INV4 were made
smaller to hold the clock pin inside the rails (T4; the clock notes above:
1.5 times wider cut the spread but rang to VDD + 0.099 V). Not mended in
this issue: re-centring INV4's p/n for slow and cold, or a larger INV2
(the stage whose offset sets most of the spread), each with the duty and
overshoot rows run again at every corner; the corner goes on the list for a
fifth locked corner (`signoff/pending`, duty_mismatch_crossing).

**Buffer start-up read after a supply ramp.** The `bufstart` bench held the
buffer's input at VDD/2 and ramped the supply and EN together; with EN low
the tank sits near VDD (1.80 V at tt) and steps down at enable, which the
bench never showed (finding T6). A run of the whole VCO from a supply ramp
with EN held low does not show it either: the tank's nodes only creep up
through the pfets' leakage, 1.17 V at 10 ns and 1.31 V at 150 ns at tt (a
scratch copy of the bench), while a real supply is up microseconds before
EN. Fix: the bench starts from the operating point with EN low (tank and b
printed) and times the buffer bias's four-period mean from EN's edge.

### Start-up bench

**Start-up timed from a self-started tank.** With EN from the kit's
inverter, `startup` at ss_1v62_m20 read bias_ns 25.4 and settle_ns 26.5
(`signoff sim signoff/vco.toml startup --corner ss_1v62_m20 --samples 0`
on commit dec48c0; 10.4 ns in the last CI run). Cause: run 1, which finds
the idle VCO's current without a kick, had the tank start by itself from
the solver's noise (6.7 mA at 28 ns), so its "final" current was an
oscillating one; and the inverter's current charging EN was counted in
the VCO's supply. Fix: run 1 holds the tank
still with a 50 Ohm differential damper, lifted in run 2, reads the idle
current over 15-20 ns and checks that the tank is still there; the inverter
has its own rail. Then settle_ns 3.88 / 5.34 / 11.0 / 3.08 ns at tt /
ss_1v62_100 / ss_1v62_m20 / ff_1v98_m20 (the same command at each corner).

**Start-up bench: a latched tank passed.** Moving the circuit fault to
vco_top (P4: the tank inductor with both ends on OUTP) left `startup` met
at 4.66 ns at ss_1v62_100: amp_final_v was the largest differential
voltage over 90-100 ns, and a latched pair holds its sides 1.6 V apart.
Fix: amp_final_v is half the differential peak-to-peak over that window;
the fault then reads 0.08 mV and 100 ns, and the design 8.48 ns
(`signoff sim signoff/vco.toml startup --corner ss_1v62_100 --samples 0`).

### Layout

**Area over the budget.** 130,430 um2 against the architecture's 40,000
um2. The passive group takes 84,716 um2: the varactor row (370 um wide, one
common-centroid row of 12 units and 2 dummies with its MIMs beside it), the
band bank's mirrored MIM grids and the bias dividers' 4,800 um of 0.35 um
res_high_po; the active group 24,881 um2. Not mended here: a second row of
MIMs over the varactor row and the dividers in a narrower res_high_po
would take most of it back.

**Fixed MIM pair at 2 um: a lost plate, then a short.** With the fixed
pair cut from 4.50 to 2.00 um squares (D1, "Lock over temperature"), LVS
found 19 MIMs in the layout against 21 in the schematic, and every bench
refused the extraction. Cause: the kit's cap_mim_m3_1 puts its bottom
plate's m3, via3 and m4 contact column 1.46 um past its abutment box; the
script centred each square at |x| = 30 um and met that column with an m3
tab at |x| 25-27 um, which a 4.50 um square reaches and a 2.00 um one
misses by 0.34 um (the generator's layers read from a GDS of both sizes).
A first fix widened the tabs: `make pex` then read 868 fF on OUTP and 0 on
OUTN, since the smaller square's contact column now lay under the OUTP
trunk's met4 and shorted the plates. Fix: the square's contact side is
placed at |x| = 27.55 um whatever its size (its box from `pas::size_of`),
as the 4.50 um square had it; the tabs are as before. DRC clean, LVS
match (`signoff run signoff/vco_core.toml`).

**Drawn gm cell: drain-source metal beside each finger.** The first
drawing of vco_gm (layout/part_active.tcl) strapped every source and drain
strip with met1 over its whole 5 um; Magic's C-only extraction of the cell
(signoff's pex on a scratch configuration of vco_gm) read 536 / 559 fF on
OUTP / OUTN, 189 / 207 fF of it to VP and 95 / 104 fF to TAIL. Cause: drain
and source met1 ran side by side, 0.22 um apart, along every finger. Fix:
each strip carries met1 only over the half where its own met2 bar lies (the
generator's via coverage anchored to that half): 397 / 419 fF.

**Drawn gm cell: unequal tank loads.** The cell then loaded OUTN with
17.5 fF more to VP and 9 fF more to TAIL than OUTP. Cause: in both rows the
OUTN drain track lay next to the source track (VP, TAIL) and the OUTP track
next to the channel. Fix: drain tracks and channel lines swap at x = 0, so
each net is next to the sources on one half; four met4 straps (OUTP at -30
and +10 um, OUTN at +30 and -10 um) join the halves: 416.3 / 415.0 fF.
With the drain tracks 0.8 um apart, each drain bar under its own net's
track only and the channel lines 1 um apart, OUTP-OUTN fell from 166.5 to
119.3 fF: 361.2 / 360.2 fF in the cell, 388.0 / 387.3 fF in the active group
(vco_gm, vco_tail, vco_enable placed and wired, with the straps to the
hand-over pads).

**Poly resistors lost in a second GDS write.** The active group, written
after its three blocks in one Magic session, extracted XRDS and XRREP as
res_generic_po, and LVS failed. Cause: Magic wrote the res_high_po cells
without their rpm layer (86/20) in the second `gds write` of the session.
Fix: layout/make_part.tcl writes one GDS a session; the core's script must
do the same.

**Shortest ladder segment (layout).** The varactor array drawn with XRL1 at
its sized 0.500 um failed DRC P+poly.1a (xhrpoly body 0.34 < 0.35 um);
drawn at 0.51 um it passes DRC, and LVS reports XRL1 0.51 against 0.5 um
(2%, over the 1% tolerance) (`signoff run build/lay/var.toml --only drc,lvs`,
a scratch configuration). Cause: the kit's Magic generator accepts its lmin,
0.5 um, but draws the xhrpoly body 0.16 um shorter than l; the sizer's
res_lmin took that lmin as the shortest drawable. Fix: res_lmin 0.51 um in
sizer/settings.tcl, and the sized section written again with the same
sizes (`make rewrite`, sizer/rewrite.tcl: no search): XRL1 0.51 um, XRL2
42.135 um, tap t1 0.4 mV higher, nothing else moved. The whole core then
matches (`signoff run signoff/vco_core.toml --only drc,lvs`).

**MIM generator's box (layout).** The first band bank failed capm.11 (108
marks: a unit MIM's bottom-plate contact 1.2 um from the fixed pair's capm).
Cause: the cap_mim_m3_1 generator's abutment box is the capm and 0.2 um a
side; the bottom plate's via3 column lies outside it, up to 1.46 um beyond
its right edge. Fix: the unit grids start 2 um further out (39.5 um from the
axis).

**Bent resistors (layout).** The bank's RA/RB drawn as 2-segment snakes
extracted at 45.36 um against 49.21 um (LVS, 7.8%); the dividers' snakes with
35.57 um segments failed P+poly.1a at the bends. Cause: the generator's
snake lost 3.86 um of body with its one bend, and an off-grid segment length
misplaces the bends. Fix: RA/RB straight; RT/RD snakes of an even number of
segments, each rounded to the 10 nm grid (LVS within 1%).

### Decks that left the tree

**sim/gm_osc.sp, sim/gm_push.sp, sim/kvco_stair.sp.** Each read the
frequency with its own 20-period measure after a long wait, and no make
target reached it; they left the tree in the style pass (finding T10), and
commit 8d99029 holds them (`git show 8d99029:sim/gm_osc.sp`). Their
records stay, each with the command that made it:
- gm_osc: vco_gm and vco_tail oscillating on the inductor with ideal
  capacitors; at ss_1v62_m20 with 6.5 pF a side they start from a 1.4 mV
  kick in 10.1 ns, 1.73 GHz, and draw 1.95 mA (runs/headroom/gm_osc.txt).
- gm_push: the same cell and tail's pushing alone, +11.7 to +21.3 MHz/V at
  the four corners (runs/headroom/gm_push.txt).
- kvco_stair: a settled staircase at code 3 (VCTRL 0.3 V for 400 ns, then
  0.1 V every 200 ns) on the array of attempt 4: KVCO ratio 1.64 at tt and
  1.68 at ss_1v62_m20 (runs/size/stair_tt.txt, stair_ss_1v62_m20.txt).
  `make kvco` gives every code's staircase from settled readings.
