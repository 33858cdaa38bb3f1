* ----------------------------------------------------------------------
* vco_gm: complementary cross-coupled negative-resistance cell
* ----------------------------------------------------------------------
* Ports  OUTP OUTN  tank nodes (each pair's drains; gates on the other side)
*        TAIL       nfet pair's sources; vco_tail sinks 2.0 mA
*        VP         pfet pair's sources; VDD through vco_enable's header
*        VDD VSS    pfet n-well; nfet body (p-substrate)
* Each device is two instances (a, b): ABBA quads in the layout, one
* mismatch draw each. L 0.15 um; 5 um fingers, drains inside:
* AD = nf/2 Wf 0.29, AS = (nf/2+1) Wf 0.29, PD = nf (Wf+0.29),
* PS = (nf+2)(Wf+0.29).
* Budget (R2): (gm_n + gm_p)/2 >= 2/R_p, R_p 200 Ohm, at ss_1v62_100:
* 13.7 mS, loop gain 2.75 (make headroom). Tank share (R6): 2.20 pF a
* side small-signal, 1.78-1.92 pF at full swing.

.subckt vco_gm OUTP OUTN TAIL VP VDD VSS

* ---- pfet pair
* 2 x 400 um a device: 1.25 uA/um, a third of the nfet's mobility;
* gm_p 11.7 mS, V_SG 0.66 V at ss_1v62_100
XM1Pa OUTP OUTN VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM1Pb OUTP OUTN VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM2Pa OUTN OUTP VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM2Pb OUTN OUTP VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* ---- nfet pair, body on VSS (no deep n-well)
* 2 x 200 um a device: 2.5 uA/um, gm/I_D 16 /V; gm_n 15.8 mS,
* V_GS 0.72 V at ss_1v62_100
XM1Na OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM1Nb OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2Na OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2Nb OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

.ends vco_gm
