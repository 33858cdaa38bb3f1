* vco_varactor_array: the distributed-bias varactor array of the tank.
* N = 6 inversion-mode pfet units a side. Unit i: gate gp<i>/gn<i> AC-coupled
* to OUTP/OUTN by its own MIM Cc (top plate c0 on the gate, bottom plate on the
* tank: its parasitic is tank capacitance) and biased from ladder tap t<i>
* through R_b; source and drain on VCTRL; n-well on VDD, except units 0 and 1
* (the two lowest taps, settings::well_vctrl = 2): n-well on VCTRL.
* V_GS = V(t<i>) - VCTRL: a unit inverts, and its capacitance rises, as VCTRL
* rises past V(t<i>) + |V_th|, so the frequency falls: KVCO < 0.
* The P and N units of one offset share a tap: they swing in opposite phase,
* so the ladder carries no differential RF current.
* Device (finding R1, `make cv`, runs/cv/reach.csv): pfet_01v8, the specified
* unit, first changes its C_eff by 10% of its range at VCTRL 0.63-0.87 V from
* a 0 V tap (four corners); pfet_01v8_lvt at 0.41-0.64 V. The array uses
* pfet_01v8_lvt, the same inversion-mode device in its low-threshold flavour.
* Well of units 0 and 1: with the n-well on VDD, the body effect kept every
* unit dead below VCTRL ~0.4 V (0.64 V at ss_1v62_m20), and the step 0.3-0.4
* V had only the lowest unit's tail (sized at tt with C_fix 2.29 pF, A 0.45 V:
* predicted ratio 2.44 tt, 1.98 ss_1v62_100, 14.7 ss_1v62_m20, 2.74
* ff_1v98_m20; runs/size/wellvc0_tt.txt). Body on source and drain (VCTRL)
* removes the body effect: from a 0 V tap (swing 0.25 V) the unit reaches
* 0.23-0.28 V (0.49 V at ss_1v62_m20; runs/cv/reach_wellvc.csv). With the
* two lowest units so, make size CORNER=tt predicts 1.19 tt, 1.30
* ss_1v62_100, 2.73 ss_1v62_m20, 1.35 ff_1v98_m20, code range 108.4 MHz at
* tt (runs/size/final_tt.txt; one unit: 1.47 / 1.37 / 3.78 / 1.40). Still
* over 2.0 at ss_1v62_m20: the first step there is -38 MHz/V against -103 at
* most (lvt's threshold at -20 C; the taps can't go below 0 V).
* What the VCTRL well costs: (1) the n-well's junction to the substrate
* (units 0-1: 4 devices, 370 um of 5 um fingers, an estimated 300-400 um2 of
* well with its taps, not in the kit's pfet model nor here; extraction gives
* it) hangs on VCTRL, reverse-biased by VCTRL, beside the 1.82 pF decoupling
* MIM; its leakage comes from the control source. (2) A higher C_min: 0.79
* against 0.51 fF/um at tt (a thinner depletion layer), so less range per um.
* (3) The accumulation side: at VCTRL 0.3 V a gate on a ~0 V tap swinging
* 0.42 V rises 0.14-0.18 V above VCTRL for 27-30% of the cycle. The unit's
* own table (sim/cv.sh CORNER 01v8_lvt DIR vctrl) covers gate above VCTRL and
* the sizer's C_eff averages over it: that side adds 0.1-0.45 fF to C_eff of
* 56-153 fF, and each unit's C rises with VCTRL at all 12 steps at every
* corner (make size's accumulation check), so KVCO keeps one sign.
* Ladder: one res_high_po string (w 1.41 um) from VREF (1.2 V, bench
* reference, never the supply) to VSS, ~20 kOhm, 60 uA; taps are ratios of
* the one string, so its sheet resistance cancels; tap 0 >= 0 V and every
* segment >= 0.5 um (the shortest drawable).
* Loss (sim/cv.sh run cv_array at the four corners, worst at VCTRL 0.3 V, R_p
* ~210 Ohm differential): the whole array costs 2.53-3.18% of the tank's
* loss (3.18% at ff_1v98_m20, res low); of it R_b (25 kOhm seen through Cc)
* 2.0-2.6% by difference (a scratch copy with R_b opened leaves 0.53-0.76%:
* the units' own loss, 0.18% at ff_1v98_m20 with the first hand sizes); the
* ladder, none: it carries no differential current. The budget, R_b and
* ladder <= 3%, holds.
*
* The sized section below (unit widths and fingers, Cc, R_b, ladder lengths
* with the head resistance counted, 5 nm grid, each unit's well) is written by
* `make size` (sizer/size.tcl through sizer/array_netlist.tcl); do not edit it
* by hand. Its first sizes were chosen by hand and written by the same writer.
.subckt vco_varactor_array OUTP OUTN VCTRL VREF VDD VSS
* --- begin sized section: written by make size (sizer/size.tcl); do not edit by hand ---
* sizes by make size CORNER=tt (EB-PSO seed 1, cost 1.1893, n-well on VCTRL: units 0-1)
* 6 units a side on sky130_fd_pr__pfet_01v8_lvt, L = 0.35 um; Cc >= 5.0 x the unit's Cmax (2.93 fF/um of W);
* n-well on VCTRL (body = source = drain): units 0-1 (Cmax 2.95 fF/um of W); the others' on VDD
* R_b = 24998 Ohm (res_high_po 0.35 um, head counted); ladder 20001 Ohm from VREF = 1.20 V
* unit 0: tap t0 = 0.024 V, W = 24 x 5.000 um, Cc = 1770.1 fF (29.600 um square), n-well on VCTRL
XVP0 VCTRL gp0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=24 ad=17.400 as=18.850 pd=126.960 ps=137.540
XVN0 VCTRL gn0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=24 ad=17.400 as=18.850 pd=126.960 ps=137.540
XCP0 gp0 OUTP sky130_fd_pr__cap_mim_m3_1 w=29.600 l=29.600
XCN0 gn0 OUTN sky130_fd_pr__cap_mim_m3_1 w=29.600 l=29.600
XRBP0 gp0 t0 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN0 gn0 t0 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 1: tap t1 = 0.048 V, W = 13 x 5.010 um, Cc = 961.0 fF (21.770 um square), n-well on VCTRL
XVP1 VCTRL gp1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=65.130 l=0.35 nf=13 ad=10.170 as=10.170 pd=74.200 ps=74.200
XVN1 VCTRL gn1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=65.130 l=0.35 nf=13 ad=10.170 as=10.170 pd=74.200 ps=74.200
XCP1 gp1 OUTP sky130_fd_pr__cap_mim_m3_1 w=21.770 l=21.770
XCN1 gn1 OUTN sky130_fd_pr__cap_mim_m3_1 w=21.770 l=21.770
XRBP1 gp1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN1 gn1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 2: tap t2 = 0.094 V, W = 1 x 2.020 um, Cc = 29.6 fF (3.700 um square), n-well on VDD
XVP2 VCTRL gp2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=2.020 l=0.35 nf=1 ad=0.586 as=0.586 pd=4.620 ps=4.620
XVN2 VCTRL gn2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=2.020 l=0.35 nf=1 ad=0.586 as=0.586 pd=4.620 ps=4.620
XCP2 gp2 OUTP sky130_fd_pr__cap_mim_m3_1 w=3.700 l=3.700
XCN2 gn2 OUTN sky130_fd_pr__cap_mim_m3_1 w=3.700 l=3.700
XRBP2 gp2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN2 gn2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 3: tap t3 = 0.600 V, W = 3 x 5.425 um, Cc = 238.5 fF (10.770 um square), n-well on VDD
XVP3 VCTRL gp3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=16.275 l=0.35 nf=3 ad=3.146 as=3.146 pd=22.860 ps=22.860
XVN3 VCTRL gn3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=16.275 l=0.35 nf=3 ad=3.146 as=3.146 pd=22.860 ps=22.860
XCP3 gp3 OUTP sky130_fd_pr__cap_mim_m3_1 w=10.770 l=10.770
XCN3 gn3 OUTN sky130_fd_pr__cap_mim_m3_1 w=10.770 l=10.770
XRBP3 gp3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN3 gn3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 4: tap t4 = 0.627 V, W = 24 x 4.995 um, Cc = 1756.5 fF (29.485 um square), n-well on VDD
XVP4 VCTRL gp4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=119.880 l=0.35 nf=24 ad=17.383 as=18.831 pd=126.840 ps=137.410
XVN4 VCTRL gn4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=119.880 l=0.35 nf=24 ad=17.383 as=18.831 pd=126.840 ps=137.410
XCP4 gp4 OUTP sky130_fd_pr__cap_mim_m3_1 w=29.485 l=29.485
XCN4 gn4 OUTN sky130_fd_pr__cap_mim_m3_1 w=29.485 l=29.485
XRBP4 gp4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN4 gn4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 5: tap t5 = 1.130 V, W = 11 x 5.075 um, Cc = 818.1 fF (20.075 um square), n-well on VDD
XVP5 VCTRL gp5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=55.825 l=0.35 nf=11 ad=8.831 as=8.831 pd=64.380 ps=64.380
XVN5 VCTRL gn5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=55.825 l=0.35 nf=11 ad=8.831 as=8.831 pd=64.380 ps=64.380
XCP5 gp5 OUTP sky130_fd_pr__cap_mim_m3_1 w=20.075 l=20.075
XCN5 gn5 OUTN sky130_fd_pr__cap_mim_m3_1 w=20.075 l=20.075
XRBP5 gp5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN5 gn5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* ladder: segment k from t(k-1) (VSS for k = 0) to t(k) (VREF for k = N)
XRL0 VSS t0 VSS sky130_fd_pr__res_high_po_1p41 l=0.530
XRL1 t0 t1 VSS sky130_fd_pr__res_high_po_1p41 l=0.500
XRL2 t1 t2 VSS sky130_fd_pr__res_high_po_1p41 l=2.160
XRL3 t2 t3 VSS sky130_fd_pr__res_high_po_1p41 l=35.315
XRL4 t3 t4 VSS sky130_fd_pr__res_high_po_1p41 l=0.800
XRL5 t4 t5 VSS sky130_fd_pr__res_high_po_1p41 l=35.150
XRL6 t5 VREF VSS sky130_fd_pr__res_high_po_1p41 l=3.820
* ladder segments (Ohm, tt): 400 393 776 8424 463 8386 1159
* --- end sized section ---
* VCTRL decoupling: 30 x 30 um MIM, 1.82 pF (c0 on VCTRL). With the bench's
* 10 kOhm source it makes a pole at 1/(2 pi 10k 1.82p) = 8.7 MHz, well above
* a clock PLL's loop bandwidth; it keeps VCTRL an RF ground for the units'
* source/drain currents at 2f and in common mode.
XCDEC VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vco_varactor_array
