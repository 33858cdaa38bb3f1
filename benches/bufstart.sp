* ----------------------------------------------------------------------------
* bufstart: clock buffer bias start-up in the VCO's power-up order
* ----------------------------------------------------------------------------
* The whole VCO (vco_top), code 3 at VCTRL 0.9 V (the band's centre), in the
* order of a real power-up: the supply first, EN low, then EN.
*   0-2 ns   the supply on, EN held low by the kit's inverter: the run starts
*            from the operating point with EN low, where the disabled core
*            leaves the tank (near VDD) and b is held at VSS. The supply
*            comes up microseconds before EN; after a ramp the tank's nodes
*            creep up through the pfets' leakage (1.17 V at 10 ns, 1.31 V at
*            150 ns at tt), so a short run from the ramp would understate
*            the step at EN.
*   2 ns     EN rises (the inverter's input falls in 100 ps); the tail turns
*            on, the tank's common mode steps down through the coupling cap
*            onto b, and a 1 mV differential kick at 3 ns starts the
*            oscillation
* The bias is the self-biased inverter's input of the clock buffer,
* v(XDUT.XBUFP.b), taken as its mean over the last four periods of the
* tank (a moving mean on the 5 ps grid; the tank's swing rides on b).
*   bias_final_v   that mean over 140-160 ns
*   settle_ns      from EN's edge (2 ns) to the last time the mean leaves 1%
*                  of final
*   overshoot_pct  how far its peak after EN passes final, in % of final
*                  (0 when it never does)
*   bias_off_v, tank_cm_off_v  b and the tank's common mode just before EN
* A bias that does not settle (final below 0.1 V, no oscillation to time
* the mean, or the mean still outside the band at the end) prints settle_ns
* 200 and overshoot_pct 100.
* Sources: VREF through 100 Ohm, VCTRL through 10 kOhm, IREF 100 uA from a
* bench node. Trapezoidal, maximum step 5 ps, reltol 1e-4.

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
