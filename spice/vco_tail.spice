* ----------------------------------------------------------------------
* vco_tail: 1:20 tail mirror with enable switch
* ----------------------------------------------------------------------
* Ports  TAIL  sinks 2.0 mA +-5% from vco_gm's TAIL while EN is high
*        IREF  100 uA pushed in by the bench; the mirror gate (~10 pF)
*        EN    rail-level enable (vco_enable's END); switches the output leg
*        VDD   ENB driver only; VSS ground and substrate
* Reference leg XRDS-XMR carries IREF whether EN is high or low, so the
* mirror gate stays biased and the tail is on with EN's edge (R5).
* Output leg: 20 units XMO01-XMO20 equal to XMR, each its own instance
* (interdigitated in the layout), then the switch XMSW to TAIL.
* Charge cancel: XMD1-XMD4 on ENB take back the channel charge that the
* output units give the gate at enable (tail peak within 7% of 2 mA).
* Figures (make headroom, tt / ss_1v62_100 / ff_1v98_m20): 2.003 / 2.005 /
* 2.032 mA at V(TAIL) 0.33 / 0.25 / 0.51 V; starved at ss_1v62_m20 (R2).
* Disabled: leakage only (23 pA at tt); IREF keeps flowing in XMR.

.subckt vco_tail TAIL IREF EN VDD VSS

* ---- reference leg
* RDS 0.35 x 2.5 um, 3.45 kOhm: XMR at V_DS 0.26-0.33 V, as the outputs
XRDS IREF DREF VSS sky130_fd_pr__res_high_po_0p35 l=2.5
* 80/1 um, 4 x 20 um: 1.25 uA/um, gm/I_D 16 /V; L 1 um for matching
XMR  DREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* ---- output leg: 20 units equal to XMR, 1:20 mirror
XMO01 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO02 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO03 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO04 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO05 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO06 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO07 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO08 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO09 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO10 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO11 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO12 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO13 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO14 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO15 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO16 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO17 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO18 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO19 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMO20 D IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* ---- enable switch
* 120/0.15 um, 24 x 5 um: R_on 8.5 Ohm at tt, 17 mV at 2 mA; TAIL inner
XMSW TAIL EN D VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* ---- charge cancel: MOS capacitors on ENB
* 4 units equal to XMO: track the outputs' channel charge over corners
XMD1 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD2 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD3 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD4 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* ---- ENB driver
* 20/10 um: ENB through ~3 pF of XMD in ~0.3 ns; 30 fF on EN
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74

.ends vco_tail
