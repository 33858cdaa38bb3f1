* ----------------------------------------------------------------------
* kvco: gain linearity at the code nearest 2.25 GHz
* ----------------------------------------------------------------------
* The code nearest 2.25 GHz at 0.9 V, by a walk from code 3 until two
* read codes straddle it (frequency falls as the code rises), then VCTRL
* 0.3-1.5 V in 0.1 V steps there. Prints ratio (max over min |KVCO|; 99
* if KVCO changes sign or a step is zero), code, kvco_min/max_mhz_per_v,
* f_pt0-12 (GHz), kvco_step0-11 (MHz/V), f09_cN (codes read at 0.9 V);
* for the step of least |KVCO|: settle_err_mhz (read again after twice
* the settling time) and step_err_mhz (half step, tenth reltol), each the
* change of the step's difference (MHz). Readings: benches/reading.inc,
* 35 ns; one not settled makes ratio and both errors 99. Trapezoidal,
* 5 ps, reltol 1e-4 (fine: 2.5 ps, 1e-5).

.include $ROOT/spice/vco_core.spice
.include $ROOT/benches/tank_dut.inc
.include $ROOT/benches/dut_sources.inc

.control
set num_threads=1
setplot const
let tset = 35
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- queue: job 0 code 3 at 0.9 V, then one code a step of the walk
let njob = 1
let jnext = 0
let cmguess = 0
let jc = vector(32)
let jv = vector(32)*0 + 0.9
let js = vector(32)*0 + vn
let jt = vector(32)*0 + tset
let jf = vector(32)*0
let jfr = vector(32)*0 - 1
let ja = vector(32)*0
let jcm = vector(32)*0
let jres = vector(32)*0
let jsrc = vector(32)*0 - 1
let icst = vector(352)
let cmst = vector(32)
let jc[0] = 3
let done = 0
let dir = 0
let jl = 0
let cn = 0
.endc
.include $ROOT/benches/reading.inc
.control
* ---- walk: the last read code, and the next one's job if 2.25 GHz is
* not yet between two read codes (none once done)
if done = 0
  let jl = njob - 1
  if jfr[jl] <= 0
    let done = 1
  end
end
if done = 0
  if jl = 0
    let dir = 1
    if jfr[0] < 2.25
      let dir = -1
    end
  else
    if (jfr[jl] - 2.25)*(jfr[jl - 1] - 2.25) <= 0
      let done = 1
    end
  end
end
if done = 0
  let cn = jc[jl] + dir
  if cn < 0
    let done = 1
  end
  if cn > 7
    let done = 1
  end
end
if done = 0
  let jc[njob] = cn
  let njob = njob + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- walk: the last read code, and the next one's job if 2.25 GHz is
* not yet between two read codes (none once done)
if done = 0
  let jl = njob - 1
  if jfr[jl] <= 0
    let done = 1
  end
end
if done = 0
  if jl = 0
    let dir = 1
    if jfr[0] < 2.25
      let dir = -1
    end
  else
    if (jfr[jl] - 2.25)*(jfr[jl - 1] - 2.25) <= 0
      let done = 1
    end
  end
end
if done = 0
  let cn = jc[jl] + dir
  if cn < 0
    let done = 1
  end
  if cn > 7
    let done = 1
  end
end
if done = 0
  let jc[njob] = cn
  let njob = njob + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- walk: the last read code, and the next one's job if 2.25 GHz is
* not yet between two read codes (none once done)
if done = 0
  let jl = njob - 1
  if jfr[jl] <= 0
    let done = 1
  end
end
if done = 0
  if jl = 0
    let dir = 1
    if jfr[0] < 2.25
      let dir = -1
    end
  else
    if (jfr[jl] - 2.25)*(jfr[jl - 1] - 2.25) <= 0
      let done = 1
    end
  end
end
if done = 0
  let cn = jc[jl] + dir
  if cn < 0
    let done = 1
  end
  if cn > 7
    let done = 1
  end
end
if done = 0
  let jc[njob] = cn
  let njob = njob + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- walk: the last read code, and the next one's job if 2.25 GHz is
* not yet between two read codes (none once done)
if done = 0
  let jl = njob - 1
  if jfr[jl] <= 0
    let done = 1
  end
end
if done = 0
  if jl = 0
    let dir = 1
    if jfr[0] < 2.25
      let dir = -1
    end
  else
    if (jfr[jl] - 2.25)*(jfr[jl - 1] - 2.25) <= 0
      let done = 1
    end
  end
end
if done = 0
  let cn = jc[jl] + dir
  if cn < 0
    let done = 1
  end
  if cn > 7
    let done = 1
  end
end
if done = 0
  let jc[njob] = cn
  let njob = njob + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- walk: the last read code, and the next one's job if 2.25 GHz is
* not yet between two read codes (none once done)
if done = 0
  let jl = njob - 1
  if jfr[jl] <= 0
    let done = 1
  end
end
if done = 0
  if jl = 0
    let dir = 1
    if jfr[0] < 2.25
      let dir = -1
    end
  else
    if (jfr[jl] - 2.25)*(jfr[jl - 1] - 2.25) <= 0
      let done = 1
    end
  end
end
if done = 0
  let cn = jc[jl] + dir
  if cn < 0
    let done = 1
  end
  if cn > 7
    let done = 1
  end
end
if done = 0
  let jc[njob] = cn
  let njob = njob + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- the code nearest 2.25 GHz among those read (job jm); the jobs
* after the walk's (nw of them) its other 12 points
let nw = njob
let jm = 0
let k = 1
while k < nw
  if abs(jfr[k] - 2.25) < abs(jfr[jm] - 2.25)
    let jm = k
  end
  let k = k + 1
end
let code = jc[jm]
* point p (VCTRL 0.3 + 0.1 p) is job ip[p]
let ip = vector(13)
let k = 0
let p = 0
while p < 13
  if p = 6
    let ip[p] = jm
  else
    let ip[p] = nw + k
    let jc[nw + k] = code
    let jv[nw + k] = 0.3 + 0.1*p
    let k = k + 1
  end
  let p = p + 1
end
let njob = nw + 12
.endc
.include $ROOT/benches/reading.inc
.control
let fs = vector(13)
let p = 0
while p < 13
  let fs[p] = jfr[ip[p]]
  let p = p + 1
end
let kv = vector(12)
let k = 0
while k < 12
  let kv[k] = 1000*(fs[k + 1] - fs[k])/0.1
  let k = k + 1
end
let kmag = abs(kv)
let kmin = 0
let k = 0
while k < 12
  if kmag[k] < kmag[kmin]
    let kmin = k
  end
  let k = k + 1
end
* ---- jobs j0, j0+1: that step settled twice as long; j0+2, j0+3: finely
let j0 = njob
let k = 0
while k < 4
  let jc[j0 + k] = code
  let jv[j0 + k] = 0.3 + 0.1*(kmin + k - 2*floor(k/2))
  let k = k + 1
end
let jsrc[j0] = ip[kmin]
let jsrc[j0 + 1] = ip[kmin + 1]
let jsrc[j0 + 2] = ip[kmin]
let jsrc[j0 + 3] = ip[kmin + 1]
let jt[j0] = 2*tset
let jt[j0 + 1] = 2*tset
let jf[j0 + 2] = 1
let jf[j0 + 3] = 1
let njob = j0 + 4
.endc
.include $ROOT/benches/reading.inc
.control
let failed = 0
let k = 0
while k < njob
  if jfr[k] <= 0
    let failed = 1
  end
  let k = k + 1
end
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
let dstep = fs[kmin + 1] - fs[kmin]
let serr = 1000*abs((jfr[j0 + 1] - jfr[j0]) - dstep)
let err = 1000*abs((jfr[j0 + 3] - jfr[j0 + 2]) - dstep)
if failed = 1
  let ratio = 99
  let serr = 99
  let err = 99
end
let k = 0
while k < nw
  let fshow = jfr[k]
  let cshow = jc[k]
  echo "f09_c$&cshow = $&fshow"
  let k = k + 1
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
let k = 0
while k < njob
  let q1 = jc[k]
  let q2 = jv[k]
  let q3 = jt[k]
  let q4 = ja[k]
  let q5 = jcm[k]
  let q6 = jres[k]
  let q7 = jfr[k]
  let q8 = jf[k]
  echo "job $&k: code $&q1, VCTRL $&q2 V, settled $&q3 ns, fine $&q8: $&q7 GHz, amplitude $&q4 V pp, common mode $&q5 V, residual $&q6 mV"
  let k = k + 1
end
echo "code = $&code"
echo "kvco_min_mhz_per_v = $&kvmin"
echo "kvco_max_mhz_per_v = $&kvmax"
echo "settle_err_mhz = $&serr"
echo "step_err_mhz = $&err"
echo "ratio = $&ratio"
.endc
.end
