* ----------------------------------------------------------------------
* cv_array: varactor array capacitance and loss against VCTRL
* ----------------------------------------------------------------------
* cv_array.sp: small-signal capacitance and loss of vco_varactor_array, per
* side, against VCTRL (sim/cv.sh run cv_array CORNER). The tank nodes are driven in
* differential mode (OUTP +1/2, OUTN -1/2 V AC, 0.9 V common mode, as the gm
* cell holds them), at 2.25 GHz; VREF = 1.2 V ideal, VDD at the corner's,
* VCTRL from an ideal source (the block's own decoupling MIM stays on it).
* Per side: C = Im(Y)/w and R_par = 1/Re(Y) with Y = I(OUTP)/V(OUTP), and
* the differential loss share R_p/(2 R_par) for the tank's R_p = 210 Ohm.
* Run from a folder holding header.spice (sim/header.sh CORNER) and
* dut.spice (.include of the blocks), as sim/cv.sh run cv_array CORNER
* does. Writes cv_array.csv.
.include header.spice
.include dut.spice

XA outp outn vc vref vdd 0 vco_varactor_array
Vp outp 0 dc 0.9 ac 0.5
Vn outn 0 dc 0.9 ac 0.5 180
Vc vc 0 dc 0.3
Vr vref 0 dc 1.2
Vd vdd 0 dc {vdd}

.control
set num_threads=1
let f0 = 2.25e9
echo "vctrl_v,c_side_ff,r_par_side_ohm,loss_share_pct" > cv_array.csv
let j = 0
while j <= 24
  let vcx = 0.3 + 0.05*j
  alter vc dc = vcx
  ac lin 1 $&f0 $&f0
  let y = -i(vp)/0.5
  let cff = imag(y)/(2*pi*f0)*1e15
  let rp = 1/real(y)
  let share = 210/(2*rp)*100
  echo "$&vcx,$&cff,$&rp,$&share" >> cv_array.csv
  destroy all
  let j = j + 1
end
.endc
.end
