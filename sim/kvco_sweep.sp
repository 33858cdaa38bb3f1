* ----------------------------------------------------------------------
* kvco_sweep: one code over VCTRL 0.3-1.5 V in 0.1 V steps
* ----------------------------------------------------------------------
* The full sweep behind `make kvco` (sim/kvco_sweep.sh runs it once a code,
* setting sw_code). Each frequency as in the kvco bench
* (benches/reading.inc, settled for 35 ns; -1 when not settled).
* Prints f_pt0..f_pt12 in GHz.
.param sw_code=0
.include $ROOT/spice/vco_core.spice
.include $ROOT/benches/tank_dut.inc
.include $ROOT/benches/dut_sources.inc
VCODE vcode 0 {sw_code}
.save v(vcode)

.control
set num_threads=1
setplot const
let vn = 0
let code = 0
op
let const.vn = v(vdd)
let const.code = v(vcode)
destroy all
let njob = 13
let jnext = 0
let cmguess = 0
let jc = vector(13)*0 + code
let jv = vector(13)
let js = vector(13)*0 + vn
let jt = vector(13)*0 + 35
let jf = vector(13)*0
let jfr = vector(13)*0 - 1
let ja = vector(13)*0
let jcm = vector(13)*0
let jres = vector(13)*0
let jsrc = vector(13)*0 - 1
let icst = vector(143)
let cmst = vector(13)
let k = 0
while k < 13
  let jv[k] = 0.3 + 0.1*k
  let k = k + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
let k = 0
while k < 13
  let fshow = jfr[k]
  echo "f_pt$&k = $&fshow"
  let k = k + 1
end
.endc
.end
