* kvco: gain linearity of arete-vco at the code nearest 2.25 GHz
*
* Finds by bisection the code whose frequency at VCTRL 0.9 V is nearest
* 2.25 GHz (codes fall in frequency as the code rises), then sweeps VCTRL
* 0.3 to 1.5 V in 0.1 V steps at that code (13 points, 12 steps).
* Prints ratio (max over min |KVCO| of the 12 steps; 99 if KVCO changes sign
* or a step is zero), code, kvco_min_mhz_per_v and kvco_max_mhz_per_v
* (magnitudes), the 13 frequencies and the 12 gains, and step_err_mhz: the
* step of smallest |KVCO| (the ratio's denominator) run again at half the
* time step and a tenth of reltol, and the change of its frequency difference,
* in MHz. A run that gives no settled frequency makes ratio 99 and
* step_err_mhz 99.
*
* Runs: as the tuning bench (settled operating point, differential kick,
* 20-period mean from 80 ns, amplitude agreeing within 1% before and after);
* trapezoidal, maximum step 2 ps, reltol 1e-4; the check runs at 1 ps, 1e-5.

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
let fr = 0
let x0 = 0
let x1 = 0
let x2 = 0
* f09: frequency at 0.9 V by code (-2: not run); fs: the sweep; ff: the check
let f09 = vector(8)*0 - 2
let fs = vector(13)
let ff = vector(2)
let phase = 1
let lo = 0
let hi = 8
let cc = 4
let vcv = 0.9
let fine = 0
let idx = 0
let sub = 0
let code = 0
let kmin = 0
let failed = 0
let job = 1
op
let const.vn = v(vnom)
destroy all
* phase 1: bisection; 2: the neighbour codes; 3: the sweep; 4: the check
while phase < 5
  let const.x2 = floor(cc/4)
  let const.x1 = floor((cc - 4*x2)/2)
  let const.x0 = cc - 4*x2 - 2*x1
  let const.x0 = x0*vn
  let const.x1 = x1*vn
  let const.x2 = x2*vn
  alter VB0 dc = $&x0
  alter VB1 dc = $&x1
  alter VB2 dc = $&x2
  alter VCT dc = $&vcv
  if fine = 1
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
        let const.fr = 20/tp/1e9
      end
    end
  end
  destroy all
  if fr <= 0
    let const.failed = 1
  end
  * keep the result of the run just made (job: 1 at 0.9 V, 3 the sweep, 4 the check)
  if job = 1
    let const.f09[cc] = fr
  end
  if job = 3
    let const.fs[idx] = fr
  end
  if job = 4
    let const.ff[sub] = fr
  end
  * then choose the next run
  let decided = 0
  if phase = 1
    if fr < 2.25
      let const.hi = cc
    else
      let const.lo = cc + 1
    end
    if lo < hi
      let const.cc = floor((lo + hi)/2)
      let decided = 1
    else
      let const.phase = 2
    end
  end
  if phase = 2
    * the two codes that bracket 2.25 GHz: lo - 1 (above) and lo (below)
    if lo < 8
      if f09[lo] = -2
        let const.cc = lo
        let decided = 1
      end
    end
  end
  if decided = 0
    if phase = 2
      if lo > 0
        if f09[lo - 1] = -2
          let const.cc = lo - 1
          let decided = 1
        end
      end
    end
  end
  if decided = 0
    if phase = 2
      let const.code = 7
      if lo < 8
        let const.code = lo
      end
      if lo > 0
        if lo > 7
          let const.code = 7
        else
          if abs(f09[lo - 1] - 2.25) <= abs(f09[lo] - 2.25)
            let const.code = lo - 1
          end
        end
      end
      let const.cc = code
      let const.idx = 0
      let const.vcv = 0.3
      let const.job = 3
      let const.phase = 3
      let decided = 1
    end
  end
  if decided = 0
    if phase = 3
      let const.idx = idx + 1
      if idx = 6
        let const.fs[6] = f09[code]
        let const.idx = 7
      end
      let const.vcv = 0.3 + 0.1*idx
      if idx > 12
        * the step of smallest gain is run again finely
        let k = 0
        let const.kmin = 0
        while k < 12
          if abs(fs[k + 1] - fs[k]) < abs(fs[kmin + 1] - fs[kmin])
            let const.kmin = k
          end
          let k = k + 1
        end
        let const.vcv = 0.3 + 0.1*kmin
        let const.fine = 1
        let const.sub = 0
        let const.job = 4
        let const.phase = 4
      end
      let decided = 1
    end
  end
  if decided = 0
    if phase = 4
      let const.sub = sub + 1
      let const.vcv = 0.3 + 0.1*(kmin + 1)
      if sub > 1
        let const.phase = 5
      end
    end
  end
end
* gains in MHz/V: (f(v + 0.1) - f(v))/0.1
let kv = vector(12)
let k = 0
while k < 12
  let kv[k] = 1000*(fs[k + 1] - fs[k])/0.1
  let k = k + 1
end
let kmag = abs(kv)
let ratio = vecmax(kmag)/vecmin(kmag)
if vecmax(kv) > 0
  if vecmin(kv) < 0
    let ratio = 99
  end
end
if vecmin(kmag) = 0
  let ratio = 99
end
let kvmin = vecmin(kmag)
let kvmax = vecmax(kmag)
let err = 1000*abs((ff[1] - ff[0]) - (fs[kmin + 1] - fs[kmin]))
if failed = 1
  let ratio = 99
  let err = 99
end
let k = 0
while k < 13
  let fshow = fs[k]
  echo "f_pt$&k = $&fshow"
  let k = k + 1
end
let k = 0
while k < 12
  let kshow = kv[k]
  echo "kvco_step$&k = $&kshow"
  let k = k + 1
end
echo "code = $&code"
echo "kvco_min_mhz_per_v = $&kvmin"
echo "kvco_max_mhz_per_v = $&kvmax"
echo "step_err_mhz = $&err"
echo "ratio = $&ratio"
.endc
.end
