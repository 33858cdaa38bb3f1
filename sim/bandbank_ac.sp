* ----------------------------------------------------------------------
* bandbank_ac: band bank capacitance and loss per code
* ----------------------------------------------------------------------
* `make blocks` (sim/cv.sh run bandbank_ac CORNER): vco_band_bank's
* small-signal C and loss a side for each code. Tank nodes driven
* differentially (OUTP +1/2, OUTN -1/2 V AC) at 2.25 GHz around 0.9 V;
* B0-B2 at the rails, VDD the corner's; fixed MIM pair included.
* Per side: Y = I(OUTP)/V(OUTP), C = Im(Y)/w, G = Re(Y), Q = Im(Y)/Re(Y).
* Bit k's switch Q from the change of Y when it alone turns on:
* Q_k = Im(Y(2^k) - Y(0))/Re(Y(2^k) - Y(0)), a bound below the branch's.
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
