* ----------------------------------------------------------------------------
* bufstart: clock buffer bias start-up in the VCO's power-up order
* ----------------------------------------------------------------------------
* The whole VCO (vco_top), code 3 at VCTRL 0.9 V, in a real power-up
* order: the run starts from the operating point with EN low (supply long
* up, tank near VDD, b held at VSS); EN rises at 2 ns (inverter input,
* 100 ps edge); a 1 mV differential kick at 3 ns.
* The bias: mean of v(XDUT.XBUFP.b) over the last four tank periods (a
* moving mean on the 5 ps grid).
*   bias_final_v   that mean over 140-160 ns
*   settle_ns      EN's edge (2 ns) to the last exit from 1% of final
*   overshoot_pct  its peak after EN over final, % (0 if never over)
*   bias_off_v, tank_cm_off_v  b and the tank's common mode before EN
* No settling (final under 0.1 V, no oscillation, or outside the band at
* the end): settle_ns 200, overshoot_pct 100.
* Sources: VREF 100 Ohm, VCTRL 10 kOhm, IREF 100 uA from a bench node.
* Trapezoidal, maximum step 5 ps, reltol 1e-4.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VNOM vnom 0 {vdd}
* EN: the kit's inverter; its input falling at 2 ns in 100 ps
VENI eni 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
* code 3: B0, B1 high
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 0
VCT vct 0 0.9
RCT vct VCTRL 10k
* VREF: 1.2 V through a follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
* 1 mV differential kick: 3.25 fC into ~6.5 pF a side
IKICK OUTN OUTP PULSE(0 1e-4 3n 1p 1p 32.5p 1)

.options reltol=1e-4 method=trap
.save v(xdut.xbufp.b) v(outp) v(outn) v(vnom)

.control
set num_threads=1
setplot const
let settle = 200
let over = 100
let vf = 0
let boff = -1
let cmoff = -1
let ten = 2e-9
let tta = -1
let ttb = -1
let dt = 5e-12
tran 5p 160n 0 5p
let bo = -1
let co = -1
let cm = (v(outp) + v(outn))/2
meas tran bo find v(xdut.xbufp.b) at=1.99n
meas tran co find cm at=1.99n
let const.boff = bo
let const.cmoff = co
* the tank's period over the final window
let vd = v(outp) - v(outn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=140n
meas tran tb when vd=0 rise=11 td=140n
let const.tta = ta
let const.ttb = tb
linearize v(xdut.xbufp.b)
if ttb > tta
  if tta > 0
    * moving mean over four periods: differences of the running sum
    let vb = v(xdut.xbufp.b)
    let n = length(vb)
    let w = floor(0.4*(ttb - tta)/dt + 0.5)
    let s = avg(vb)*(vector(n) + 1)
    let m = (s[w, n-1] - s[0, n-1-w])/w
    let tm = time[w, n-1]
    let fin = mean(m[floor((140e-9 - tm[0])/dt), length(m)-1])
    let const.vf = fin
    if fin > 0.1
      let after = tm ge ten
      let out = abs(m - fin) gt 0.01*fin
      let last = vecmax(out*after*tm)
      let vmax = vecmax(m*after)
      if last < tm[length(tm)-1]
        let const.settle = (last - ten)*1e9
        let const.over = max(0, 100*(vmax - fin)/fin)
      end
    end
  end
end
echo "bias_off_v = $&boff"
echo "tank_cm_off_v = $&cmoff"
echo "bias_final_v = $&vf"
echo "overshoot_pct = $&over"
echo "settle_ns = $&settle"
.endc
.end
