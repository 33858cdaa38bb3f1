* ----------------------------------------------------------------------
* tank_point: settled tank swing and frequency at three controls
* ----------------------------------------------------------------------
* `make tank CORNER=C`: code 3 at VCTRL 0.3, 0.9 and 1.5 V, each run 400 ns
* (eight R_b (Cc + C) time constants); 20-period means from 181 ns
* (f_mid, the settle check) and 381 ns (f). Prints per point P (0, 1, 2):
* f, tank swing a side, common mode, each unit's gate swing and mean,
* VCTRL's mean (390-400 ns): the sizer's C_fix and A (sizer/settings.tcl).
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice
XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
* enable: kit inverter, enabled throughout
VENI eni 0 0
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 0
* control: ideal source, 10 kOhm
VCT vct 0 0.9
RCT vct VCTRL 10k
* reference: 1.2 V, follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
* differential kick
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)
.options reltol=1e-4 method=trap
.save v(outp) v(outn) v(vctrl) v(xdut.xcore.xvar.gp0) v(xdut.xcore.xvar.gp1)
+ v(xdut.xcore.xvar.gp2) v(xdut.xcore.xvar.gp3) v(xdut.xcore.xvar.gp4)
+ v(xdut.xcore.xvar.gp5)
.control
set num_threads=1
let vcs = vector(3)
let vcs[0] = 0.3
let vcs[1] = 0.9
let vcs[2] = 1.5
setplot const
let p = 0
while p < 3
  let vx = const.vcs[p]
  alter VCT dc = $&vx
  tran 2p 400n 0 2p
  let vd = v(outp) - v(outn)
  * frequency: 20-period means at 190 and 390 ns
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 trig vd val=0 rise=1 td=181n targ vd val=0 rise=21 td=181n
  meas tran tp2 trig vd val=0 rise=1 td=381n targ vd val=0 rise=21 td=381n
  let fmid = -1
  let fend = -1
  if tp1 > 0
    let fmid = 20/tp1/1e9
  end
  if tp2 > 0
    let fend = 20/tp2/1e9
  end
  * swing a side, common mode, control mean: last 10 ns
  let ppp = -1
  let cm = -1
  let vcm = -1
  meas tran ppp pp v(outp) from=390n to=400n
  meas tran cm avg v(outp) from=390n to=400n
  meas tran vcm avg v(vctrl) from=390n to=400n
  let amp = ppp/2
  echo "tank_vctrl_p{$&p} = $&vx"
  echo "tank_f_mid_ghz_p{$&p} = $&fmid"
  echo "tank_f_ghz_p{$&p} = $&fend"
  echo "tank_amp_side_v_p{$&p} = $&amp"
  echo "tank_cm_v_p{$&p} = $&cm"
  echo "tank_vctrl_mean_p{$&p} = $&vcm"
  * each unit's gate: swing (half peak-to-peak) and mean
  let u = 0
  while u < 6
    let gpp = -1
    let gav = -1
    meas tran gpp pp v(xdut.xcore.xvar.gp$&u) from=390n to=400n
    meas tran gav avg v(xdut.xcore.xvar.gp$&u) from=390n to=400n
    let ga = gpp/2
    echo "tank_gate_amp_v_p{$&p}_u{$&u} = $&ga"
    echo "tank_gate_mean_v_p{$&p}_u{$&u} = $&gav"
    let u = u + 1
  end
  destroy all
  let const.p = p + 1
end
.endc
.end
