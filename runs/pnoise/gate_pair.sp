* ----------------------------------------------------------------------
* gate_pair: a gate pair's differential against its common mode
* ----------------------------------------------------------------------
* The phase-noise estimate counts a gate pair's common mode only (design
* notes, "Phase-noise estimate"). Five settled readings (benches/
* reading.inc) at code 3, VCTRL 0.9 V, with DC currents through unit 2's
* R_b (25 kOhm: 0.4 uA, 10 mV):
*   job 0  none                 job 3  differential +5 mV
*   job 1  differential +10 mV  job 4  common mode +10 mV
*   job 2  differential -10 mV
* (differential: gp2 up, gn2 down). Runs in a folder made by
* benches/command_dir.sh on the extraction (inner nets named xvar_gp2):
*   bash -c '. benches/command_dir.sh; command_dir tt build/gate_pair'
*   cp runs/pnoise/gate_pair.sp build/gate_pair/
*   cd build/gate_pair && ngspice -b gate_pair.sp
* Record: runs/pnoise/gate_pair.txt.
.include header.spice
.include cells.spice
.include top.spice
XTOP OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
.include sources.inc
* offsets of unit 2's pair
.param idf = 0 icx = 0
IDF xtop.xcore.xvar_gn2 xtop.xcore.xvar_gp2 {idf}
ICP vbias xtop.xcore.xvar_gp2 {icx}
ICN vbias xtop.xcore.xvar_gn2 {icx}
.control
set num_threads=1
set rd_res = 1
set rd_cm
setplot const
let vn = 0
op
let const.vn = v(vdd)
destroy all
let njob = 1
let jnext = 0
let cmguess = 0
let jc = vector(5)*0 + 3
let jv = vector(5)*0 + 0.9
let js = vector(5)*0 + vn
let jt = vector(5)*0 + 25
let jf = vector(5)*0
let jfr = vector(5)*0 - 1
let ja = vector(5)*0
let jcm = vector(5)*0
let jres = vector(5)*0
let jsrc = vector(5)*0 - 1
let icst = vector(55)
let cmst = vector(5)
.endc
.include reading.inc
.control
alterparam idf = 0.4u
let njob = 2
.endc
.include reading.inc
.control
alterparam idf = -0.4u
let njob = 3
.endc
.include reading.inc
.control
alterparam idf = 0.2u
let njob = 4
.endc
.include reading.inc
.control
alterparam idf = 0
alterparam icx = 0.4u
let njob = 5
.endc
.include reading.inc
.control
let k = 0
while k < 5
  let q1 = jfr[k]
  let q2 = 1000*(jfr[k] - jfr[0])
  let q3 = jres[k]
  echo "job $&k: f $&q1 GHz, shift $&q2 MHz, residual $&q3 mV"
  let k = k + 1
end
.endc
.end
