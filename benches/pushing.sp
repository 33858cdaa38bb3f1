* pushing: frequency pushing of arete-vco at VCTRL 0.9 V, each of the 8 codes
*
* Each supply value is its own run from its own settled operating point, so
* that no supply step is still settling through the varactor bias network
* while the frequency is read. The two supplies stay inside 1.62-1.98 V:
* the corner's VDD and VDD + 0.1 V at the 1.62 V corners, VDD and VDD - 0.1 V
* at 1.98 V, VDD -+ 50 mV at 1.8 V. EN and the code pins follow the supply;
* IREF and VREF come from their own bench sources and do not move.
* Prints mhz_per_v (the worst |df/dVDD| of the eight codes), worst_code,
* the eight values, and step_err_mhz: the worst code's two runs made again at
* half the time step and a tenth of reltol, and the change of their frequency
* difference, in MHz. A run with no settled frequency makes mhz_per_v and
* step_err_mhz 999.
* Frequency as in the tuning bench (20-period mean from 80 ns, amplitude
* before and after agreeing within 1%); trapezoidal, 2 ps, reltol 1e-4.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VNOM vnom 0 {vdd}
VEN EN 0 {vdd}
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VCT vct 0 0.9
RCT vct VCTRL 10k
VREF VREF 0 1.2
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)

.options reltol=1e-4 method=trap
.save v(outp) v(outn) v(vnom)

.control
set num_threads=1
setplot const
let vn = 0
let va = 0
let vb = 0
let vs = 0
let fr = 0
let code = 0
let worst = 0
let failed = 0
let x0 = 0
let x1 = 0
let x2 = 0
let fa = vector(8)
let fb = vector(8)
let ffine = vector(2)
let push = vector(8)
op
let const.vn = v(vnom)
destroy all
* the two supply values of this corner
let const.va = vn
let const.vb = vn + 0.1
if vn > 1.9
  let const.vb = vn - 0.1
end
if vn > 1.7
  if vn < 1.9
    let const.va = vn - 0.05
    let const.vb = vn + 0.05
  end
end
* pass 0: the eight codes; pass 1: the worst code again, finely
foreach pass 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let const.code = 4*$b2 + 2*$b1 + $b0
        let torun = 1
        if $pass = 1
          if code <> worst
            let torun = 0
          end
        end
        if torun = 1
          foreach side 0 1
            let const.vs = va
            if $side = 1
              let const.vs = vb
            end
            let const.x0 = $b0*vs
            let const.x1 = $b1*vs
            let const.x2 = $b2*vs
            alter VSUP dc = $&vs
            alter VEN dc = $&vs
            alter VB0 dc = $&x0
            alter VB1 dc = $&x1
            alter VB2 dc = $&x2
            if $pass = 1
              option reltol=1e-5
              tran 1p 100n 0 1p
            else
              option reltol=1e-4
              tran 2p 100n 0 2p
            end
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
                  let const.fr = 20/tp/1e6
                end
              end
            end
            destroy all
            if fr <= 0
              let const.failed = 1
            end
            if $pass = 1
              let const.ffine[$side] = fr
            else
              if $side = 0
                let const.fa[code] = fr
              else
                let const.fb[code] = fr
              end
            end
          end
        end
      end
    end
  end
  if $pass = 0
    let k = 0
    while k < 8
      let const.push[k] = abs((fb[k] - fa[k])/(vb - va))
      if push[k] > push[worst]
        let const.worst = k
      end
      let k = k + 1
    end
  end
end
let pmax = vecmax(push)
let err = abs((ffine[1] - ffine[0]) - (fb[worst] - fa[worst]))
if failed = 1
  let pmax = 999
  let err = 999
end
let k = 0
while k < 8
  let pshow = push[k]
  echo "push_c$&k = $&pshow"
  let k = k + 1
end
echo "va = $&va"
echo "vb = $&vb"
echo "worst_code = $&worst"
echo "step_err_mhz = $&err"
echo "mhz_per_v = $&pmax"
.endc
.end
