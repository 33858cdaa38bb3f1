* ----------------------------------------------------------------------
* drift: lock over temperature, 8 codes (finding D1)
* ----------------------------------------------------------------------
* At the corner's process and supply, each code at -20 C and 100 C. A
* code picked cold holds a target while the die warms only inside its
* window [f(1.5 V, -20 C), f(0.3 V, 100 C)] (KVCO < 0; f falls as the
* die warms, checked at code 3's four ends). Prints lock_overlap_mhz
* (least overlap of adjacent windows; a gap, or an empty window's width,
* is negative), lock_low_ghz (code 7's low end), lock_high_ghz (code 0's
* high end), each window, the check's readings, settle_err_mhz (the two
* readings deciding lock_overlap again after twice the settling time, the
* larger change). Each frequency: benches/reading.inc, 35 ns, its
* temperature set after each reset (rd_temp). An unsettled reading or a
* wrong sign fails every row: -999, 99, 0, 99.

.include $ROOT/spice/vco_core.spice
.include $ROOT/benches/tank_dut.inc
.include $ROOT/benches/dut_sources.inc

.control
set num_threads=1
set rd_temp
setplot const
let tset = 35
let tcold = -20
let thot = 100
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- queue: 0-7 codes at 1.5 V cold, 8 code 3 at 0.3 V cold,
* 9-16 codes at 0.3 V hot, 17 code 3 at 1.5 V hot
let njob = 18
let jnext = 0
let cmguess = 0
let jc = vector(24)
let jv = vector(24)
let js = vector(24)*0 + vn
let jt = vector(24)*0 + tset
let jf = vector(24)*0
let jtemp = vector(24)*0 + tcold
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
  let jv[k] = 1.5
  let jc[k + 9] = k
  let jv[k + 9] = 0.3
  let jtemp[k + 9] = thot
  let k = k + 1
end
let jc[8] = 3
let jv[8] = 0.3
let jc[17] = 3
let jv[17] = 1.5
let jtemp[17] = thot
.endc
.include $ROOT/benches/reading.inc
.control
* ---- windows: low end cold at 1.5 V, high end hot at 0.3 V
let wlo = vector(8)
let whi = vector(8)
let ok = 1
let k = 0
while k < 18
  if jfr[k] <= 0
    let ok = 0
  end
  let k = k + 1
end
let k = 0
while k < 8
  let wlo[k] = jfr[k]
  let whi[k] = jfr[k + 9]
  let k = k + 1
end
let wmhz = 1000*(whi - wlo)
* ---- sign: code 3 hot below cold at both controls
let sgn = 1
if jfr[17] >= jfr[3]
  let sgn = 0
end
if jfr[12] >= jfr[8]
  let sgn = 0
end
* ---- least overlap: adjacent windows, an empty window's width
let omin = 1e6
let ja1 = 0
let ja2 = 0
let k = 0
while k < 7
  let lo1 = max(wlo[k], wlo[k + 1])
  let hi1 = min(whi[k], whi[k + 1])
  let ov = 1000*(hi1 - lo1)
  if ov < omin
    let omin = ov
    let ja1 = k + 1
    if wlo[k] = lo1
      let ja1 = k
    end
    let ja2 = k + 10
    if whi[k] = hi1
      let ja2 = k + 9
    end
  end
  let k = k + 1
end
let k = 0
while k < 8
  if wmhz[k] <= 0
    if wmhz[k] < omin
      let omin = wmhz[k]
      let ja1 = k
      let ja2 = k + 9
    end
  end
  let k = k + 1
end
* ---- the two deciding readings again, after twice the settling time
let jc[18] = jc[ja1]
let jv[18] = jv[ja1]
let jtemp[18] = jtemp[ja1]
let jt[18] = 2*tset
let jsrc[18] = ja1
let jc[19] = jc[ja2]
let jv[19] = jv[ja2]
let jtemp[19] = jtemp[ja2]
let jt[19] = 2*tset
let jsrc[19] = ja2
let njob = 20
.endc
.include $ROOT/benches/reading.inc
.control
let err = 1000*max(abs(jfr[18] - jfr[ja1]), abs(jfr[19] - jfr[ja2]))
if jfr[18] <= 0
  let ok = 0
end
if jfr[19] <= 0
  let ok = 0
end
let flow = wlo[7]
let fhigh = whi[0]
if ok*sgn = 0
  let omin = -999
  let flow = 99
  let fhigh = 0
  let err = 99
end
let k = 0
while k < 8
  let q1 = wlo[k]
  let q2 = whi[k]
  let q3 = wmhz[k]
  echo "win_lo_c$&k = $&q1"
  echo "win_hi_c$&k = $&q2"
  echo "win_mhz_c$&k = $&q3"
  let k = k + 1
end
let q1 = jfr[3]
let q2 = jfr[17]
let q3 = jfr[8]
let q4 = jfr[12]
echo "c3_v1p5_m20_ghz = $&q1"
echo "c3_v1p5_100_ghz = $&q2"
echo "c3_v0p3_m20_ghz = $&q3"
echo "c3_v0p3_100_ghz = $&q4"
echo "drift_sign = $&sgn"
let k = 0
while k < 20
  let q1 = jc[k]
  let q2 = jv[k]
  let q3 = jtemp[k]
  let q4 = jt[k]
  let q5 = jfr[k]
  let q6 = ja[k]
  let q7 = jres[k]
  echo "job $&k: code $&q1, VCTRL $&q2 V, $&q3 C, settled $&q4 ns: $&q5 GHz, amplitude $&q6 V pp, residual $&q7 mV"
  let k = k + 1
end
echo "deciders: jobs $&ja1 and $&ja2"
echo "lock_overlap_mhz = $&omin"
echo "lock_low_ghz = $&flow"
echo "lock_high_ghz = $&fhigh"
echo "settle_err_mhz = $&err"
.endc
.end
