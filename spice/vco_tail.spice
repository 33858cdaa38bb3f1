* ----------------------------------------------------------------------
* vco_tail: 1:20 tail mirror with enable switch
* ----------------------------------------------------------------------
* vco_tail: tail current source of the VCO, a 1:20 nfet_01v8 mirror with an enable switch.
*
* Ports  TAIL  sinks 2.0 mA from vco_gm's TAIL to VSS when EN is high
*        IREF  100 uA pushed in by the bench (from a bench node, never VDD); the mirror gate
*        EN    rail-level enable (vco_enable's END: on after the header, off before it);
*              switches the output leg only
*        VDD   unused here (kept in the port list); VSS ground and substrate
*
* Structure  reference unit XMR, diode-connected through RDS; 20 output units XMO01-XMO20,
*            each equal to the reference unit and drawn as its own instance (interdigitated
*            with dummies in the layout); output drains on node D; series switch XMSW from
*            D to TAIL with its gate on EN.  The reference leg carries IREF whether EN is high
*            or low, so the mirror gate (~10 pF) stays biased while disabled and the tail is on
*            as soon as XMSW turns on (R5); the gate never has to be recharged by 100 uA.
*
* Budget (the architecture; design review R2, R5)
*   TAIL = 2.0 mA +-5% where saturated, ratio 1:20 unit for unit; on within 5 ns of EN.
*   sim/headroom.sp (balanced point, IREF 100 uA): 2.003 mA at tt (V(TAIL) 0.33 V), 2.005 at
*   ss_1v62_100 (0.25 V), 2.032 at ff_1v98_m20 (0.51 V); 0.97 mA at ss_1v62_m20, where the
*   pairs leave 0.04 V and the tail is starved (R2).  95% of the current is reached with EN's
*   edge itself (within 0.02 ns of EN's 50% point); see "Turn-on" below for the overshoot.
*
* Sizes and their reasons (sim/headroom.sp, tt / ss_1v62_100; and one-device sweeps, made
* before the make targets used the kit's ngspice start-up file: see the design notes)
*   XMR, XMO  80/1 um, nf = 4 x 20 um: 1.25 uA/um at L = 1 um, moderate inversion
*        (gm/I_D 16 /V, V_GS 0.67 / 0.65 V), V_dsat 0.10 / 0.13 V: saturated from a V_DS of
*        ~0.15 V; C_gg 0.41 pF a unit, 8.6 pF on IREF in all.  L = 1 um (>= 1 um) for matching
*        and output resistance.  Past the knee the current still rises ~6% per 0.3 V (DIBL),
*        hence RDS.
*   RDS  res_high_po 0.35 x 2.5 um, 3.45 kOhm at tt (3.9 at ss_1v62_100): drops 0.35-0.39 V
*        at 100 uA, so XMR sits at V_DS = V_GS - I R = 0.32 / 0.26 V, next to the output's
*        0.32 / 0.23 V (mirror V_DS).  A plain diode (V_DS = V_GS) gave 20 x 0.95-0.98 at the outputs'
*        V_DS (and 20 x 0.91 at 0.15 V); with RDS the tail is within +0.1 to +1.6% of 2.0 mA at
*        the three saturated corners.  Its +-14% moves
*        V_DS(ref) by ~0.05 V, the current by ~1%.  Its noise reaches the current only
*        through XMR's g_ds.
*   XMSW 120/0.15 um, nf = 24 x 5 um, gate on EN: R_on 8.5 Ohm at tt, 12 Ohm at ss_1v62_100,
*        5 Ohm at ff_1v98_m20: a V_DS cost of 17 / 25 / 10 mV at 2 mA; gate 0.15 pF on EN.
*   Disabled: no VDD current but leakage (23 pA at tt); IREF keeps flowing in XMR.
*
* Turn-on: with EN low the outputs sit at V_DS = 0 (triode, full channel); at enable they
* give ~1/3 of their channel charge back to the gate net.  XMD1-XMD4, four units as MOS
* capacitors on ENB, form their channels on the same edge and take it back, tracking
* C_ox W L (V_GS - V_th) over corners: tail peak 2.01 / 2.14 / 2.08 mA at tt / ss_1v62_100 /
* ff_1v98_m20, within 5% of its current 0.5-1.1 ns after EN (`make headroom`;
* the history is in the design notes).
*   XMD  4 x 80/1 um, equal to XMO: count from one scratch run of the whole VCO with the
*        tank held near its running level while disabled (the mirror gate's kick at
*        ff_1v98_m20 from +75 to +14 mV).
*   XIP/XIN  20/10 um inverter: ENB falls through ~3 pF of XMD in ~0.3 ns, well inside
*        the gate net's ~5.5 ns; 30 fF more on EN.

.subckt vco_tail TAIL IREF EN VDD VSS

* reference leg: IREF -> RDS -> drain of XMR; gate on IREF
XRDS IREF DREF VSS sky130_fd_pr__res_high_po_0p35 l=2.5
XMR  DREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* output leg: 20 units equal to XMR, drains on D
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

* enable switch: TAIL side as drain (the inner strips)
XMSW TAIL EN D VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* charge cancel: units as MOS capacitors, source and drain on ENB
XMD1 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD2 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD3 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMD4 ENB IREF ENB VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* ENB driver
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74

.ends vco_tail
