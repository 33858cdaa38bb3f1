* ----------------------------------------------------------------------
* vth_geometry: the lvt unit's threshold against length and finger width
* ----------------------------------------------------------------------
* `make geometry` (sim/run_deck.sh CORNER sim/vth_geometry.sp DIR): one
* pfet_01v8_lvt finger, body on source (the units with their n-well on
* VCTRL), source 0.3 V, drain 50 mV below; |V_SG| at 100 nA x W/L.
* Prints vth_len_K for W 5 um, L = 0.35 0.42 0.5 0.65 0.8 1 1.5 2 4 um
* (K = 0 .. 8), and vth_wid_K for L 0.35 um, W = 0.42 0.55 0.75 1 1.5 2
* 3 5 7 um.
XM d g s s sky130_fd_pr__pfet_01v8_lvt w={ww} l={ll} nf=1 ad={ww*0.29}
+ as={ww*0.29} pd={2*ww+0.58} ps={2*ww+0.58}
.param ww=5 ll=0.35
* source 0.3 V, drain 50 mV below
Vs s 0 0.3
Vd d 0 0.25
Vg g 0 0
.control
set num_threads=1
let k = 0
foreach l 0.35 0.42 0.5 0.65 0.8 1.0 1.5 2.0 4.0
  alterparam ww = 5
  alterparam ll = $l
  reset
  dc vg 0.3 -0.9 -0.005
  let id = abs(i(vd))
  let itgt = 100e-9*5/$l
  let vsg = 0.3 - v(g)
  let vx = -1
  meas dc vx find vsg when id=itgt
  echo "vth_len_$&const.k = $&vx"
  destroy all
  let const.k = const.k + 1
end
let const.k = 0
foreach w 0.42 0.55 0.75 1.0 1.5 2.0 3.0 5.0 7.0
  alterparam ww = $w
  alterparam ll = 0.35
  reset
  dc vg 0.3 -0.9 -0.005
  let id = abs(i(vd))
  let itgt = 100e-9*$w/0.35
  let vsg = 0.3 - v(g)
  let vx = -1
  meas dc vx find vsg when id=itgt
  echo "vth_wid_$&const.k = $&vx"
  destroy all
  let const.k = const.k + 1
end
.endc
.end
