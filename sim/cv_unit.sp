* ----------------------------------------------------------------------
* cv_unit: small-signal C-V table of one unit
* ----------------------------------------------------------------------
* cv_unit.sp: small-signal C-V table of one varactor unit (finding R1, `make cv`).
* The unit as it sits in vco_varactor_array: an inversion-mode pfet with its
* gate on the tap (AC-coupled to the tank), source and drain on VCTRL and the
* n-well on VDD, or, for the array's lowest units (settings::well_vctrl), on
* VCTRL. V_GS = V_gate - VCTRL: the channel inverts, and the gate
* capacitance rises, as VCTRL rises above the gate. With the well on VCTRL
* the unit has no body effect, and where its gate rises above VCTRL (a tap
* near 0 V swinging +-0.4 V, at VCTRL 0.3-0.4 V) its surface heads for
* accumulation: the table holds that side too.
* Table: C_gg = -Im(I(Vg))/(2 pi f) at f = 10 MHz (the kit's BSIM4 is
* quasi-static: the value holds at 2.25 GHz) over gate bias x VCTRL. Gate
* -0.5 .. 1.7 V and VCTRL 0 .. 1.6 V, both in 25 mV steps: taps 0 .. 1.2 V
* with a gate swing up to 0.49 V (settings::tank_A), and control 0.3 .. 1.5 V,
* lie inside; the gate rises above VCTRL at every control point (by 1.4 V at
* VCTRL 0.3 V): the accumulation side of a unit with its well on VCTRL.
* Run by sim/cv.sh from its output folder, which holds:
*   header.spice      the corner's models (sim/header.sh CORNER)
*   cv_device.spice   .subckt cvunit d g s b: the unit, flavour and size from
*                     sizer/settings.tcl (written by sim/cv.sh)
*   cv_well.spice     the well's source Vw (node vw): the corner's VDD, or
*                     0 V from VCTRL (written by sim/cv.sh)
* Writes cv_table.csv (vg_v,vctrl_v,c_ff) in the current folder.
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
