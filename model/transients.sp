* ----------------------------------------------------------------------
* transients: the whole VCO at the model's fit and check points
* ----------------------------------------------------------------------
* Run by model/run.sh in its run folder, which holds header.spice (the
* corner's models), cells.spice (the extracted core and the schematic
* blocks), top.spice (vco_top), and sources.inc and reading.inc (the
* benches' files, inner nets named as cells.spice names them).
* Jobs 0-7: codes 0-7 at 0.9 V (fit); 8-9: code m, the nearest 2.25 GHz
* at 0.9 V, at 0.3 and 1.5 V (fit); 10-15, never fitted (check): code 0
* at 0.3 V, code 7 at 1.5 V, code m at 0.6 and 1.2 V, code a (1, or 2
* when m is 1) at 1.2 V, code b (6, or 5 when m is 6) at 0.6 V.
* Each frequency: benches/reading.inc, settled for 25 ns; one that does
* not settle prints -1. Prints "job K: code C, VCTRL V, f F GHz, swing A V pp".
.include header.spice
.include cells.spice
.include top.spice
XTOP OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
.include sources.inc

.control
set num_threads=1
* a 1% row: refining stops at 5 mV, pass 0 once
set rd_res = 5
set rd_cm
setplot const
let tset = 25
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- queue: codes 0-7 at 0.9 V
let njob = 8
let jnext = 0
let cmguess = 0
let jc = vector(16)
let jv = vector(16)*0 + 0.9
let js = vector(16)*0 + vn
let jt = vector(16)*0 + tset
let jf = vector(16)*0
let jfr = vector(16)*0 - 1
let ja = vector(16)*0
let jcm = vector(16)*0
let jres = vector(16)*0
let jsrc = vector(16)*0 - 1
let icst = vector(176)
let cmst = vector(16)
let k = 0
while k < 8
  let jc[k] = k
  let k = k + 1
end
.endc
.include reading.inc
.control
* ---- code m: the nearest 2.25 GHz at 0.9 V
let m = 0
let k = 0
while k < 8
  if abs(jfr[k] - 2.25) < abs(jfr[m] - 2.25)
    let m = k
  end
  let k = k + 1
end
let ca = 1
if m = 1
  let ca = 2
end
let cb = 6
if m = 6
  let cb = 5
end
let jc[8] = m
let jv[8] = 0.3
let jc[9] = m
let jv[9] = 1.5
let jc[10] = 0
let jv[10] = 0.3
let jc[11] = 7
let jv[11] = 1.5
let jc[12] = m
let jv[12] = 0.6
let jc[13] = m
let jv[13] = 1.2
let jc[14] = ca
let jv[14] = 1.2
let jc[15] = cb
let jv[15] = 0.6
let njob = 16
.endc
.include reading.inc
.control
let k = 0
while k < 16
  let q1 = jc[k]
  let q2 = jv[k]
  let q3 = jfr[k]
  let q4 = ja[k]
  echo "job $&k: code $&q1, VCTRL $&q2 V, f $&q3 GHz, swing $&q4 V pp"
  let k = k + 1
end
.endc
.end
