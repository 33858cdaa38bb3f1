* ----------------------------------------------------------------------
* vco_gm: complementary cross-coupled negative-resistance cell
* ----------------------------------------------------------------------
* vco_gm: complementary cross-coupled negative-resistance cell of the LC VCO.
*
* Ports  OUTP OUTN  tank nodes (each pair's drains; each side's gates on the other side)
*        TAIL       common source of the nfet pair; vco_tail sinks 2.0 mA from it to VSS
*        VP         common source of the pfet pair; VDD through vco_enable's header
*        VDD VSS    supply (pfet n-well on VDD; nfet body on VSS, the p-substrate)
*
* Structure  pfet_01v8 pair M1P/M2P, sources on VP; nfet_01v8 pair M1N/M2N, sources on
*            TAIL.  Drain on OUTP, gate on OUTN for the "1" devices; the mirror image for
*            the "2" devices.  Each device is two separate instances (a, b) so that the
*            layout can place each pair as an ABBA quad and each half takes its own
*            mismatch draw.  L = 0.15 um everywhere.  Fingers 5 um; even finger count with
*            the drain inside (nf/2 drain strips, nf/2+1 source strips), 0.29 um strips:
*            AD = nf/2 Wf 0.29, AS = (nf/2+1) Wf 0.29, PD = nf (Wf+0.29), PS = (nf+2)(Wf+0.29).
*
* Budget (the architecture; design review R2, R6)
*   Loop gain  (gm_n + gm_p)/2 >= 2/R_p at ss_1v62_100 at the balanced point, 1 mA in each
*              device.  R_p is taken as 200 Ohm differential (the low end of "~200-220 Ohm with
*              everything else"; the inductor alone gives 283 Ohm), so the budget is 10 mS.
*              Met: 13.7 mS, loop gain 2.75 (3.89 at 283 Ohm; 2.59 counting the cell's own
*              g_ds as tank loss) - sim/headroom.sp at ss_1v62_100.
*   Headroom   V_GS(n) + V_SG(p) at 1 mA each is what the tail is left with: 1.37 V at
*              ss_1v62_100 (tail V_DS 0.25 V), 1.47 V at tt (0.33 V), 1.47 V at ff_1v98_m20
*              (0.51 V).  At ss_1v62_m20 the tail is starved at the balanced point (0.04 V,
*              0.97 mA) as R2 expects; oscillating, the cell draws 2.0 mA there (sim/gm_osc.sp).
*              vco_enable's header takes 5-7 mV more at 2 mA (not in sim/headroom.sp).
*   Capacitance  tank capacitance (R6): 2.20 pF per side (single-ended differential-mode
*              equivalent, small signal at 2.25 GHz, 2.17-2.20 pF over the four corners);
*              1.78-1.92 pF large-signal at 0.54-0.80 V peak differential (from the frequency in
*              sim/gm_osc.sp).  dC/dVDD per side -39 to -46 fF/V where the tail is saturated:
*              OUTP/OUTN ride VDD - V_SG, so the nfet drain junctions and the nfets' bias move
*              with VDD (zeroing the nfet AD/PD in a scratch run, before the kit's
*              start-up file, left -26 of -40 fF/V at tt).
*              The cell's and tail's share of pushing is +12 to +21 MHz/V at 2 GHz
*              (sim/gm_push.sp).
*
* Sizes and their reasons (1 mA per device at balance; sim/headroom.sp, ss_1v62_100 / tt):
*   nfet 2 x 200/0.15 per side = 400 um: 2.5 uA/um, moderate inversion (gm/I_D = 16 /V,
*        weak inversion's limit ~24 /V at 100 C); gm_n 15.8 / 18.9 mS, g_ds 0.65 / 0.99 mS,
*        V_GS 0.72 / 0.73 V with its source on TAIL; C_gg 0.25 pF a device.
*   pfet 2 x 400/0.15 per side = 800 um: 1.25 uA/um (a third of the nfet's mobility, so
*        twice the width); gm_p 11.7 / 14.1 mS, g_ds 0.97 / 1.64 mS, V_SG 0.66 / 0.74 V;
*        C_gg 0.63-0.66 pF a device, the larger share of the cell's capacitance.  Wider buys
*        little V_SG (-17 mV at 1000 um) for +0.15 pF a side.

.subckt vco_gm OUTP OUTN TAIL VP VDD VSS

* pfet pair: 2 x 400 um per device, nf = 80 x 5 um fingers
XM1Pa OUTP OUTN VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM1Pb OUTP OUTN VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM2Pa OUTN OUTP VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XM2Pb OUTN OUTP VP VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* nfet pair: 2 x 200 um per device, nf = 40 x 5 um fingers; body on VSS (no deep n-well)
XM1Na OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM1Nb OUTP OUTN TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2Na OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2Nb OUTN OUTP TAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

.ends vco_gm
