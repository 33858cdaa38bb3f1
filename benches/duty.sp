* ----------------------------------------------------------------------------
* duty: the clock at the flop's pin, duty and rail excursions
* ----------------------------------------------------------------------------
* Code 0 at VCTRL 0.3 V, the highest frequency: the buffer's least time to
* swing. From the settled operating point and a differential kick; over
* the 20 clock cycles from the first rise after 40 ns (design notes,
* "Duty read from 40 ns"):
*   duty_pct          100 x (time above VDD/2) / (20 periods)
*   clk_low_v         highest of the 20 cycle minima
*   clk_high_v        lowest of the 20 cycle maxima
*   clk_overshoot_v   highest cycle maximum less VDD (0 if never over)
*   clk_undershoot_v  0 V less the lowest cycle minimum (0 if never under)
* A clock not below 0.1 VDD and above 0.9 VDD in every cycle, or a
* crossing not found: duty_pct 0 and both excursions 99 V.
* EN from the kit's inverter, VREF 100 Ohm, VCTRL 10 kOhm. Trapezoidal,
* maximum step 2 ps, reltol 1e-4; 50 ns holds 20 cycles down to 2.1 GHz.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VNOM vnom 0 {vdd}
* EN: the kit's inverter, input low (enabled)
VENI eni 0 0
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VCT vct 0 0.3
RCT vct VCTRL 10k
* VREF: 1.2 V through a follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)

.options reltol=1e-4 method=trap
.save v(clk) v(vnom)

.control
set num_threads=1
setplot const
let duty = 0
let lowv = -99
let highv = 99
let topv = -99
let botv = 99
let over = 99
let under = 99
let ok = 1
let thigh = 0
let tr1 = 0
tran 2p 50n 0 2p
let vn = v(vnom)[0]
let vh = vn/2
let tra = -1
meas tran tra when v(clk)=vh rise=1 td=40n
let const.tr1 = tra
if tra < 0
  let const.ok = 0
end
let k = 1
while k <= 20
  let tf = -1
  let trb = -1
  let cmin = 99
  let cmax = -99
  if ok = 1
    meas tran tf when v(clk)=vh fall=1 td=$&tra
    meas tran trb when v(clk)=vh rise=1 td=$&tf
    meas tran cmin min v(clk) from=$&tra to=$&trb
    meas tran cmax max v(clk) from=$&tra to=$&trb
  end
  if tf <= tra
    let const.ok = 0
  end
  if trb <= tf
    let const.ok = 0
  end
  let const.thigh = thigh + (tf - tra)
  let const.lowv = max(lowv, cmin)
  let const.highv = min(highv, cmax)
  let const.topv = max(topv, cmax)
  let const.botv = min(botv, cmin)
  let tra = trb
  let k = k + 1
end
let const.duty = 100*thigh/(tra - tr1)
if lowv > 0.1*vn
  let const.ok = 0
end
if highv < 0.9*vn
  let const.ok = 0
end
if ok = 1
  let const.over = max(0, topv - vn)
  let const.under = max(0, 0 - botv)
else
  let const.duty = 0
end
echo "clk_low_v = $&lowv"
echo "clk_high_v = $&highv"
echo "clk_overshoot_v = $&over"
echo "clk_undershoot_v = $&under"
echo "duty_pct = $&duty"
.endc
.end
