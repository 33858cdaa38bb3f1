* ----------------------------------------------------------------------
* cv_array: varactor array capacitance and loss against VCTRL
* ----------------------------------------------------------------------
* `make blocks` (sim/cv.sh run cv_array CORNER): vco_varactor_array's
* small-signal C and loss a side against VCTRL. Tank nodes driven
* differentially (OUTP +1/2, OUTN -1/2 V AC) at 2.25 GHz around 0.9 V;
* VREF 1.2 V ideal, VDD the corner's, VCTRL ideal (its MIM stays on).
* Per side: C = Im(Y)/w, R_par = 1/Re(Y), Y = I(OUTP)/V(OUTP); loss share
* R_p/(2 R_par) for R_p = 210 Ohm.
* Run from a folder holding header.spice and dut.spice (sim/cv.sh run).
* Writes cv_array.csv.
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
