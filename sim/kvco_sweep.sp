* kvco_sweep: frequency of arete-vco at one code over VCTRL 0.3-1.5 V in 0.1 V steps
*
* The full sweep behind `make kvco` (sim/kvco_sweep.sh runs it once per code,
* setting sw_b0..sw_b2). Runs as the kvco bench: settled operating point,
* differential kick, the mean of 20 periods from 80 ns, valid only when the
* amplitude before and after agrees within 1% (else -1); trapezoidal, maximum
* step 2 ps, reltol 1e-4. Prints f_pt0..f_pt12 in GHz.
.param sw_b0=0 sw_b1=0 sw_b2=0
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
VB0 B0 0 {sw_b0*vdd}
VB1 B1 0 {sw_b1*vdd}
VB2 B2 0 {sw_b2*vdd}
VCT vct 0 0.3
RCT vct VCTRL 10k
VREF VREF 0 1.2
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)

.options reltol=1e-4 method=trap
.save v(outp) v(outn)

.control
set num_threads=1
setplot const
let fr = 0
let k = 0
foreach vc 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter VCT dc = $vc
  tran 2p 100n 0 2p
  let vd = v(outp) - v(outn)
  let tp = -1
  let a1 = -1
  let a2 = -1
  meas tran tp trig vd val=0 rise=1 td=80n targ vd val=0 rise=21 td=80n
  meas tran a1 pp vd from=70n to=80n
  meas tran a2 pp vd from=90n to=100n
  let const.fr = -1
  if tp > 0
    if a1 > 0.1
      if abs(a2/a1 - 1) < 0.01
        let const.fr = 20/tp/1e9
      end
    end
  end
  destroy all
  echo "f_pt$&k = $&fr"
  let const.k = k + 1
end
.endc
.end
