* ----------------------------------------------------------------------
* cv_unit: small-signal C-V table of one unit
* ----------------------------------------------------------------------
* `make cv` (sim/cv.sh; R1): C_gg of one varactor unit as it sits in the
* array: gate on the tap, source and drain on VCTRL, n-well on VDD or (the
* lowest units) on VCTRL. Its C rises as VCTRL rises above the gate;
* where the gate rises above VCTRL the surface heads for accumulation,
* and the table holds that side too.
* C_gg = -Im(I(Vg))/(2 pi f) at 10 MHz (quasi-static BSIM4: holds at
* 2.25 GHz); gate -0.5 .. 1.7 V x VCTRL 0 .. 1.6 V in 25 mV steps: taps
* 0-1.2 V with up to 0.49 V of swing, control 0.3-1.5 V.
* Folder (written by sim/cv.sh):
*   header.spice      the corner's models
*   cv_device.spice   .subckt cvunit d g s b (size from sizer/settings.tcl)
*   cv_well.spice     Vw (node vw): the corner's VDD, or 0 V from VCTRL
* Writes cv_table.csv (vg_v,vctrl_v,c_ff).
.include header.spice
.include cv_device.spice

XU vc g vc vw cvunit
Vg g 0 dc 0 ac 1
Vc vc 0 dc 0
.include cv_well.spice

.control
set num_threads=1
let f0 = 1e7
let ng = 89
let nc = 65
echo "vg_v,vctrl_v,c_ff" > cv_table.csv
let j = 0
while j < nc
  let vcx = 0.025*j
  alter vc dc = vcx
  let k = 0
  while k < ng
    let vgx = -0.5 + 0.025*k
    alter vg dc = vgx
    ac lin 1 $&f0 $&f0
    let cff = -imag(i(vg))/(2*pi*f0)*1e15
    echo "$&vgx,$&vcx,$&cff" >> cv_table.csv
    destroy all
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
