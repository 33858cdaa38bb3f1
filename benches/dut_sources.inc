* ----------------------------------------------------------------------
* dut_sources: sources and slow-node starts of the frequency benches
* ----------------------------------------------------------------------
* Included after the circuit (benches/tank_dut.inc, or the core bench's
* whole VCO); its parameters are set by benches/reading.inc.
.param vsup = {vdd} b0v = 0 b1v = 0 b2v = 0 vcv = 0.9
.param icm = 1.2 ivc = 0.9 iir = 0.7 im0 = 0 im1 = 0 im2 = 0
.param ig0 = 0 ig1 = 0 ig2 = 0 ig3 = 0 ig4 = 0 ig5 = 0 is0 = 0 is1 = 0 is2 = 0
VSUP  VDD 0 {vsup}
* enable: kit inverter, input low
XENI  eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
VENI  eni 0 0
VB0   B0 0 {b0v}
VB1   B1 0 {b1v}
VB2   B2 0 {b2v}
* control: ideal source, 10 kOhm
VCT   vct 0 {vcv}
RCT   vct VCTRL 10k
* reference: 1.2 V, follower output 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
* 100 uA from a bench node
VBIAS vbias 0 1.8
IREF  vbias IREF 100u
* start: 1.2 pC differential kick at 0.2 ns
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)
* starts of the slow nodes (benches/reading.inc)
.ic v(outp)={icm} v(outn)={icm} v(vctrl)={ivc} v(iref)={iir}
+ v(xcore.xvar.gp0)={ig0} v(xcore.xvar.gn0)={ig0} v(xcore.xvar.gp1)={ig1} v(xcore.xvar.gn1)={ig1}
+ v(xcore.xvar.gp2)={ig2} v(xcore.xvar.gn2)={ig2} v(xcore.xvar.gp3)={ig3} v(xcore.xvar.gn3)={ig3}
+ v(xcore.xvar.gp4)={ig4} v(xcore.xvar.gn4)={ig4} v(xcore.xvar.gp5)={ig5} v(xcore.xvar.gn5)={ig5}
+ v(xcore.xbank.sa0)={is0} v(xcore.xbank.sb0)={is0} v(xcore.xbank.sa1)={is1} v(xcore.xbank.sb1)={is1}
+ v(xcore.xbank.sa2)={is2} v(xcore.xbank.sb2)={is2}
+ v(xcore.xbank.m0)={im0} v(xcore.xbank.m1)={im1} v(xcore.xbank.m2)={im2}
.options reltol=1e-4 method=trap noinit
.save v(outp) v(outn) v(vctrl) v(iref) v(vdd)
.save v(xcore.xvar.gp0) v(xcore.xvar.gp1) v(xcore.xvar.gp2) v(xcore.xvar.gp3) v(xcore.xvar.gp4) v(xcore.xvar.gp5)
.save v(xcore.xvar.gn0) v(xcore.xvar.gn1) v(xcore.xvar.gn2) v(xcore.xvar.gn3) v(xcore.xvar.gn4) v(xcore.xvar.gn5)
.save v(xcore.xbank.sa0) v(xcore.xbank.sa1) v(xcore.xbank.sa2) v(xcore.xbank.sb0) v(xcore.xbank.sb1) v(xcore.xbank.sb2)
.save v(xcore.xbank.m0) v(xcore.xbank.m1) v(xcore.xbank.m2)
