* ----------------------------------------------------------------------
* pushing: df/dVDD at VCTRL 0.9 V, each code
* ----------------------------------------------------------------------
* Two supplies inside 1.62-1.98 V: the corner's VDD and VDD + 0.1 V at
* 1.62 V, VDD and VDD - 0.1 V at 1.98 V, VDD -+ 50 mV at 1.8 V. EN and the
* code pins follow the supply; IREF, VREF and VCTRL keep their sources.
* Prints mhz_per_v (worst |df/dVDD| of the eight codes), worst_code,
* push_cN (MHz/V), va and vb (V), and for the worst code:
*   settle_err_mhz  its two readings after twice the settling time, the
*                   change of their difference (MHz)
*   step_err_mhz    the same at half the time step and a tenth of
*                   reltol, the change of their difference (MHz)
* Each frequency: benches/reading.inc, settled for 35 ns, each supply from
* its own operating point. A reading that does not settle makes
* mhz_per_v, settle_err_mhz and step_err_mhz 999.
* Trapezoidal, maximum step 5 ps, reltol 1e-4 (fine: 2.5 ps, 1e-5).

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
* ---- the two supplies
let va = vn
let vb = vn + 0.1
if vn > 1.9
  let vb = vn - 0.1
end
if vn > 1.7
  if vn < 1.9
    let va = vn - 0.05
    let vb = vn + 0.05
  end
end
* ---- queue: codes 0-7 at va (jobs c), then at vb (jobs 8 + c)
let njob = 16
let jnext = 0
let cmguess = 0
let jc = vector(24)
let jv = vector(24)*0 + 0.9
let js = vector(24)*0 + va
let jt = vector(24)*0 + tset
let jf = vector(24)*0
let jfr = vector(24)*0 - 1
let ja = vector(24)*0
let jcm = vector(24)*0
let jres = vector(24)*0
let jsrc = vector(24)*0 - 1
let icst = vector(264)
let cmst = vector(24)
let k = 0
while k < 8
  let jc[k] = k
  let jc[8 + k] = k
  let js[8 + k] = vb
  let k = k + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
let push = vector(8)
let worst = 0
let k = 0
while k < 8
  let push[k] = 1000*abs((jfr[8 + k] - jfr[k])/(vb - va))
  if push[k] > push[worst]
    let worst = k
  end
  let k = k + 1
end
* ---- jobs 16-17: the worst code settled twice as long; 18-19: finely
let k = 16
while k < 20
  let jc[k] = worst
  let js[k] = va
  let jsrc[k] = worst
  if (k - 2*floor(k/2)) = 1
    let js[k] = vb
    let jsrc[k] = 8 + worst
  end
  let k = k + 1
end
let jt[16] = 2*tset
let jt[17] = 2*tset
let jf[18] = 1
let jf[19] = 1
let njob = 20
.endc
.include $ROOT/benches/reading.inc
.control
let failed = 0
let k = 0
while k < 20
  if jfr[k] <= 0
    let failed = 1
  end
  let k = k + 1
end
let pmax = vecmax(push)
let dw = jfr[8 + worst] - jfr[worst]
let serr = 1000*abs((jfr[17] - jfr[16]) - dw)
let err = 1000*abs((jfr[19] - jfr[18]) - dw)
if failed = 1
  let pmax = 999
  let serr = 999
  let err = 999
end
let k = 0
while k < 8
  let pshow = push[k]
  echo "push_c$&k = $&pshow"
  let k = k + 1
end
let k = 0
while k < 20
  let q1 = jc[k]
  let q2 = js[k]
  let q3 = jt[k]
  let q4 = ja[k]
  let q5 = jcm[k]
  let q6 = jres[k]
  let q7 = jfr[k]
  let q8 = jf[k]
  echo "job $&k: code $&q1, VDD $&q2 V, settled $&q3 ns, fine $&q8: $&q7 GHz, amplitude $&q4 V pp, common mode $&q5 V, residual $&q6 mV"
  let k = k + 1
end
echo "va = $&va"
echo "vb = $&vb"
echo "worst_code = $&worst"
echo "settle_err_mhz = $&serr"
echo "step_err_mhz = $&err"
echo "mhz_per_v = $&pmax"
.endc
.end
