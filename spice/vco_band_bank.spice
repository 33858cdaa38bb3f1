* ----------------------------------------------------------------------
* vco_band_bank: 3-bit band bank of the tank
* ----------------------------------------------------------------------
* Ports  OUTP OUTN tank; B0-B2 band code (static, rail level); VDD VSS
* Bit k (weight 2^k): 2^k unit MIM pairs, OUTP-sa<k> and OUTN-sb<k>, and
* an nfet switch XSW<k> from sa<k> to sb<k>. B<k> = 1 switches the pair
* in: code 7 is the lowest band.
* Bias (R3): sa<k>, sb<k> through 50 kOhm from m<k>, a divider on the
* bit's complement bb<k>:
*   on:  m<k> = 0 V, V_GS = VDD
*   off: m<k> = 0.6 VDD, junctions reversed, no terminal pair over ~1.5 V
* m<k> is a differential virtual ground; the 50 kOhm load the tank only
* with a bit off (at most 0.6% of its loss).
* Bottom plates (c1) on the tank side: fixed capacitance, not switched.
* LSB step 0.291 pF a side at tt, ~65 MHz at 2.25 GHz.

.subckt vco_band_bank OUTP OUTN B0 B1 B2 VDD VSS
* ---- bit 0 (C)
* switch 135/0.15 um, 27 x 5 um: Q >= 48 at every corner (budget 40)
* MIM 13.08 um square, 0.350 pF: 0.291 pF a side through the off switch
XSW0 sa0 B0 sb0 VSS sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=27 ad=20.3 as=20.3 pd=148.12 ps=148.12
XC0P0 sa0 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC0N0 sb0 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bit 1 (2C): switch and MIMs doubled
XSW1 sa1 B1 sb1 VSS sky130_fd_pr__nfet_01v8 w=270 l=0.15 nf=54 ad=39.15 as=40.6 pd=285.66 ps=296.24
XC1P0 sa1 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1P1 sa1 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1N0 sb1 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1N1 sb1 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bit 2 (4C): switch and MIMs doubled again
XSW2 sa2 B2 sb2 VSS sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.32 ps=581.9
XC2P0 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P1 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P2 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P3 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N0 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N1 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N2 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N3 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bias per bit: bb = not B, divider bb-m-VSS, 50k to each node
* inverter 2/1 um: a static bit, minimum drive
* RT/RD 640k/960k: m at 0.6 VDD; ~1.1 uA a bit off (disabled row 10 uA)
* RA/RB 49.21 um, 50 kOhm: 0.6% of the tank's loss at most
XIP0 bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT0 bb0 m0 VSS sky130_fd_pr__res_high_po_0p35 l=640.33
XRD0 m0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=961.47
XRA0 m0 sa0 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XRB0 m0 sb0 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XIP1 bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT1 bb1 m1 VSS sky130_fd_pr__res_high_po_0p35 l=640.33
XRD1 m1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=961.47
XRA1 m1 sa1 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XRB1 m1 sb1 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XIP2 bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT2 bb2 m2 VSS sky130_fd_pr__res_high_po_0p35 l=640.33
XRD2 m2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=961.47
XRA2 m2 sa2 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XRB2 m2 sb2 VSS sky130_fd_pr__res_high_po_0p35 l=49.21
* ---- no fixed MIM pair: the array's range (D1) fills the tank (R6)
.ends vco_band_bank
