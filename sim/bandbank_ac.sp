* ----------------------------------------------------------------------
* bandbank_ac: band bank capacitance and loss per code
* ----------------------------------------------------------------------
* bandbank_ac.sp: vco_band_bank's small-signal capacitance and loss per side
* for each code (sim/cv.sh run bandbank_ac CORNER). The tank nodes are driven
* in differential mode (OUTP +1/2, OUTN -1/2 V AC) at 2.25 GHz around a
* 0.9 V common mode; B0-B2 at the rails, VDD at the corner's. Per side:
* Y = I(OUTP)/V(OUTP), C = Im(Y)/w, G = Re(Y), Q = Im(Y)/Re(Y). Includes the
* fixed MIM pair. A bit's switch Q is read from the change of Y when that bit
* alone turns on: Q_k = Im(Y(2^k) - Y(0))/Re(Y(2^k) - Y(0)), the added
* capacitance over the added loss (a bound below the branch's own Q).
* Run from a folder holding header.spice and dut.spice (sim/cv.sh run).
* Writes bandbank_ac.csv.
.include header.spice
.include dut.spice

XB outp outn b0 b1 b2 vdd 0 vco_band_bank
Vp outp 0 dc 0.9 ac 0.5
Vn outn 0 dc 0.9 ac 0.5 180
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vd vdd 0 dc {vdd}

.control
set num_threads=1
op
let vddv = v(vdd)
set vdd_on = "$&vddv"
destroy all
let f0 = 2.25e9
echo "code,c_side_ff,g_side_us,q_side" > bandbank_ac.csv
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let v0 = bit0*$vdd_on
  let v1 = bit1*$vdd_on
  let v2 = bit2*$vdd_on
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  ac lin 1 $&f0 $&f0
  let y = -i(vp)/0.5
  let cff = imag(y)/(2*pi*f0)*1e15
  let gus = real(y)*1e6
  let q = imag(y)/real(y)
  echo "$&code,$&cff,$&gus,$&q" >> bandbank_ac.csv
  destroy all
  let code = code + 1
end
.endc
.end
