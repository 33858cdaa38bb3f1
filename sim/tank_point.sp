* ----------------------------------------------------------------------
* tank_point: settled tank swing and frequency at three controls
* ----------------------------------------------------------------------
* `make tank CORNER=C` (sim/run_deck.sh -x, the extracted core): the
* whole VCO (benches/top_dut.inc), code 3 at VCTRL 0.3, 0.9 and 1.5 V,
* each a settled reading (benches/reading.inc, 35 ns). Prints per point
* P (0, 1, 2): tank_vctrl_pP, tank_f_ghz_pP (-1 when not settled),
* tank_amp_side_v_pP (a quarter of the differential peak-to-peak) and
* tank_cm_v_pP: the sizer's C_fix and A (sizer/settings.tcl).
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_inductor.spice
.include $ROOT/spice/vco_buffer.spice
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
* ---- queue: code 3 at 0.3, 0.9, 1.5 V
let njob = 3
let jnext = 0
let cmguess = 0
let jc = vector(3)*0 + 3
let jv = vector(3)*0.6 + 0.3
let js = vector(3)*0 + vn
let jt = vector(3)*0 + 35
let jf = vector(3)*0
let jfr = vector(3)*0 - 1
let ja = vector(3)*0
let jcm = vector(3)*0
let jres = vector(3)*0
let jsrc = vector(3)*0 - 1
let icst = vector(33)
let cmst = vector(3)
.endc
.include $ROOT/benches/reading.inc
.control
let p = 0
while p < 3
  let vx = jv[p]
  let fx = jfr[p]
  let ax = ja[p]/4
  let cx = jcm[p]
  echo "tank_vctrl_p$&p = $&vx"
  echo "tank_f_ghz_p$&p = $&fx"
  echo "tank_amp_side_v_p$&p = $&ax"
  echo "tank_cm_v_p$&p = $&cx"
  let p = p + 1
end
.endc
.end
