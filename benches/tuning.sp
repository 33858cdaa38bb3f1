* ----------------------------------------------------------------------
* tuning: band coverage, 8 codes at both control ends
* ----------------------------------------------------------------------
* Prints f_low_ghz, f_high_ghz, overlap_min_pct (least overlap of codes k
* and k+1, share of the smaller range), ordered (1: code centres fall
* strictly with the code), f_v0p3_cN and f_v1p5_cN (GHz; KVCO < 0, so
* 0.3 V is a code's top), and settle_err_mhz: the frequency nearest its
* limit read again after twice the settling time, the change in MHz.
* Each frequency: benches/reading.inc, settled for 35 ns. A reading that
* does not settle fails every row: f_low_ghz 99, f_high_ghz 0,
* overlap_min_pct 0, ordered 0, settle_err_mhz 99.
* Trapezoidal, maximum step 5 ps, reltol 1e-4.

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
* ---- queue: codes 0-7 at 0.3 V (jobs 2c) and 1.5 V (jobs 2c + 1)
let njob = 16
let jnext = 0
let cmguess = 0
let jc = vector(24)
let jv = vector(24)
let js = vector(24)*0 + vn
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
while k < 16
  let jc[k] = floor(k/2)
  let jv[k] = 0.3 + 1.2*(k - 2*floor(k/2))
  let k = k + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
* ---- figures
let flo = vector(8)
let fhi = vector(8)
let ok = 1
let k = 0
while k < 8
  let flo[k] = jfr[2*k]
  let fhi[k] = jfr[2*k + 1]
  if flo[k] <= 0
    let ok = 0
  end
  if fhi[k] <= 0
    let ok = 0
  end
  let k = k + 1
end
let fmin = vecmin(jfr[0,15])
let fmax = vecmax(jfr[0,15])
let omin = 1e3
let ordered = 1
let k = 0
while k < 7
  let hia = max(flo[k], fhi[k])
  let loa = min(flo[k], fhi[k])
  let hib = max(flo[k+1], fhi[k+1])
  let lob = min(flo[k+1], fhi[k+1])
  let ov = min(hia, hib) - max(loa, lob)
  let rsmall = min(hia - loa, hib - lob)
  let pct = 0
  if rsmall > 0
    let pct = 100*ov/rsmall
  end
  let omin = min(omin, pct)
  if (hib + lob) >= (hia + loa)
    let ordered = 0
  end
  let k = k + 1
end
* ---- the frequency nearest its limit (2.1 GHz low end, 2.4 GHz high)
let kdec = 0
let k = 0
while k < 16
  if jfr[k] = fmin
    let kl = k
  end
  if jfr[k] = fmax
    let kh = k
  end
  let k = k + 1
end
let kdec = kh
if (2.1 - fmin) < (fmax - 2.4)
  let kdec = kl
end
let jc[16] = jc[kdec]
let jv[16] = jv[kdec]
let jt[16] = 2*tset
let jsrc[16] = kdec
let njob = 17
.endc
.include $ROOT/benches/reading.inc
.control
let err = 1000*abs(jfr[16] - jfr[kdec])
if jfr[16] <= 0
  let ok = 0
end
if ok = 0
  let fmin = 99
  let fmax = 0
  let omin = 0
  let ordered = 0
  let err = 99
end
let k = 0
while k < 8
  let fshow = flo[k]
  echo "f_v0p3_c$&k = $&fshow"
  let fshow = fhi[k]
  echo "f_v1p5_c$&k = $&fshow"
  let k = k + 1
end
let k = 0
while k < 17
  let q1 = jc[k]
  let q2 = jv[k]
  let q3 = jt[k]
  let q4 = ja[k]
  let q5 = jcm[k]
  let q6 = jres[k]
  echo "job $&k: code $&q1, VCTRL $&q2 V, settled $&q3 ns: amplitude $&q4 V pp, common mode $&q5 V, residual $&q6 mV"
  let k = k + 1
end
let cdec = jc[kdec]
let vdec = jv[kdec]
echo "decider: code $&cdec at $&vdec V"
echo "f_low_ghz = $&fmin"
echo "f_high_ghz = $&fmax"
echo "overlap_min_pct = $&omin"
echo "ordered = $&ordered"
echo "settle_err_mhz = $&err"
.endc
.end
