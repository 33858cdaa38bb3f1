* ----------------------------------------------------------------------
* core: drawn core's mid-band frequency, whole VCO
* ----------------------------------------------------------------------
* The core with the inductor, both clock buffers, their clock wires and
* flop loads, as in vco_top; code 3, VCTRL 0.9 V from 10 kOhm, VREF 1.2 V
* and IREF 100 uA as in the frequency benches. Prints f_mid_ghz, the
* settled frequency (benches/reading.inc, 35 ns), 0 when it does not
* settle. Trapezoidal, maximum step 5 ps, reltol 1e-4.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_inductor.spice
.include $ROOT/spice/vco_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/top_dut.inc
* ground as the parts name it
VGND  VSS 0 0
.include $ROOT/benches/dut_sources.inc

.control
set num_threads=1
setplot const
let vn = 0
op
let const.vn = v(vdd)
destroy all
* ---- queue: code 3 at 0.9 V (vectors of two: ngspice can't index a
* vector of one)
let njob = 1
let jnext = 0
let cmguess = 0
let jc = vector(2)*0 + 3
let jv = vector(2)*0 + 0.9
let js = vector(2)*0 + vn
let jt = vector(2)*0 + 35
let jf = vector(2)*0
let jfr = vector(2)*0 - 1
let ja = vector(2)*0
let jcm = vector(2)*0
let jres = vector(2)*0
let jsrc = vector(2)*0 - 1
let icst = vector(22)
let cmst = vector(2)
.endc
.include $ROOT/benches/reading.inc
.control
let fmid = jfr[0]
if fmid <= 0
  let fmid = 0
end
echo "f_mid_ghz = $&fmid"
let apk = ja[0]
echo "amp_vpp = $&apk"
.endc
.end
