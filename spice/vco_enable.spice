* ----------------------------------------------------------------------------
* vco_enable: supply header, disabled common-mode hold, enable order
* ----------------------------------------------------------------------------
* Ports   OUTP OUTN  tank nodes (held at VH with EN low)
*         EN         rail-level enable from the core's port
*         VP         the pfet pair's sources (vco_gm); VDD through XMH when running
*         END        the tail switch's gate (vco_tail's EN)
*         VDD VSS
* EN low  XMH off, VP floats; the replica sets VH = VDD - V_SG(pfet) at
*         1-2 uA and XHP/XHN hold the tank there, at or below its running
*         common mode at every corner: enable steps the tank up, not down.
* Order   enable: ENB falls (header on, replica and hold off), then END
*         rises (NOR of ENB and ENBF). Disable: ENBF rises, END falls,
*         then ENB rises slowly (header off once the tank has rung down).
* EN high no current but leakage (replica branch open by XMRS).
* Sizes   um (the kit's scale); AS/AD/PS/PD for 0.29 um diffusions, drain
*         strips inside. Figures: the design notes, "The enable block".
.subckt vco_enable OUTP OUTN EN VP END VDD VSS

* ---- header: VDD to the pfet pair's sources
* L 0.25: off leakage 0.5 nA at ff_1v98_100 (L 0.15: ~1 uA, lifts VH)
* 1920 um, 240 x 8 um: ~7 mV at 2 mA at ss_1v62_m20 (tail headroom)
XMH VP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1920 l=0.25 nf=240 ad=278.4 as=280.72 pd=1989.6 ps=2006.18

* ---- ENB: drives XMH's ~4 pF gate, fast down, slow up
* 4 um: ENB rises in ~5 ns, header opens after the ring decays
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 um: header on in ~0.2 ns at enable, before the tail
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5

* ---- ENBF: fast copy of ENB for the tail's turn-off
* 4/2 um: ~60 fF of NOR gates, well before ENB's rise
XIFP ENBF EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIFN ENBF EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- END = NOR(ENB, ENBF): tail on after the header, off before it
* series pfets 32 um each (16 um alone): END holds VDD against
* XMSW's C_gd and the tail's ripple (END <= VDD + 0.05 V)
XNPA NX ENBF VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XNPB END ENB NX VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 8 um each: END falls in ~0.1 ns through ~0.2 pF
XNNA END ENB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNNB END ENBF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- replica: VH tracks the pair's V_SG over corners
* 2/0.15 um diode: V_SG near the pair's running V_SG (DC run of six sizes)
XREP VH VH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 700 um, ~0.65 MOhm at tt: 1.1-2.2 uA, VH under the running level
XRREP VH RX VSS sky130_fd_pr__res_high_po_0p35 l=700
* 1/0.15 um: opens the branch with EN high
XMRS RX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- hold switches: VH to the tank with EN low
* 1/0.15 um: nA of leakage only; ~1 fF a side, off while running
XHP OUTP EN VH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN OUTN EN VH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_enable
