# arete-vco: datasheet

2.1-2.4 GHz LC VCO with a linear tuning gain, SKY130 (sky130A), for a
processor core's clock PLL.

## 1. Description

arete-vco is a complementary cross-coupled LC voltage-controlled
oscillator that covers 2.1 to 2.4 GHz in eight overlapping bands over a
control voltage of 0.3 to 1.5 V, at a supply of 1.62 to 1.98 V and -20
to 100 C. Its main figure is gain linearity: the varactor is split into
six inversion-mode units a side, each AC-coupled to the tank by a MIM
capacitor and biased from its own tap of a resistor ladder on VREF, so
that the units turn on one after another across the control range. At
the code nearest 2.25 GHz, the largest over the smallest |KVCO| of the
twelve 0.1 V steps from 0.3 to 1.5 V is at most 1.782 at the five
sign-off corners (Section 4), and a code chosen cold holds lock as the die
warms to 100 C.

KVCO is negative: the frequency falls as VCTRL rises. Code 7 is the
lowest band, code 0 the highest.

- Eight bands, 1.919-2.542 GHz over the five corners, adjacent bands
  overlapping by at least 55.3% of their range, and by at least 17.0 MHz
  between -20 and 100 C.
- |KVCO| ratio 1.322-1.782 at the code nearest 2.25 GHz.
- 3.05 mA from 1.8 V at 27 C, running; 5.02 uA with EN low.
- 90% of the final amplitude within 17.3 ns of EN at every corner.
- Rail-to-rail clock at one sky130_fd_sc_hd flip-flop's clock pin, duty
  48.56-50.58%.
- A real-number SystemVerilog model with a parameter file per corner,
  within 0.48% of the transistors in frequency (Section 11).

Block diagram (vco_top; the core is drawn, the rest stays schematic):

```
 VDD --[vco_enable: header, hold, order]--VP--+   (EN low: tank held near its running level)
 IREF 100uA -->[vco_tail 1:20]--TAIL--+       |
 EN --(END)---^                       |       |
                              +--[vco_gm: PMOS pair / NMOS pair]--+
                        OUTP  o====[ 2 nH, Q 10 (outside core) ]==o  OUTN
 VCTRL -[10k source]->--------+--[vco_varactor_array, 6 units/side]+<- VREF 1.2 V
 B2 B1 B0 (static) ---------->+--[vco_band_bank 4C 2C C]-----------+
                        [vco_buffer]->CLK->dfxtp_1 CLK   [replica]->equal load
 core = gm + tail + varactor array + band bank + enable, drawn in Magic (layout/);
 buffers, inductor, flop stay schematic
```

Its blocks and their functions are listed below.

| Block | Function |
|---|---|
| vco_gm | negative resistance: pfet_01v8 and nfet_01v8 cross-coupled pairs, L 0.15 um |
| vco_tail | 1:20 nfet_01v8 mirror, 100 uA in, 2.0 mA to the gm cell; output leg switched by EN |
| vco_enable | supply header of the pfet pair; with EN low, holds the tank near its running common mode; sets the enable order |
| vco_varactor_array | six pfet_01v8_lvt inversion-mode units a side, MIM-coupled, biased from a res_high_po ladder on VREF |
| vco_band_bank | three binary MIM bits switched by nfet_01v8 (code on B0-B2); no fixed MIM pair |
| vco_inductor | 2 nH, Q 10 at 2.25 GHz: the specification's lumped model, not drawn |
| vco_buffer | AC-coupled self-biased inverter chain to the clock pin; a replica on OUTN loads the tank equally |

**Devices other than the specification's.** The specification names
pfet_01v8 for the varactor units. The design review's rule admits
another device only after a recorded run shows that the specified one
can't meet a binding row (finding R1). `make cv` (the unit's C-V at the
four corners, both flavours) gives the lowest VCTRL at which a unit on a
0 V tap moves its large-signal capacitance by 10% of its range:

| Corner | pfet_01v8 | pfet_01v8_lvt |
|---|---|---|
| tt | 0.774 V | 0.463 V |
| ss_1v62_100 | 0.627 V | 0.400 V |
| ss_1v62_m20 | 0.850 V | 0.627 V |
| ff_1v98_m20 | 0.868 V | 0.471 V |

pfet_01v8 responds nowhere near VCTRL 0.3 V: no unit would move in the
first steps of the control range, on which the KVCO ratio row rests. The
units are pfet_01v8_lvt, the same device in its low-threshold flavour
(design notes, "R1, the varactor unit"). The two lowest units also have
their n-well on VCTRL. The specification names no device for the clock
buffer; its first two inverters are lvt devices for gain at 1.62 V and
-20 C (design notes, "Buffer gain at ss_1v62_m20").

## 2. Pins

The ports of vco_top, in its port order, are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| OUTP, OUTN | analog, in/out | tank nodes, common mode 0.87-1.41 V running | the tank; the inductor and both clock buffers are inside vco_top. Connect nothing: any load moves the frequency |
| VCTRL | analog input | 0.3-1.5 V | frequency control, KVCO < 0. Specified driven through a 10 kOhm source; 1.82 pF of MIM on the pin makes a pole at 8.7 MHz with it. The n-well of the two lowest varactor units sits on VCTRL: their junction leakage comes from the control source |
| VREF | analog input | 1.2 V | top of the varactor offset ladder (~20 kOhm to VSS, ~60 uA). From a reference with an output resistance of 100 Ohm (a follower); its noise is a second tuning input (Section 3) |
| IREF | current input | 100 uA, pushed in | the tail mirror's reference (diode-connected gate, ~10 pF); sourced from a node other than VDD. Flows with EN high or low |
| EN | digital input | VSS / VDD | high: running; low: disabled, tank held, CLK held low. Driven in every bench by a sky130_fd_sc_hd__inv_4 with input edges of 100 ps |
| B0, B1, B2 | digital inputs, static | VSS / VDD | band code = 4 B2 + 2 B1 + B0; code 0 the highest band, code 7 the lowest. Static pins: the bank's switch nodes bias through hundreds of kOhm and settle over hundreds of ns |
| CLK | digital output | VSS to VDD | the buffered clock, rail to rail; drives one sky130_fd_sc_hd flip-flop's clock pin (a dfxtp_1 in vco_top) and 100 um of met2 (8 fF, in vco_top); low with EN low |
| VDD | supply | 1.62-1.98 V | core, buffers and enable |
| VSS | ground | 0 V | ground and substrate |

## 3. Operating conditions

The IP is specified for the conditions below; the figures of Section 4
are taken at the five sign-off corners inside them.

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -20 | 27 | 100 | C | |
| VREF | | 1.2 | | V | source resistance 100 Ohm; noise at most 6.9 nV/rtHz at 1 MHz (below) |
| IREF | | 100 | | uA | pushed into the pin; noise about 1 pA/rtHz or less at 1 MHz for the phase noise of Section 10 (an estimate) |
| VCTRL | 0.3 | | 1.5 | V | through 10 kOhm |
| EN, B0-B2 | VSS | | VDD | | rail levels |
| CLK load | | one flop clock pin + 8 fF | | | characterised at this load only |

The taps are fractions of VREF, so VREF tunes the VCO: up to ~116 MHz/V,
an estimate from the taps and the largest KVCO step. For its FM noise to
stay 10 dB under the phase-noise stretch row at 1 MHz, VREF's noise must
be at most 6.9 nV/rtHz there; the core has no filter of its own (design
notes, "T7, the taps against VREF's noise").

Sign-off runs every figure at five corners, which the table below gives;
slow corners take resistors and capacitors high, fast ones low.

| Corner | Process | VDD | Temperature | Resistors, capacitors | Chosen for |
|---|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical | typical figures; the supply current row |
| ss_1v62_100 | slow | 1.62 V | 100 C | high | the start-up row |
| ss_1v62_m20 | slow | 1.62 V | -20 C | high | least headroom, highest threshold; the duty mismatch run (the lowest duty) |
| ff_1v98_m20 | fast | 1.98 V | -20 C | low | highest frequency, device stress |
| ff_1v62_100 | fast | 1.62 V | 100 C | low | lowest threshold: the varactor units turn on earliest |

At crossings of the ranges that no sign-off corner holds, two rows miss
on the release's array (Section 13).

## 4. Electrical characteristics

The specification's rows are given first, each as the least, the
typical (tt) and the largest figure over the five locked corners, with the
corner of each extreme.

Source: **extracted**: the drawn core's extraction (`make pex`: the
drawn devices and nets, Magic's wiring capacitance), with the inductor,
clock buffers and flops from their schematics; the frequency benches
load the tank with each buffer's input as a 16.2 fF MIM instead of the
buffer (tuning, KVCO, pushing and drift; design notes, "Settled readings").
**model**: vco_model, against the same extracted core. **estimate**: the
phase-noise estimate. Run: **CI**: the whole CI run of commit b6f8a03
(`.ci/run` on a clean clone: `signoff run` of both sign-off configurations
at the five corners; the README, "Results"). Every frequency is a settled
reading (design notes, "Settled readings").

| # | Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| 1 | Lowest frequency of the eight codes | code 7, VCTRL 1.5 V | 1.919 (ss_1v62_100) | 1.988 | 2.053 (ff_1v98_m20) | <= 2.1 | GHz | extracted | CI |
| 1 | Highest frequency of the eight codes | code 0, VCTRL 0.3 V | 2.440 (ff_1v62_100) | 2.509 | 2.542 (ff_1v98_m20) | >= 2.4 | GHz | extracted | CI |
| 1 | Least overlap of adjacent codes | share of the smaller range | 55.3 (ss_1v62_m20) | 61.1 | 65.6 (ff_1v98_m20) | >= 20 | % | extracted | CI |
| 2 | KVCO ratio, max / min \|KVCO\| | code nearest 2.25 GHz at 0.9 V; 0.3-1.5 V in 0.1 V steps | 1.322 (ss_1v62_100) | 1.393 | 1.782 (ss_1v62_m20) | <= 2.0 (stretch <= 1.5) |  | extracted | CI |
| 3 | Start-up: EN to 90% of final amplitude | code 7, VCTRL 1.5 V, 1 mV kick | 4.42 (ff_1v98_m20) | 6.62 | 17.28 (ss_1v62_m20) | <= 50 at ss_1v62_100 | ns | extracted | CI |
| 4 | Duty at the flop's clock pin | code 0, VCTRL 0.3 V | 48.56 (ss_1v62_m20) | 50.57 | 50.58 (ff_1v62_100) | 45-55 | % | extracted | CI |
| 5 | Pushing, \|df/dVDD\|, worst code | VCTRL 0.9 V | 31.8 (ff_1v98_m20) | 38.9 | 50.3 (ss_1v62_m20) | <= 60 | MHz/V | extracted | CI |
| 6 | Supply current, running | code 3, VCTRL 0.9 V | 2.54 (ss_1v62_m20) | 3.05 | 3.70 (ff_1v98_m20) | <= 6 at tt | mA | extracted | CI |
| 7 | Model frequency error against the transistors | six check points never fitted | 0.163 (ff_1v62_100) | 0.354 | 0.479 (ss_1v62_m20) | <= 1 | % | model | CI |
|  | Buffer bias start-up | EN to within 1% of final | 4.85 (ff_1v98_m20) | 5.24 | 15.63 (ss_1v62_m20) | <= 50 | ns | extracted | CI |
|  | Buffer bias overshoot | same step | 0.15 (ff_1v98_m20) | 0.82 | 6.14 (ss_1v62_m20) | <= 10 | % | extracted | CI |
|  | Phase noise at 1 MHz, estimate (stretch) | Section 10 | -116.5 (ss_1v62_m20) | -104.3 | -102.0 (ff_1v98_m20) | <= -115 | dBc/Hz | estimate | CI |
| 4 | Duty, 30 fixed-seed mismatch samples | ss_1v62_m20 | **43.02** | | 51.61 | 45-55 | % | extracted | CI |
| | Core mid-band frequency (drawn core's configuration) | code 3, VCTRL 0.9 V | 2.185 (ss_1v62_100) | 2.245 | 2.296 (ff_1v98_m20) | 2.1-2.4 | GHz | extracted | CI |

Row 4's mismatch run misses by one sample of 30 (Section 13); the
phase-noise row is a stretch row and gates nothing.

The project's own rows, from the same run, are given below.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Largest V_GS, V_GD or V_DS of a core MOS | enable included; codes 0 and 7, VCTRL 0.3 and 1.5 V | 1.834 (ff_1v62_100) | 1.866 | 2.042 (ff_1v98_m20) | <= 2.08 | V | extracted | CI |
| Largest junction forward bias | same runs | 0.062 (ff_1v98_m20) | 0.066 | 0.076 (ss_1v62_100) | <= 0.3 | V | extracted | CI |
| Clock pin above VDD | code 0, VCTRL 0.3 V | 0.003 (ss_1v62_m20) | 0.068 | 0.072 (ff_1v98_m20) | <= 0.1 | V | extracted | CI |
| Clock pin below 0 V | same run | 0.016 (ss_1v62_100) | 0.038 | 0.044 (ff_1v98_m20) | <= 0.1 | V | extracted | CI |
| Supply current, EN low | worse of codes 0 and 3 | 3.86 (ss_1v62_m20) | 5.02 | 11.32 (ff_1v62_100) | <= 10 | uA | extracted | CI |
| Tuning reading, change after twice the settling time | the frequency nearest its limit | 0.004 (ff_1v98_m20) | 0.043 | 0.055 (ss_1v62_m20) | <= 0.1 | MHz | extracted | CI |
| KVCO reading, change after twice the settling time | the step of least \|KVCO\| | 0.0001 (ff_1v98_m20) | 0.0011 | 0.0023 (ss_1v62_m20) | <= 0.1 | MHz | extracted | CI |
| Pushing reading, change after twice the settling time | the worst code | 0.0013 (ff_1v98_m20) | 0.0020 | 0.0031 (ss_1v62_100) | <= 0.1 | MHz | extracted | CI |
| KVCO step, change at half the time step and a tenth of reltol | the step of least \|KVCO\| | 0.0055 (ss_1v62_m20) | 0.0092 | 0.0092 (tt) | <= 0.1 | MHz | extracted | CI |
| Pushing difference, change at half the time step and a tenth of reltol | the worst code | 0.0027 (ff_1v98_m20) | 0.0031 | 0.0053 (ss_1v62_m20) | <= 0.1 | MHz | extracted | CI |
| Lock over temperature: least overlap of adjacent codes' windows | each code at -20 and 100 C | 16.97 (ff_1v98_m20) | 19.11 | 23.30 (ff_1v62_100) | >= 0 | MHz | extracted | CI |
| Lock over temperature: code 7's window low end | same runs | 1.9439 (ss_1v62_100) | 1.9995 | 2.0535 (ff_1v98_m20) | <= 2.1 | GHz | extracted | CI |
| Lock over temperature: code 0's window high end | same runs | 2.4402 (ff_1v62_100) | 2.4540 | 2.4581 (ss_1v62_m20) | >= 2.4 | GHz | extracted | CI |
| Drift readings, change after twice the settling time | the two deciding lock_overlap | 0.027 (ff_1v98_m20) | 0.032 | 0.038 (ss_1v62_m20) | <= 0.1 | MHz | extracted | CI |
| Band order: eight distinct frequencies, falling with the code | VCTRL 0.3 and 1.5 V | 1 | 1 | 1 | 1 | | extracted | CI |
| Start-up at every corner | code 7, VCTRL 1.5 V | 1 | 1 | 1 | 1 | | extracted | CI |

## 5. Tuning

The curves below are model figures: vco_model, fitted at that corner
(`make model CORNER=...` on commit ba8a1d3, at the five locked corners),
run over the eight codes at thirteen controls; `make plots` draws them.
The dots are the transistors (the extracted core) at the model bench's
sixteen points, filled where fitted and open where only checked. The
model's largest error against the transistors at its check points is
0.354% at tt, 0.341% at ss_1v62_100, 0.479% at ss_1v62_m20, 0.280% at
ff_1v98_m20 and 0.163% at ff_1v62_100 (at its fit points 0.205, 0.226,
0.265, 0.120 and 0.071%).

![Tuning curves, eight codes at five corners (model; make model on commit ba8a1d3, make plots)](tuning.png)

![|KVCO| against control at five corners (model; make model on commit ba8a1d3, make plots)](kvco.png)

The model's figures per corner are summarised below (code nearest
2.25 GHz chosen as the `kvco` bench does, at VCTRL 0.9 V; runs/model/,
`make model` on commit ba8a1d3).

| Corner | f, 8 codes, 0.3-1.5 V (GHz) | Code nearest 2.25 GHz | Its \|KVCO\| (MHz/V) | Its ratio | Range of one code (MHz) | Step between codes at 0.9 V (MHz) |
|---|---|---|---|---|---|---|
| tt | 1.9928-2.5171 | 3 | 96.3-127.7 | 1.326 | 106-174 | 43.9-68.4 |
| ss_1v62_100 | 1.9246-2.4661 | 2 | 101.9-130.1 | 1.276 | 97-168 | 45.8-74.2 |
| ss_1v62_m20 | 1.9476-2.5493 | 3 | 80.7-131.9 | 1.635 | 106-187 | 50.3-85.3 |
| ff_1v98_m20 | 2.0570-2.5481 | 4 | 89.1-124.6 | 1.399 | 113-175 | 40.7-60.2 |
| ff_1v62_100 | 2.0076-2.4428 | 2 | 88.4-129.9 | 1.471 | 99-150 | 36.9-52.9 |

On the array before commit ba8a1d3 (not run again on this one), against
the transistors' full sweep of the extracted core at tt (`make kvco
CORNER=tt` on commit 222c497; `tclsh model/against_sweep.tcl
runs/model/table_tt.txt runs/kvco/tt.csv` on the model of that array,
runs/model/sweep_tt.txt), the model's frequency is within 0.29% at all
104 points; its KVCO ratio rises with the code as the transistors' does
(code 0: 1.447 transistors, 1.351 model; code 3: 1.715, 1.617; code 7:
2.223, 2.132), reading 0.05-0.13 low, and each of its KVCO steps lies
within 8.3 MHz/V of the transistors'. The `kvco` bench (Section 4) gives
the transistors' ratio at the code nearest 2.25 GHz at every corner.

## 6. Start-up

Start-up is run at code 7 and VCTRL 1.5 V, the most tank capacitance and
the least net gm. EN comes from a kit inverter whose input falls in
100 ps; a 1 mV differential kick fires once the idle VCO's supply current
is at 95% of its final value; the final amplitude is half the
differential peak-to-peak over 90-100 ns (a latched tank reads ~0); the
figure is the time from EN to the first crossing of 90% of it after the
kick. The figures at the five corners are below (extracted, CI).

| | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Limit |
|---|---|---|---|---|---|---|
| EN to 90% of final amplitude (ns) | 6.62 | 10.04 | 17.3 | 4.42 | 8.01 | <= 50 at ss_1v62_100 |
| Buffer bias, EN to within 1% of final (ns) | 5.24 | 7.91 | 15.6 | 4.85 | 5.54 | <= 50 |
| Buffer bias overshoot (%) | 0.82 | 1.17 | 6.14 | 0.15 | 0.36 | <= 10 |

With EN low the header is off, the tail's output leg is off, the tank is
held at a replica of its running common mode, and the mirror gate stays
biased by IREF; at enable the header turns on before the tail, so the
tank steps up, not down, and no device exceeds 2.08 V (Section 4). The
buffer's bias is timed from EN's edge in the same power-up order, the
supply long up.

## 7. Duty cycle and its mismatch run

Duty is read at the flop's clock pin at code 0 and VCTRL 0.3 V, the
highest frequency, as the share of 20 periods above VDD/2; it reads 0
unless the clock passes below 0.1 VDD and above 0.9 VDD in every cycle.
The mismatch run is sign-off's 30 fixed-seed samples at ss_1v62_m20, where
duty is lowest. The figures are below (extracted, CI).

| | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Limit |
|---|---|---|---|---|---|---|
| Duty (%) | 50.57 | 49.35 | 48.56 | 49.88 | 50.58 | 45-55 |
| Duty, 30 mismatch samples (%) | | | **43.02**-51.61 | | | 45-55 |
| Clock pin above VDD (V) | 0.068 | 0.020 | 0.003 | 0.072 | 0.059 | <= 0.1 |
| Clock pin below 0 V (V) | 0.038 | 0.016 | 0.041 | 0.044 | 0.028 | <= 0.1 |

The buffers are sized for one flop's clock pin and 8 fF of wire; the
same wire shielded at minimum spacing (23 fF) slows the edges so that
duty falls to ~30% at ss_1v62_m20 and 2.5 GHz (a scratch sweep of the
buffer; design notes, "Clock overshoot past the rails"). At the slow,
cold crossing with passives low the mismatch run misses (Section 13).

## 8. Pushing

Pushing is |df/dVDD| at VCTRL 0.9 V for each of the eight codes, from two
supplies inside 1.62-1.98 V (VDD and VDD + 0.1 V at 1.62 V, VDD and
VDD - 0.1 V at 1.98 V, VDD -+ 50 mV at 1.8 V), each from its own
operating point; EN and the code pins follow the supply, IREF, VREF and
VCTRL keep their sources. The worst code's figure is below (extracted,
CI).

| | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Limit |
|---|---|---|---|---|---|---|
| Pushing, worst code (MHz/V) | 38.9 | 46.2 | 50.3 | 31.8 | 42.1 | <= 60 |

## 9. Supply current

The supply current is the mean VDD current of a transient: running at
code 3 and VCTRL 0.9 V over 21-31 ns, disabled at codes 0 and 3 over
10-20 ns (the larger is given; at code 0 every band bit is off and each
bit's bias divider draws). IREF and VREF come from their own sources and
are not counted. The figures are below (extracted, CI).

| | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 | Limit |
|---|---|---|---|---|---|---|
| Running (mA) | 3.05 | 2.72 | 2.54 | 3.70 | 3.08 | <= 6 at tt |
| EN low (uA) | 5.02 | 4.14 | 3.86 | 6.43 | **11.32** | <= 10 |

Of the running current, the tail sinks 2.0 mA into the gm cell and each
clock buffer takes 0.43-0.51 mA at tt (`make buffer`, the buffer alone
from its schematic). With EN low, IREF (100 uA) still flows into the
mirror and the ladder still draws ~60 uA from VREF, from their own
sources.

## 10. Phase noise

An estimate, not a periodic noise analysis (ngspice has none): Leeson's
tank term from the tank's loss and the measured swing, plus the FM term
K_i^2 S_v,i / (2 df^2) of each noise source that reaches a varactor, the
control node or the tail (each unit's R_b, the ladder, VREF, IREF through
the tail mirror, the control source's 10 kOhm), with S_v,i from `.noise`
about the balanced DC point (code 3, VCTRL 0.9 V) and K_i from the
bench's own settled readings (KVCO between 0.85 and 0.95 V, the tail from
IREF at 110 uA) split among the units by the sizer's law. The stretch row
is -115 dBc/Hz and gates nothing.

The estimate at 1 MHz offset and its main terms are below, in dBc/Hz
(`make pnoise CORNER=...` on commit ba8a1d3 at the five locked corners,
runs/pnoise/CORNER.txt; no CI run of that commit yet).

| Term (estimate) | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 |
|---|---|---|---|---|---|
| f0 (GHz), KVCO (MHz/V): code 3, VCTRL 0.85-0.95 V | 2.245, 95.2 | 2.184, 98.3 | 2.230, 121.1 | 2.296, 93.9 | 2.222, 122.1 |
| Tank (Leeson) | -127.5 | -125.8 | -128.4 | -128.6 | -125.2 |
| Tail mirror (IREF's mirror gate) | -104.4 | -106.3 | -121.0 | -102.1 | -103.8 |
| Control source, 10 kOhm | -121.6 | -120.4 | -120.3 | -122.4 | -118.5 |
| R_b, largest unit (unit) | -127.5 (2) | -126.1 (2) | -127.8 (1) | -128.1 (2) | -125.0 (2) |
| Ladder | -130.4 | -128.6 | -136.7 | -131.0 | -125.8 |
| VREF, the bench's 100 Ohm / a 6.9 nV/rtHz reference | -155.5 / -141.0 | -154.0 / -140.4 | -172.7 / -157.4 | -155.0 / -139.7 | -147.6 / -134.0 |
| **Estimate, l_1mhz_dbc** | **-104.3** | **-106.0** | **-116.5** | **-102.0** | **-103.6** |

The stretch row is met only at ss_1v62_m20; it is missed by 9.0-13.0 dB
at the other four corners. There the tail mirror's reference device
dominates (94.6-98.7% of the FM noise; 97.3% at tt): its noise is
mirrored twenty times into the tail current, the tank's swing follows
the tail current, and the varactor units' effective capacitance follows
the swing. At ss_1v62_m20 the control source (44%) and the tail mirror
(38%) share it.
A reference current for this IP must therefore be quiet at 1 MHz (about
1 pA/rtHz or less); an RC filter on the mirror gate would lower the term
(design notes, "Phase-noise estimate").

## 11. The model

model/vco_model.sv is a real-number SystemVerilog model of the VCO for
simulating a PLL without the transistors. It runs in Icarus Verilog
(`iverilog -g2012`), at a timescale of 1 ps / 1 fs. Its ports are below.

| Port | Type | Function |
|---|---|---|
| `vctrl` | input real | control voltage (V) |
| `code` | input logic [2:0] | band code {B2, B1, B0} |
| `en` | input logic | enable, active high |
| `clk` | output logic | the clock, starting at 0 |

Its parameter file is named by a parameter or, at run time, a plusarg.

| Parameter or plusarg | Function |
|---|---|
| `PARAMS` (string) | parameter file; default model/params/vco_tt.params |
| `+vco_params=FILE` | parameter file at run time, over `PARAMS` |

One parameter file per locked corner lies in model/params/:
vco_tt.params, vco_ss_1v62_100.params, vco_ss_1v62_m20.params,
vco_ff_1v98_m20.params and vco_ff_1v62_100.params, each written by `make
model CORNER=...` from that corner's block simulations and not to be
edited.

Behaviour:
- EN low holds CLK low at once; each EN edge starts a new run.
- With EN high, CLK toggles every half period, each half period computed
  from the inputs present at its start.
- EN unknown gives CLK X. CODE unknown, VCTRL not a number, or VCTRL
  outside the parameter file's grid (0 to 1.6 V) gives CLK X and one
  error message; CLK resumes once the inputs are known again.
- A missing or unreadable parameter file stops the simulation.
- `make test-model` runs the model's self-checking Icarus bench (EN low
  holds CLK low with no X; the period against the equation at three codes
  and three controls; unknown inputs) and the planted cases it must fail.

The model reads like its equation:

    f     = 1 / (2 pi sqrt(L (C_fix + C_lsb code + k C_var(VCTRL, A))))
    A     = a0 + a1 code + a2 VCTRL
    C_var = 1/2 sum_i S_i(VCTRL, A)

where A is the tank's swing a side and S_i is varactor unit i's coupling
capacitor in series with its effective capacitance under that swing,
the law of the sizer's cost, tabulated in 50 mV steps of VCTRL and five
steps of A from the unit's C-V at that corner and interpolated linearly.
L is 2 nH; a0-a2 are fitted to the measured swings, then C_fix, C_lsb
and k by linear least squares, on ten transients of vco_top on the
extracted core (the eight codes at 0.9 V, the code nearest 2.25 GHz at
0.3 and 1.5 V).
The fitted parameters and the largest frequency error against the
transistors (`make model CORNER=...` on commit ba8a1d3, runs/model/) are
below; the error is at most 1% (row 7) at all five corners.

| Corner | C_fix (pF) | C_lsb (pF) | k | A (V) | Error at 6 check points (%) | Error at 10 fit points (%) |
|---|---|---|---|---|---|---|
| tt | 1.7716 | 0.1261 | 0.9391 | 0.5122 - 0.0153 code - 0.0239 VCTRL | 0.354 | 0.205 |
| ss_1v62_100 | 1.8432 | 0.1459 | 0.9388 | 0.4751 - 0.0174 code - 0.0224 VCTRL | 0.341 | 0.226 |
| ss_1v62_m20 | 1.7383 | 0.1526 | 0.9821 | 0.5326 - 0.0218 code - 0.0288 VCTRL | 0.479 | 0.265 |
| ff_1v98_m20 | 1.7263 | 0.1065 | 0.9326 | 0.5300 - 0.0124 code - 0.0245 VCTRL | 0.280 | 0.120 |
| ff_1v62_100 | 1.8478 | 0.1044 | 0.9152 | 0.4387 - 0.0112 code - 0.0192 VCTRL | 0.163 | 0.071 |

The residuals have
one shape at every corner: codes 0 and 7 read 0.05-0.48% high, the
middle codes up to 0.15% low, since one C_lsb stands for steps that move
with the code; the largest error is code 0 at VCTRL 0.3 V, ss_1v62_m20
(+0.479%). The
model's KVCO against the transistors' full sweep is in Section 5.

## 12. Layout

![The drawn core](layout.png)

The drawn core's figures are below (the README, "The drawn core").

| Figure | Value | Run |
|---|---|---|
| Core area | 153,540 um2 (the architecture's budget is 40,000 um2: Section 13) | `signoff run signoff/vco_core.toml` (CI run of commit b6f8a03) |
| Extracted wiring capacitance | 4,454 fF in all; OUTP 538 fF, OUTN 545 fF, of which 121 fF between them (commit b6f8a03) | `make pex` |
| DRC, LVS | zero errors (KLayout and Magic rules), match | `signoff run signoff/vco_core.toml` |

The core is drawn in Magic from the kit's generators
(`make layout`), every size read from the blocks' schematics: vco_gm
(ABBA quads), vco_tail (interdigitated with dummies) and vco_enable
above; the varactor array (one common-centroid row of twelve units and
two dummies, their MIMs beside it) and the band bank (MIM grids mirrored
about the tank's axis) below; the tank straps OUTP and OUTN on met4 and
met5. The inductor, the clock buffers, the flops and the clock wire stay
schematic; Magic extracts no inductance, so the inductor is the
specification's lumped model. Against Magic's own finger-by-finger
extraction, the project's extraction reads the core's mid-band frequency
within 0.027% with the MIM plate overlap kept (`make pexcheck`, tt).

## 13. Not met

The rows below are not met, each with its best figure; every one is a
row of the sign-off's pending list (`signoff/pending`). The two stretch
rows gate nothing and are printed by sign-off as missed.

| Row | Limit | Best figure | Where |
|---|---|---|---|
| Supply current, EN low | <= 10 uA | 11.32 uA at ff_1v62_100 (CI); 13.81 uA at ff_1v98_100 with passives low (a crossing, the release's array) | fast, hot corners: mostly the clock buffers' lvt devices, then the band bank and the enable block (a trace on the schematic); extracted core |
| Duty over 30 mismatch samples | 45-55% | 43.02% at ss_1v62_m20, 1 of 30 samples outside (CI); 44.63% at ss_1v62_m20 with passives low (a crossing, the release's array) | slow and cold: the buffer's duty falls and its mismatch spread adds to it; extracted core |
| Core area | <= 40,000 um2 (the architecture's budget) | 153,540 um2 | the varactor row with its MIMs (grown with the range per code that holds lock over temperature), the band bank's MIM grids and 4,800 um of divider resistor |
| KVCO ratio, stretch | <= 1.5 | 1.782 at ss_1v62_m20 | met at the other four corners (CI) |
| Phase noise at 1 MHz, estimate (stretch) | <= -115 dBc/Hz | -116.5 at ss_1v62_m20, met only there; -102.0 at ff_1v98_m20 | the tail mirror's reference device dominates (Section 10) |

The disabled current and the duty mismatch run are mended in the next
part of the plan; the crossings were not run again on this array.
