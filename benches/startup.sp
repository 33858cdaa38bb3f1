* ----------------------------------------------------------------------------
* startup: start-up of arete-vco from enable, at its hardest point
* ----------------------------------------------------------------------------
* Code 7 at VCTRL 1.5 V, the hardest start: most tank capacitance, least
* net gm. EN from the kit's inverter (own rail VDDE, so EN's charge is not
* VCO current), input falling at 1 ns in 100 ps; times count from 1 ns.
* Run 1 (20 ns, no kick, 50 Ohm differential damper holding the tank):
*   bias_ns  EN to 95% of the idle VCO's supply current over 15-20 ns;
*            -1, and no run 2 (settle_ns 100), if the tank swings >50 mV
* Run 2 (100 ns, damper lifted, 1 mV kick of 3.25 fC at the 95% point):
*   amp_final_v  half the differential peak-to-peak over 90-100 ns (a
*                latched tank reads ~0)
*   settle_ns    EN to the first time v(OUTP)-v(OUTN) passes 90% of it
*                after the kick; 100 unless amp_final_v >= 0.3 V
*   started      1 when settle_ns is a crossing, else 0
* VREF 100 Ohm, VCTRL 10 kOhm. Trapezoidal, maximum step 5 ps (T/90 at
* 2.25 GHz), reltol 1e-4.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
* EN: the kit's inverter, its input falling at 1 ns in 100 ps
VENI eni 0 PULSE({vdd} 0 1n 100p 100p 1 2)
VDDE vdde 0 {vdd}
XENI eni 0 0 vdde vdde EN sky130_fd_sc_hd__inv_4
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 {vdd}
VCT vct 0 1.5
RCT vct VCTRL 10k
* VREF: 1.2 V through a follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 0 50n 1p 1p 32.5p 1)
* run 1 only: the differential damper
RDAMP OUTP OUTN 50

.options reltol=1e-4 method=trap
.save v(outp) v(outn) i(vsup)

.control
set num_threads=1
setplot const
let ten = 1e-9
let tkick = 0
let bias = -1
let settle = 100
let started = 0
let afin = 0
* run 1: bias only
tran 5p 20n 0 5p
let idd = -i(vsup)
let vd = v(outp) - v(outn)
let ifin = -1
let t95 = -1
let app = 1
meas tran ifin avg idd from=15n to=20n
meas tran app pp vd from=15n to=20n
let lvl = 0.95*ifin
meas tran t95 when idd=lvl rise=1 td=1n
if app > 0.05
  let t95 = -1
end
if t95 > ten
  let const.bias = (t95 - ten)*1e9
  let const.tkick = t95
end
destroy all
* run 2: enable, kick at 95% of the bias current, 100 ns
if bias > 0
  alter @IKICK[pulse] = [ 0 1e-4 $&tkick 1p 1p 32.5p 1 ]
  alter @RDAMP[resistance] = 1e12
  tran 5p 100n 0 5p
  let vd = v(outp) - v(outn)
  let app = -1
  meas tran app pp vd from=90n to=100n
  let amax = app/2
  let const.afin = amax
  if amax >= 0.3
    let lvl = 0.9*amax
    let t90 = -1
    meas tran t90 when vd=lvl rise=1 td=$&tkick
    if t90 > tkick
      let const.settle = (t90 - ten)*1e9
      let const.started = 1
    end
  end
  destroy all
end
echo "bias_ns = $&bias"
echo "amp_final_v = $&afin"
echo "started = $&started"
echo "settle_ns = $&settle"
.endc
.end
