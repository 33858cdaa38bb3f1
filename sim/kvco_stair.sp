* ----------------------------------------------------------------------
* kvco_stair: settled KVCO at code 3, one staircase
* ----------------------------------------------------------------------
* `sim/run_deck.sh CORNER sim/kvco_stair.sp DIR`: the sizer's check against
* the transistors. VCTRL 0.3 V for 400 ns (eight R_b (Cc + C)), then up
* 0.1 V every 200 ns to 1.5 V (one transient, 2.8 us). Prints stair_f_ptK
* (20-period mean ending 1 ns before each step), stair_drift_ptK (the same
* read 100 ns earlier, less it; MHz), stair_kvco_stepK (MHz/V), stair_ratio.
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice
XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
* enable: kit inverter, enabled throughout
VENI eni 0 0
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
* code 3
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 0
* control: 0.1 V steps of 1 ns, 10 kOhm
VCT vct 0 PWL(0 0.3 400n 0.3 401n 0.4 600n 0.4 601n 0.5 800n 0.5 801n 0.6
+ 1000n 0.6 1001n 0.7 1200n 0.7 1201n 0.8 1400n 0.8 1401n 0.9 1600n 0.9
+ 1601n 1.0 1800n 1.0 1801n 1.1 2000n 1.1 2001n 1.2 2200n 1.2 2201n 1.3
+ 2400n 1.3 2401n 1.4 2600n 1.4 2601n 1.5)
RCT vct VCTRL 10k
* reference: 1.2 V, follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
* differential kick
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)
.options reltol=1e-4 method=trap
.save v(outp) v(outn)
.control
set num_threads=1
tran 2p 2800n 0 2p
let vd = v(outp) - v(outn)
let fs = vector(13)
let k = 0
while k < 13
  * hold k ends at 400n + 200n k; read 20 periods ending ~1 ns before it
  let tend = 400e-9 + 200e-9*k
  let t1 = tend - 10e-9
  let t0 = tend - 110e-9
  let tp = -1
  let tq = -1
  meas tran tp trig vd val=0 rise=1 td=$&t1 targ vd val=0 rise=21 td=$&t1
  meas tran tq trig vd val=0 rise=1 td=$&t0 targ vd val=0 rise=21 td=$&t0
  let f = -1
  let dr = 99
  if tp > 0
    let f = 20/tp/1e9
    if tq > 0
      let dr = 1000*(20/tq/1e9 - f)
    end
  end
  let fs[k] = f
  echo "stair_f_pt$&k = $&f"
  echo "stair_drift_pt$&k = $&dr"
  let k = k + 1
end
let kv = vector(12)
let k = 0
while k < 12
  let kv[k] = 1000*(fs[k + 1] - fs[k])/0.1
  let kshow = kv[k]
  echo "stair_kvco_step$&k = $&kshow"
  let k = k + 1
end
let km = abs(kv)
let ratio = vecmax(km)/vecmin(km)
if vecmax(kv) > 0
  let ratio = 99
end
if vecmin(fs) < 0
  let ratio = 99
end
echo "stair_ratio = $&ratio"
.endc
.end
