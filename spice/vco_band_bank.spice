* ----------------------------------------------------------------------
* vco_band_bank: 3-bit band bank and fixed tank capacitance
* ----------------------------------------------------------------------
* vco_band_bank: the 3-bit band bank and the fixed capacitance of the tank.
* Bit k (weight 1, 2, 4): 2^k unit MIM pairs, OUTP-sa<k> and OUTN-sb<k>,
* with an nfet_01v8 switch XSW<k> between sa<k> and sb<k>. B<k> = 1 switches
* the pair in (more capacitance, lower frequency: code 7 is the lowest band).
* Bias (finding R3): sa<k>/sb<k> are held through 50 kOhm from m<k>, a
* 640k/960k divider on the bit's complement bb<k> (one inverter per bit):
*   on:  B<k> = VDD, bb<k> = 0, m<k> = 0 V:     V_GS = VDD
*   off: B<k> = 0,   bb<k> = VDD, m<k> = 0.6 VDD (0.97-1.19 V): junctions
*        reverse-biased and, with the tank's ~0.3 V a side on top, no
*        terminal pair above ~1.5 V (sim/bandbank_dc.sp at ff_1v98_m20)
* m<k> is a differential virtual ground (sa<k> and sb<k> swing in opposite
* phase); the 50 kOhm bias resistors load the tank only when a bit is off:
* 3 a side, 210/(2 x 50k/3) = 0.6% of the tank's loss at most.
* Step: S ~ 65 MHz at 2.25 GHz needs dC_diff = 2 (S/f) C_diff = 2 (65/2250)
* 2.5 pF = 0.144 pF, 0.289 pF a side. The unit MIM is 13.08 um square,
* 0.350 pF: the off switch leaves ~17% of it in series with its junctions,
* so the LSB step is 0.291 pF a side at tt (sim/cv.sh run bandbank_ac tt).
* Switch: L 0.15 um; R_on W = 1.11 kOhm um at ss_1v62_100 (V_GS 1.62 V, hot).
* 105 um gave Q 37 there (added C over added loss, LSB); 135 um in 27
* fingers of 5 um gives >= 48.4 at every corner (sim/cv.sh run bandbank_ac, with
* the kit's ngspice start-up file), doubled per bit.
* MIM bottom plates (c1) on the tank side: their parasitic is fixed tank
* capacitance, not switched.
.subckt vco_band_bank OUTP OUTN B0 B1 B2 VDD VSS
* ---- bit 0 (C) ----
XSW0 sa0 B0 sb0 VSS sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=27 ad=20.3 as=20.3 pd=148.12 ps=148.12
XC0P0 sa0 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC0N0 sb0 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bit 1 (2C) ----
XSW1 sa1 B1 sb1 VSS sky130_fd_pr__nfet_01v8 w=270 l=0.15 nf=54 ad=39.15 as=40.6 pd=285.66 ps=296.24
XC1P0 sa1 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1P1 sa1 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1N0 sb1 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC1N1 sb1 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bit 2 (4C) ----
XSW2 sa2 B2 sb2 VSS sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.32 ps=581.9
XC2P0 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P1 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P2 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2P3 sa2 OUTP sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N0 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N1 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N2 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
XC2N3 sb2 OUTN sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* ---- bias, per bit: inverter (bb = not B), divider bb-m-VSS 640k/960k, 50k to each switch node ----
* The divider only holds m<k> against junction leakage: 1.6 MOhm draws
* ~1.1 uA a bit that is off at 1.8 V (~1.5 uA at ff_1v98_m20, res low),
* leaving room for vco_enable's replica in the 10 uA disabled row at code 0
* (history: the design notes, "Disabled current").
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
* ---- fixed MIM pair (R6): completes the tank ----
* Two squares across the tank in opposite orientation (symmetric bottom
* plates). Size: code 3 at VCTRL 0.9 V at tt on the extracted core (bench
* core) at 2.245 GHz, between the corners' coverage limits (design notes,
* "Fixed tank capacitance, on the extraction").
XCFP OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50
XCFN OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.50 l=4.50
.ends vco_band_bank
