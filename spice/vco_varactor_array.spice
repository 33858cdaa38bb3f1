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
* a 0 V tap (four corners); pfet_01v8_lvt at 0.40-0.63 V. The array uses
* pfet_01v8_lvt, the same inversion-mode device in its low-threshold flavour.
* Well of units 0 and 1: with the n-well on VDD, the body effect kept every
* unit dead below VCTRL ~0.4 V (0.63 V at ss_1v62_m20), and the step 0.3-0.4
* V had only the lowest unit's tail (sized at tt with C_fix 2.29 pF, A 0.45 V:
* predicted ratio 2.44 tt, 1.98 ss_1v62_100, 14.7 ss_1v62_m20, 2.74
* ff_1v98_m20; runs/size/wellvc0_tt.txt, made before the make targets used
* the kit's ngspice start-up file). Body on source and drain (VCTRL)
* removes the body effect: from a 0 V tap (swing 0.25 V) the unit reaches
* 0.21-0.27 V (0.48 V at ss_1v62_m20; runs/cv/reach_wellvc.csv). With the
* two lowest units so, make size CORNER=tt predicts 1.17 tt, 1.29
* ss_1v62_100, 2.57 ss_1v62_m20, 1.31 ff_1v98_m20, code range 128.8 MHz at
* tt (runs/size/final_tt.txt; one unit, before the kit's start-up file:
* 1.47 / 1.37 / 3.78 / 1.40). Still over 2.0 at ss_1v62_m20: the predicted
* first step there is -48 MHz/V against -123 at most (lvt's threshold at
* -20 C; the taps can't go below 0 V).
* What the VCTRL well costs: (1) the n-well's junction to the substrate
* (units 0-1: 4 devices, 453 um of 5 um fingers, an estimated 370-490 um2 of
* well with its taps, scaled by width from the first array's estimate; not
* in the kit's pfet model nor here; extraction gives
* it) hangs on VCTRL, reverse-biased by VCTRL, beside the 1.82 pF decoupling
* MIM; its leakage comes from the control source. (2) A higher C_min: 0.79
* against 0.51 fF/um at tt (a thinner depletion layer), so less range per um.
* (3) The accumulation side: at VCTRL 0.3 V a gate on a ~0 V tap swinging
* 0.42 V rises 0.14-0.18 V above VCTRL for 27-30% of the cycle. The unit's
* own table (sim/cv.sh CORNER 01v8_lvt DIR vctrl) covers gate above VCTRL and
* the sizer's C_eff averages over it: that side adds 0.07-0.63 fF to C_eff of
* 97-149 fF, and each unit's C rises with VCTRL at all 12 steps at every
* corner (make size's accumulation check), so KVCO keeps one sign.
* Ladder: one res_high_po string (w 1.41 um) from VREF (1.2 V, bench
* reference, never the supply) to VSS, ~20 kOhm, 60 uA; taps are ratios of
* the one string, so its sheet resistance cancels; tap 0 >= 0 V and every
* segment >= 0.5 um (the shortest drawable).
* Loss (sim/cv.sh run cv_array at the four corners, worst at VCTRL 0.3 V, R_p
* ~210 Ohm differential): the whole array costs 2.65-3.34% of the tank's
* loss (3.34% at ff_1v98_m20, res low); of it R_b (25 kOhm seen through Cc)
* 2.0-2.6% by difference (a scratch copy with R_b opened leaves 0.65-0.96%:
* the units' own loss; runs/cv/cv_array_check.txt); the
* ladder, none: it carries no differential current. The budget, R_b and
* ladder <= 3%, holds.
*
* The sized section below (unit widths and fingers, Cc, R_b, ladder lengths
* with the head resistance counted, 5 nm grid, each unit's well) is written by
* `make size` (sizer/size.tcl through sizer/array_netlist.tcl); do not edit it
* by hand. Its first sizes were chosen by hand and written by the same writer.
.subckt vco_varactor_array OUTP OUTN VCTRL VREF VDD VSS
* --- begin sized section: written by make size (sizer/size.tcl); do not edit by hand ---
* sizes by make size CORNER=tt (EB-PSO seed 1, cost 1.1711, n-well on VCTRL: units 0-1)
* 6 units a side on sky130_fd_pr__pfet_01v8_lvt, L = 0.35 um; Cc >= 5.0 x the unit's Cmax (2.93 fF/um of W);
* n-well on VCTRL (body = source = drain): units 0-1 (Cmax 2.95 fF/um of W); the others' on VDD
* R_b = 24998 Ohm (res_high_po 0.35 um, head counted); ladder 20000 Ohm from VREF = 1.20 V
* unit 0: tap t0 = 0.026 V, W = 23 x 4.970 um, Cc = 1686.6 fF (28.890 um square), n-well on VCTRL
XVP0 VCTRL gp0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=114.310 l=0.35 nf=23 ad=17.296 as=17.296 pd=126.240 ps=126.240
XVN0 VCTRL gn0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=114.310 l=0.35 nf=23 ad=17.296 as=17.296 pd=126.240 ps=126.240
XCP0 gp0 OUTP sky130_fd_pr__cap_mim_m3_1 w=28.890 l=28.890
XCN0 gn0 OUTN sky130_fd_pr__cap_mim_m3_1 w=28.890 l=28.890
XRBP0 gp0 t0 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN0 gn0 t0 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 1: tap t1 = 0.053 V, W = 22 x 5.090 um, Cc = 1652.0 fF (28.590 um square), n-well on VCTRL
XVP1 VCTRL gp1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=111.980 l=0.35 nf=22 ad=16.237 as=17.713 pd=118.360 ps=129.120
XVN1 VCTRL gn1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=111.980 l=0.35 nf=22 ad=16.237 as=17.713 pd=118.360 ps=129.120
XCP1 gp1 OUTP sky130_fd_pr__cap_mim_m3_1 w=28.590 l=28.590
XCN1 gn1 OUTN sky130_fd_pr__cap_mim_m3_1 w=28.590 l=28.590
XRBP1 gp1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN1 gn1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 2: tap t2 = 0.512 V, W = 14 x 5.035 um, Cc = 1032.9 fF (22.575 um square), n-well on VDD
XVP2 VCTRL gp2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=70.490 l=0.35 nf=14 ad=10.221 as=11.681 pd=74.550 ps=85.200
XVN2 VCTRL gn2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=70.490 l=0.35 nf=14 ad=10.221 as=11.681 pd=74.550 ps=85.200
XCP2 gp2 OUTP sky130_fd_pr__cap_mim_m3_1 w=22.575 l=22.575
XCN2 gn2 OUTN sky130_fd_pr__cap_mim_m3_1 w=22.575 l=22.575
XRBP2 gp2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN2 gn2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 3: tap t3 = 0.630 V, W = 2 x 4.870 um, Cc = 142.8 fF (8.300 um square), n-well on VDD
XVP3 VCTRL gp3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=9.740 l=0.35 nf=2 ad=1.412 as=2.825 pd=10.320 ps=20.640
XVN3 VCTRL gn3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=9.740 l=0.35 nf=2 ad=1.412 as=2.825 pd=10.320 ps=20.640
XCP3 gp3 OUTP sky130_fd_pr__cap_mim_m3_1 w=8.300 l=8.300
XCN3 gn3 OUTN sky130_fd_pr__cap_mim_m3_1 w=8.300 l=8.300
XRBP3 gp3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN3 gn3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 4: tap t4 = 0.718 V, W = 19 x 5.060 um, Cc = 1408.7 fF (26.390 um square), n-well on VDD
XVP4 VCTRL gp4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=96.140 l=0.35 nf=19 ad=14.674 as=14.674 pd=107.000 ps=107.000
XVN4 VCTRL gn4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=96.140 l=0.35 nf=19 ad=14.674 as=14.674 pd=107.000 ps=107.000
XCP4 gp4 OUTP sky130_fd_pr__cap_mim_m3_1 w=26.390 l=26.390
XCN4 gn4 OUTN sky130_fd_pr__cap_mim_m3_1 w=26.390 l=26.390
XRBP4 gp4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN4 gn4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 5: tap t5 = 1.137 V, W = 14 x 4.830 um, Cc = 991.0 fF (22.110 um square), n-well on VDD
XVP5 VCTRL gp5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=67.620 l=0.35 nf=14 ad=9.805 as=11.206 pd=71.680 ps=81.920
XVN5 VCTRL gn5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=67.620 l=0.35 nf=14 ad=9.805 as=11.206 pd=71.680 ps=81.920
XCP5 gp5 OUTP sky130_fd_pr__cap_mim_m3_1 w=22.110 l=22.110
XCN5 gn5 OUTN sky130_fd_pr__cap_mim_m3_1 w=22.110 l=22.110
XRBP5 gp5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN5 gn5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* ladder: segment k from t(k-1) (VSS for k = 0) to t(k) (VREF for k = N)
XRL0 VSS t0 VSS sky130_fd_pr__res_high_po_1p41 l=0.685
XRL1 t0 t1 VSS sky130_fd_pr__res_high_po_1p41 l=0.725
XRL2 t1 t2 VSS sky130_fd_pr__res_high_po_1p41 l=31.975
XRL3 t2 t3 VSS sky130_fd_pr__res_high_po_1p41 l=7.305
XRL4 t3 t4 VSS sky130_fd_pr__res_high_po_1p41 l=5.185
XRL5 t4 t5 VSS sky130_fd_pr__res_high_po_1p41 l=29.030
XRL6 t5 VREF VSS sky130_fd_pr__res_high_po_1p41 l=3.365
* ladder segments (Ohm, tt): 436 445 7653 1963 1474 6974 1054
* --- end sized section ---
* VCTRL decoupling: 30 x 30 um MIM, 1.82 pF (c0 on VCTRL). With the bench's
* 10 kOhm source it makes a pole at 1/(2 pi 10k 1.82p) = 8.7 MHz, well above
* a clock PLL's loop bandwidth; it keeps VCTRL an RF ground for the units'
* source/drain currents at 2f and in common mode.
XCDEC VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vco_varactor_array
