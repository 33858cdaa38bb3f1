* vco_buffer: the clock buffer of arete-vco, one a tank side (architecture,
* "Blocks"; finding R10). IN is one tank node: a sine of ~0.2-0.4 V peak
* around ~0.8-1.0 V at 1.98-2.53 GHz. OUT drives the clock pin of one
* sky130_fd_sc_hd__dfxtp_1. EN high: running; EN low: OUT held low, no
* current (R10).
*
*  IN --||-- b --[INV1]-- o1 --[INV2]-- o2 --[INV3]-- o3 --[INV4]-- OUT
*       XCC  |            |
*            +--[XMS/XMSP]-- r --[XRF res_high_po]--+  (self-bias: b = trip point)
*
* - XCC couples the tank into b; XRF feeds INV1's output back to its input,
*   so b sits at INV1's trip point (no DC through the gates). XCC is small
*   beside INV1's input capacitance (~60 fF with its Miller part): b swings
*   only ~0.3 of the tank, INV1 stays near its linear range at 0.4 V peak,
*   and its average output stays at its trip point (a clipped INV1 shifts
*   the self-bias point with amplitude: design-note "buffer duty moves with
*   amplitude"). The tank sees ~20 fF (sim/buffer_check.sp, cin_ac_ff).
* - INV1-INV3 are copies of one inverter (p/n 3.2, Ln 0.15, Lp 0.35), so each
*   threshold is the trip point that the previous stage's output is centred
*   on; INV2 and INV3 give the gain; INV4 sets the edges at the flop's pin,
*   its p/n (2.31) trimmed so the duty at VDD/2 is centred over the corners.
*   Stage sizes and XCC were searched over the four corners, 0.22-0.38 V and
*   1.98-2.53 GHz (worst |duty - 50| as the cost), then rounded and trimmed.
* - Low-threshold devices: at ss_1v62_m20, pfet_01v8 (|Vth| ~1 V) and
*   nfet_01v8 leave an inverter at its trip point with ~2 uA/um and a gain
*   under 1 at 2.25 GHz (design-note "buffer gain at ss_1v62_m20").
* - EN low: XMD pulls b to VSS, so o1 = VDD, o2 = 0, o3 = VDD, OUT = 0 with no
*   stage at mid-rail; the gate XMS/XMSP opens the feedback path so no
*   current flows from o1 through XRF into b.
* - Mismatch: every device that sets the duty is its own instance (no m=);
*   INV1's offset is cancelled by its self-bias; INV2's shifts the duty by
*   about asin(dV/A_o1)/pi with A_o1 ~0.3-0.5 V, hence its 2.1/6.7 um size.
* Sizes: um (the kit's scale). AS/AD/PS/PD: 0.29 um diffusions, shared drain
* for nf = 2. Checked by sim/buffer_check.sh (sim/buffer_check.sp,
* sim/buffer_start.sp) at the four corners, input 0.2-0.4 V peak,
* 1.98-2.53 GHz, and over 30 fixed-seed mismatch samples at tt; the four
* corners again with the kit's ngspice start-up file (sim/rundir.sh): duty
* 49.4-50.9%, every budget of the script met.
.subckt vco_buffer IN OUT EN VDD VSS

* ---- coupling: 4 x 4 um MIM, 32 fF (2 fF/um2); c0 (top plate) on b, the
* bottom plate on the tank: its M3 to substrate (~1 fF) is counted in the
* tank's wire loads (spice/vco_wireload.spice)
XCC b IN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* b to VSS, 2.5 x 2.5 um MIM, 12.5 fF: balances INV1's pfet gate, which ties
* b to VDD; without it b follows a 1 ns supply ramp to 14 % over its final
* value (design-note "buffer bias overshoot on a fast supply ramp")
XCB b VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ---- INV1, self-biased at its trip point (XM1N in one finger: 2 fingers of
* 2 um once stopped ngspice at ff_1v98_m20 with Pclm < 0, a fatal model
* check, in a run made without the kit's ngspice start-up file; with it, 2
* fingers run too (sim/buffer_check.sh ff_1v98_m20 on a scratch copy). One
* finger is kept, as signed off)
XM1N o1 b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P o1 b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
* feedback: res_high_po 0.35 x 50 um, ~51 kOhm with its head. With b's
* ~110 fF and INV1's gain the bias settles within 1 % in ~2 ns after the
* supply (sim/buffer_start.sp); it shunts b with ~51k/(1+A), far above the
* ~0.7 kOhm of b's capacitance at 1.98 GHz
XRF o1 r VSS sky130_fd_pr__res_high_po w=0.35 l=50
* the feedback gate: a transmission gate, open when EN is low
XMS  r EN  b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP r enb b VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN low: b to VSS
XMD b enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enb = not EN (EN is static)
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- INV2, INV3: copies of INV1's inverter (p/n 3.2)
XM2N o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM2P o2 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=2 ad=0.9744 as=1.9488 pd=7.3 ps=14.6
XM3N o3 o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XM3P o3 o2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.04 l=0.35 nf=1 ad=0.8816 as=0.8816 pd=6.66 ps=6.66

* ---- INV4: drives the flop's clock pin (~2 fF); p/n 2.31 centres the duty
XM4N OUT o3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM4P OUT o3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.85 l=0.35 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
.ends vco_buffer
