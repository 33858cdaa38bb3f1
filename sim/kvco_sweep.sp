* ----------------------------------------------------------------------
* kvco_sweep: eight codes over VCTRL 0.3-1.5 V
* ----------------------------------------------------------------------
* `make kvco CORNER=C` (sim/kvco_sweep.sh). One queue of 104 jobs: job
* 13 code + p is code 0-7 at VCTRL 0.3 + 0.1 p V. A worker runs jobs
* jfirst to jend - 1, whole codes (sim/kvco_sweep.sh writes both lines).
* Each frequency a settled reading (benches/reading.inc, 35 ns; -1 when
* not settled) of the frequency benches' DUT (benches/tank_dut.inc).
* Prints f_ptK (GHz), K = 13 code + p, for its own jobs.
.include $ROOT/spice/vco_core.spice
.include $ROOT/benches/tank_dut.inc
.include $ROOT/benches/dut_sources.inc

.control
set num_threads=1
setplot const
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- this worker's jobs
let jfirst = 0
let jend = 104
* ---- queue: 8 codes x 13 controls
let njob = jend
let jnext = jfirst
let cmguess = 0
let jc = vector(104)
let jv = vector(104)
let js = vector(104)*0 + vn
let jt = vector(104)*0 + 35
let jf = vector(104)*0
let jfr = vector(104)*0 - 1
let ja = vector(104)*0
let jcm = vector(104)*0
let jres = vector(104)*0
let jsrc = vector(104)*0 - 1
let icst = vector(1144)
let cmst = vector(104)
let k = 0
while k < 104
  let jc[k] = floor(k/13)
  let jv[k] = 0.3 + 0.1*(k - 13*floor(k/13))
  let k = k + 1
end
.endc
.include $ROOT/benches/reading.inc
.control
let k = jfirst
while k < jend
  let fshow = jfr[k]
  echo "f_pt$&k = $&fshow"
  let k = k + 1
end
.endc
.end
