* ----------------------------------------------------------------------------
* vco_buffer: tank node to the flop's clock pin, EN-gated
* ----------------------------------------------------------------------------
* Ports   IN   one tank node: ~0.2-0.4 V peak, 1.98-2.53 GHz
*         OUT  the clock: the clock wire and one dfxtp_1 clock pin (vco_top)
*         EN   high: running; low: OUT held low, no current (design review R10)
*         VDD VSS
*
*  IN --||-- b --[INV1]-- o1 --[INV2]-- o2 --[INV3]-- o3 --[INV4]-- OUT
*       XCC  |            |
*            +--[XMS/XMSP]-- r --[XRF res_high_po]--+  (self-bias: b = trip point)
*
* Chain   INV1 self-biased at its trip point through XRF; INV1, INV2 lvt copies
*         (p/n 3.2) for gain near the trip point at ss_1v62_m20; INV3, INV4
*         switch rail to rail, in pfet_01v8/nfet_01v8 at L 0.15.
* Load    ~10 fF: 8 fF of clock wire (vco_top) and the flop's pin (~2 fF).
* Budget  duty 50 +-2 %, pin within 0.1 V of the rails, <= 0.8 mA at tt
*         (0.2-0.4 V, 1.98-2.53 GHz); make buffer: duty 48.7-52.0 %, pin
*         -0.044 V to VDD + 0.070 V, 0.43-0.51 mA at tt.
.subckt vco_buffer IN OUT EN VDD VSS

* ---- input coupling and bias
* XCC 4 x 4 um MIM, 32 fF: b swings ~0.3 of the tank, INV1 stays linear
XCC b IN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* XCB 2.5 x 2.5 um MIM, 12.5 fF: offsets INV1's pfet gate on a supply ramp
XCB b VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ---- INV1, self-biased at its trip point
* lvt 4/12.8 um, p/n 3.2: gain at the trip point at ss_1v62_m20; nfet in
* one finger
XM1N o1 b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1P o1 b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
* feedback: res_high_po 0.35 x 50 um, ~51 kOhm: settles b in ~2 ns,
* far above b's ~0.7 kOhm at 1.98 GHz
XRF o1 r VSS sky130_fd_pr__res_high_po w=0.35 l=50
* feedback gate: transmission gate, open when EN is low
* 1/2 um: in series with 51 kOhm, its on-resistance is negligible
XMS  r EN  b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP r enb b VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN low: b to VSS, so o1 high, o2 low, o3 high, OUT low
* 0.42 um, minimum: holds b against XRF only
XMD b enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enb = not EN; minimum size, EN is static
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- INV2: INV1's inverter at half size (p/n 3.2)
* 2.1/6.72 um: its offset over A_o1 ~0.3-0.5 V sets the duty's mismatch
XM2N o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM2P o2 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=2 ad=0.9744 as=1.9488 pd=7.3 ps=14.6

* ---- INV3: pre-driver, INV4's flavours and p/n
* same devices as INV4: their rise/fall skews cancel over temperature;
* smallest nfet: o3's edge no faster than INV4's output needs
XM3N o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p/n 2.38: duty centred over the corners
XM3P o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- INV4: drives ~10 fF (clock wire and flop pin)
* pfet_01v8 at L 0.15: less channel coupling of o3's edge into OUT than
* the lvt's L 0.35 (clock pin within 0.1 V of the rails)
* 0.65 um: wider rings more; narrower misses VDD at 2.5 GHz, ss corners
XM4N OUT o3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* p/n 2.31: duty centred with INV3
XM4P OUT o3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vco_buffer
