* ----------------------------------------------------------------------
* pnoise: .noise and readings of the phase-noise estimate
* ----------------------------------------------------------------------
* Run by benches/pnoise.sh in its run folder (command_dir's files and
* pnoise_k.inc, the units' KVCO shares from benches/pnoise.tcl); inner
* nets as the schematic names them, mapped by map_nets. Code 3. Noise
* runs first, at gmin 1e-10 S (design notes, "Phase-noise estimate"):
*   op         VCTRL 0.9 V, IREF 100 uA: the balanced DC point, enabled
*   noise fm   1 MHz, each source's share of fma (VCTRL and the gate
*              pairs' common modes by share), fmb (mirror gate), fmc
*   noise tank v(outp,outn) from ITK at 2.05-2.45 GHz; ac: Z
*   readings   VCTRL 0.85, 0.95 V; 0.95 V with IREF 110 uA
* Prints "key value" lines; benches/pnoise.tcl makes the figures.
.include header.spice
.include cells.spice
.include top.spice
XTOP OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
.include sources.inc
.include pnoise_k.inc

* op's first guess: the balanced tank (0.59-0.61 VDD, tt and ff)
.nodeset v(outp)={0.6*vsup} v(outn)={0.6*vsup}
* IREF step of the tail's reading
.param dir = 0
IREFX vbias IREF {dir}
* tank probe: 1 A into OUTP, out of OUTN; no DC
ITK   OUTN OUTP DC 0 AC 1
* frequency nodes (V): shares sh_i from pnoise_k.inc
BFMA fma 0 V = v(vctrl)
+ + sh0*(v(xcore.xvar.gp0) + v(xcore.xvar.gn0))/2
+ + sh1*(v(xcore.xvar.gp1) + v(xcore.xvar.gn1))/2
+ + sh2*(v(xcore.xvar.gp2) + v(xcore.xvar.gn2))/2
+ + sh3*(v(xcore.xvar.gp3) + v(xcore.xvar.gn3))/2
+ + sh4*(v(xcore.xvar.gp4) + v(xcore.xvar.gn4))/2
+ + sh5*(v(xcore.xvar.gp5) + v(xcore.xvar.gn5))/2
BFMB fmb 0 V = v(iref)
BFMC fmc 0 V = v(fma) + v(fmb)

.control
set num_threads=1
setplot const
let tset = 25
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- the noise point: code 3, VCTRL 0.9 V, IREF 100 uA, balanced
alterparam vsup = $&vn
alterparam b0v = $&vn
alterparam b1v = $&vn
alterparam b2v = 0
alterparam vcv = 0.9
reset
* gmin 1e-10 S, after reset: the op of .noise converges at ff_1v98_m20
option gmin=1e-10
save all
op
let q1 = v(iref)
echo "op_iref $&q1"
let q1 = v(outp)
let q2 = v(outn)
echo "op_tank $&q1 $&q2"
let q1 = v(vctrl)
echo "op_vctrl $&q1"
let i = 0
while i < 6
  let q1 = v(xcore.xvar.gp$&i)
  let q2 = v(xcore.xvar.gn$&i)
  echo "op_gate $&i $&q1 $&q2"
  let i = i + 1
end
destroy all
* ---- FM: the three frequency nodes at 1 MHz
noise v(fma) itk lin 1 1e6 1e6 1
echo "begin noise_fma"
print all
echo "end noise_fma"
destroy all
noise v(fmb) itk lin 1 1e6 1e6 1
echo "begin noise_fmb"
print all
echo "end noise_fmb"
destroy all
noise v(fmc) itk lin 1 1e6 1e6 1
echo "begin noise_fmc"
print all
echo "end noise_fmc"
destroy all
* ---- tank: across it from ITK, 2.05-2.45 GHz
let j = 0
while j < 5
  let ft = 2.05e9 + 0.1e9*j
  noise v(outp,outn) itk lin 1 $&ft $&ft 1
  echo "begin noise_tank$&j"
  print all
  echo "end noise_tank$&j"
  destroy all
  ac lin 1 $&ft $&ft
  * Z = v(outp,outn) per ampere of ITK
  let zt = v(outp) - v(outn)
  let q1 = real(zt)
  let q2 = imag(zt)
  echo "z_tank $&j $&ft $&q1 $&q2"
  destroy all
  let j = j + 1
end
* the deck's .save list and gmin again for the transients
delete all
option gmin=1e-12
* ---- readings: reading.inc's knobs, refining stops at 2 mV (0.05 MHz
* of a step), one pass 0 for the three jobs
set rd_res = 2
set rd_cm
let vh = 0
let vl = 0
let njob = 2
let jnext = 0
let cmguess = 0
let jc = vector(3)*0 + 3
let jv = vector(3)*0 + 0.85
let jv[1] = 0.95
let jv[2] = 0.95
let js = vector(3)*0 + vn
let jt = vector(3)*0 + tset
let jf = vector(3)*0
let jfr = vector(3)*0 - 1
let ja = vector(3)*0
let jcm = vector(3)*0
let jres = vector(3)*0
let jsrc = vector(3)*0 - 1
let icst = vector(33)
let cmst = vector(3)
.endc
.include reading.inc
.control
* mirror gate at 0.95 V: job 1's op (100 uA), then job 2's (110 uA)
let vl = tgi
alterparam dir = 10u
let njob = 3
.endc
.include reading.inc
.control
let vh = tgi
let k = 0
while k < 3
  let q1 = jv[k]
  let q2 = jfr[k]
  let q3 = ja[k]
  let q4 = jres[k]
  echo "job $&k $&q1 $&q2 $&q3 $&q4"
  let k = k + 1
end
echo "iref_hi $&vh"
echo "iref_lo $&vl"
echo "done"
.endc
.end
