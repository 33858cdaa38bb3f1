* ----------------------------------------------------------------------
* vco_varactor_array: distributed-bias MOS varactor array of the tank
* ----------------------------------------------------------------------
* Ports  OUTP OUTN tank; VCTRL control (KVCO < 0); VREF 1.2 V ladder top
* 6 inversion-mode pfet_01v8_lvt units a side (R1: pfet_01v8 can't reach
* VCTRL 0.3 V). Unit i: gate gp<i>/gn<i> AC-coupled to OUTP/OUTN by its
* MIM Cc, biased from ladder tap t<i> through R_b; source and drain on
* VCTRL; n-well on VDD (units 0-1: VCTRL). Its C rises as VCTRL passes
* its tap plus |V_th|. P and N units share a tap: no differential ladder
* current. Units 0-1, the bottom of the range:
*   n-well on VCTRL      no body effect: reach 0.17-0.42 V
*   1 um fingers         |V_th| 24 mV lower than 5 um (ss, -20 C)
*   unit 0's R_b on VSS  tap 0 V; oxide V_SG <= 1.88 V (rule 2.08)
* Sized section (`make size`): Cc >= 5 x the unit's C, gate swings
* 0.83-0.97 of the tank; R_b 25 kOhm; ladder 1.41 um, 24 mV segments.
.subckt vco_varactor_array OUTP OUTN VCTRL VREF VDD VSS
* --- begin sized section: written by make size (sizer/size.tcl); do not edit by hand ---
* sizes by make size CORNER=all (EB-PSO seed 1, cost 1.6246, n-well on VCTRL: units 0-1)
* 6 units a side on sky130_fd_pr__pfet_01v8_lvt, L = 0.35 um; Cc >= 5.0 x the unit's Cmax (2.93 fF/um of W);
* n-well on VCTRL (body = source = drain): units 0-1 (Cmax 2.95 fF/um of W); the others' on VDD
* R_b = 24998 Ohm (res_high_po 0.35 um, head counted); ladder 20000 Ohm from VREF = 1.20 V
* unit 0: tap t0 = 0.000 V, W = 120 x 1.000 um, Cc = 1770.1 fF (29.600 um square), n-well on VCTRL
XVP0 VCTRL gp0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=120 ad=17.400 as=17.690 pd=154.800 ps=157.380
XVN0 VCTRL gn0 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=120 ad=17.400 as=17.690 pd=154.800 ps=157.380
XCP0 gp0 OUTP sky130_fd_pr__cap_mim_m3_1 w=29.600 l=29.600
XCN0 gn0 OUTN sky130_fd_pr__cap_mim_m3_1 w=29.600 l=29.600
XRBP0 gp0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN0 gn0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 1: tap t1 = 0.024 V, W = 120 x 0.995 um, Cc = 1761.2 fF (29.525 um square), n-well on VCTRL
XVP1 VCTRL gp1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=119.400 l=0.35 nf=120 ad=17.313 as=17.602 pd=154.200 ps=156.770
XVN1 VCTRL gn1 VCTRL VCTRL sky130_fd_pr__pfet_01v8_lvt w=119.400 l=0.35 nf=120 ad=17.313 as=17.602 pd=154.200 ps=156.770
XCP1 gp1 OUTP sky130_fd_pr__cap_mim_m3_1 w=29.525 l=29.525
XCN1 gn1 OUTN sky130_fd_pr__cap_mim_m3_1 w=29.525 l=29.525
XRBP1 gp1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN1 gn1 t1 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 2: tap t2 = 0.484 V, W = 22 x 5.045 um, Cc = 1626.2 fF (28.365 um square), n-well on VDD
XVP2 VCTRL gp2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=110.990 l=0.35 nf=22 ad=16.094 as=17.557 pd=117.370 ps=128.040
XVN2 VCTRL gn2 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=110.990 l=0.35 nf=22 ad=16.094 as=17.557 pd=117.370 ps=128.040
XCP2 gp2 OUTP sky130_fd_pr__cap_mim_m3_1 w=28.365 l=28.365
XCN2 gn2 OUTN sky130_fd_pr__cap_mim_m3_1 w=28.365 l=28.365
XRBP2 gp2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN2 gn2 t2 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 3: tap t3 = 0.732 V, W = 17 x 5.045 um, Cc = 1256.5 fF (24.915 um square), n-well on VDD
XVP3 VCTRL gp3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=85.765 l=0.35 nf=17 ad=13.167 as=13.167 pd=96.030 ps=96.030
XVN3 VCTRL gn3 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=85.765 l=0.35 nf=17 ad=13.167 as=13.167 pd=96.030 ps=96.030
XCP3 gp3 OUTP sky130_fd_pr__cap_mim_m3_1 w=24.915 l=24.915
XCN3 gn3 OUTN sky130_fd_pr__cap_mim_m3_1 w=24.915 l=24.915
XRBP3 gp3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN3 gn3 t3 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 4: tap t4 = 0.893 V, W = 2 x 1.045 um, Cc = 30.7 fF (3.765 um square), n-well on VDD
XVP4 VCTRL gp4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=2.090 l=0.35 nf=2 ad=0.303 as=0.606 pd=2.670 ps=5.340
XVN4 VCTRL gn4 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=2.090 l=0.35 nf=2 ad=0.303 as=0.606 pd=2.670 ps=5.340
XCP4 gp4 OUTP sky130_fd_pr__cap_mim_m3_1 w=3.765 l=3.765
XCN4 gn4 OUTN sky130_fd_pr__cap_mim_m3_1 w=3.765 l=3.765
XRBP4 gp4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN4 gn4 t4 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* unit 5: tap t5 = 1.156 V, W = 24 x 5.000 um, Cc = 1758.2 fF (29.500 um square), n-well on VDD
XVP5 VCTRL gp5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=24 ad=17.400 as=18.850 pd=126.960 ps=137.540
XVN5 VCTRL gn5 VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=120.000 l=0.35 nf=24 ad=17.400 as=18.850 pd=126.960 ps=137.540
XCP5 gp5 OUTP sky130_fd_pr__cap_mim_m3_1 w=29.500 l=29.500
XCN5 gn5 OUTN sky130_fd_pr__cap_mim_m3_1 w=29.500 l=29.500
XRBP5 gp5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
XRBN5 gn5 t5 VSS sky130_fd_pr__res_high_po_0p35 l=24.120
* ladder: segment k from t(k-1) (VSS for the lowest) to t(k) (VREF for k = N)
XRL1 VSS t1 VSS sky130_fd_pr__res_high_po_1p41 l=0.510
XRL2 t1 t2 VSS sky130_fd_pr__res_high_po_1p41 l=32.055
XRL3 t2 t3 VSS sky130_fd_pr__res_high_po_1p41 l=16.725
XRL4 t3 t4 VSS sky130_fd_pr__res_high_po_1p41 l=10.420
XRL5 t4 t5 VSS sky130_fd_pr__res_high_po_1p41 l=17.765
XRL6 t5 VREF VSS sky130_fd_pr__res_high_po_1p41 l=2.000
* ladder segments (Ohm, tt): 396 7672 4136 2681 4376 739
* --- end sized section ---
* VCTRL decoupling, c0 on VCTRL: RF ground for the units' 2f currents
* 30 um square, 1.82 pF: pole 8.7 MHz with 10 kOhm, above the PLL's loop
XCDEC VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends vco_varactor_array
