* tuning: band coverage of arete-vco, 8 codes at VCTRL 0.3 V and 1.5 V (16 runs)
*
* Prints f_low_ghz (lowest of the 16), f_high_ghz (highest), overlap_min_pct
* (least overlap of codes k and k+1 as a share of the smaller code range),
* ordered (1 when the code centres fall strictly with the code), and the 16
* frequencies in GHz (f_v0p3_cN at VCTRL 0.3 V, f_v1p5_cN at 1.5 V: KVCO is
* negative, so the 0.3 V end is the top of a code). A run that does not give a settled frequency makes every figure
* fail its row: f_low_ghz 99, f_high_ghz 0, overlap_min_pct 0, ordered 0.
*
* Each run starts from the settled operating point (all biases, varactor gates
* included) and is set oscillating near its final amplitude by a differential
* charge kick of 1.2 pC into the tank at 0.2 ns. Frequency: the mean of 20
* periods of v(OUTP)-v(OUTN) from 80 ns, valid only when the peak-to-peak
* amplitude before (70-80 ns) and after (90-100 ns) that window agree within
* 1%. The wait: once the tank swings, the varactors' nonlinear charge moves
* their gates' mean off the taps, and it returns through R_b with a time
* constant of ~20-25 ns (the control node, through 10 kOhm and its
* decoupling, alike); at 80 ns the frequency is within ~0.3 MHz of its final
* value (a 100 ns probe at tt, code 3: -6.4 MHz from 5 to 88 ns, 0.04 MHz/ns
* at the end).
* Accuracy: trapezoidal integration, maximum step 2 ps (T/200 at 2.5 GHz),
* reltol 1e-4; the kvco bench shows the error of a frequency difference by
* repeating a step at half the step and a tenth of reltol.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VNOM vnom 0 {vdd}
VEN EN 0 {vdd}
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
* control from an ideal source through the specified 10 kOhm source impedance
VCT vct 0 0.9
RCT vct VCTRL 10k
VREF VREF 0 1.2
* 100 uA reference pushed from a bench node, not from VDD
VBIAS vbias 0 1.8
IREF vbias IREF 100u
* differential kick: 12 mA for 100 ps, about 0.5 V across ~5 pF a side
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)

.options reltol=1e-4 method=trap
.save v(outp) v(outn) v(vnom)

.control
set num_threads=1
setplot const
let vn = 0
let code = 0
let k = 0
let fr = 0
let x0 = 0
let x1 = 0
let x2 = 0
let flo = vector(8)
let fhi = vector(8)
op
let const.vn = v(vnom)
destroy all
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let const.code = 4*$b2 + 2*$b1 + $b0
      let const.x0 = $b0*vn
      let const.x1 = $b1*vn
      let const.x2 = $b2*vn
      alter VB0 dc = $&x0
      alter VB1 dc = $&x1
      alter VB2 dc = $&x2
      foreach vc 0.3 1.5
        alter VCT dc = $vc
        tran 2p 100n 0 2p
        let vd = v(outp) - v(outn)
        let tp = -1
        let a1 = -1
        let a2 = -1
        meas tran tp trig vd val=0 rise=1 td=80n targ vd val=0 rise=21 td=80n
        meas tran a1 pp vd from=70n to=80n
        meas tran a2 pp vd from=90n to=100n
        let const.fr = -1
        if tp > 0
          if a1 > 0.1
            if abs(a2/a1 - 1) < 0.01
              let const.fr = 20/tp/1e9
            end
          end
        end
        let fshow = fr
        if $vc = 0.3
          let const.flo[code] = fr
          echo "f_v0p3_c$&code = $&fshow"
        else
          let const.fhi[code] = fr
          echo "f_v1p5_c$&code = $&fshow"
        end
        destroy all
      end
    end
  end
end
* flo: VCTRL 0.3 V (top of each code, as KVCO < 0); fhi: VCTRL 1.5 V (its bottom)
let ok = 1
let fmin = 1e3
let fmax = 0
let omin = 1e3
let ordered = 1
let k = 0
while k < 8
  if flo[k] <= 0
    let ok = 0
  end
  if fhi[k] <= 0
    let ok = 0
  end
  let fmin = min(fmin, min(flo[k], fhi[k]))
  let fmax = max(fmax, max(flo[k], fhi[k]))
  let k = k + 1
end
let k = 0
while k < 7
  let hia = max(flo[k], fhi[k])
  let loa = min(flo[k], fhi[k])
  let hib = max(flo[k+1], fhi[k+1])
  let lob = min(flo[k+1], fhi[k+1])
  let ov = min(hia, hib) - max(loa, lob)
  let rsmall = min(hia - loa, hib - lob)
  let pct = 0
  if rsmall > 0
    let pct = 100*ov/rsmall
  end
  let omin = min(omin, pct)
  if (hib + lob) >= (hia + loa)
    let ordered = 0
  end
  let k = k + 1
end
if ok = 0
  let fmin = 99
  let fmax = 0
  let omin = 0
  let ordered = 0
end
echo "f_low_ghz = $&fmin"
echo "f_high_ghz = $&fmax"
echo "overlap_min_pct = $&omin"
echo "ordered = $&ordered"
.endc
.end
