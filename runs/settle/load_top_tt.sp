* load check: top, supply 1.8 V (record of the buffer-load check)
.include $ROOT/spice/vco_core.spice
.include $ROOT/runs/settle/tank_top.inc
.control
set num_threads=1
setplot const
let cmguess = 0
let njob = 6
let jnext = 0
let jc = vector(40)*0 + 3
let jv = vector(40)*0 + 0.9
let js = vector(40)*0 + 1.8
let jt = vector(40)*0 + 35
let jf = vector(40)*0
let jfr = vector(40)*0
let jcm = vector(40)*0
let ja = vector(40)*0
let jres = vector(40)*0
let jsrc = vector(40)*0 - 1
let icst = vector(440)
let cmst = vector(40)
let jv[0] = 0.3
let jv[2] = 1.5
let jc[3] = 0
let jc[4] = 0
let js[4] = 1.9
let jc[5] = 7
.endc
.include $ROOT/benches/reading.inc
.control
let k = 0
while k < njob
  let f = jfr[k]
  let a = ja[k]
  let c = jcm[k]
  let r = jres[k]
  echo "job$&k = $&f amp $&a cm $&c res $&r"
  let k = k + 1
end
.endc
.end
