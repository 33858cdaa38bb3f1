* ----------------------------------------------------------------------------
* startup: start-up of arete-vco from enable, at its hardest point
* ----------------------------------------------------------------------------
* The lowest-frequency code (7) at VCTRL 1.5 V: the largest tank capacitance
* and the inductor's series loss at its worst, so the least net gm.
* EN comes from the kit's inverter, its input falling at 1 ns with a 100 ps
* edge; every time counts from the start of that edge (1 ns).
* The inverter has its own rail VDDE (at VDD): the current that charges EN
* is not the VCO's supply current.
* Run 1 (20 ns, no kick): EN rises; bias_ns is the time from EN to
* 95% of the supply current of the idle VCO over 15-20 ns (the tail's 2 mA
* and the buffers' bias; the tail is most of it). The idle tank starts by
* itself from the solver's noise within ~15 ns, so run 1 holds it still with
* a 50 Ohm differential damper (no common-mode current flows in it); a
* tank still swinging over 50 mV peak-to-peak there leaves bias_ns at -1,
* run 2 is not run and settle_ns reads 100. Run 2 lifts the damper.
* Run 2 (100 ns): the same enable, and a 1 mV differential kick (3.25 fC
* into ~6.5 pF a side) fired at that 95% point. amp_final_v is the
* differential swing's half peak-to-peak over 90-100 ns (a latched tank,
* however far apart its sides, reads ~0); settle_ns runs from EN to the first
* time v(OUTP)-v(OUTN) exceeds 90% of amp_final_v after the kick. It is the
* run length (100) unless amp_final_v >= 0.3 V and the crossing follows the
* kick; started is 1 then, else 0.
* VREF through 100 Ohm (a reference follower), VCTRL through 10 kOhm.
* Trapezoidal, maximum step 5 ps (T/90 at 2.25 GHz), reltol 1e-4.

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
