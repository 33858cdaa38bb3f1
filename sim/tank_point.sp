* tank_point: one transient of the whole VCO at code 3, VCTRL 0.9 V (`make tank`)
*
* The sizer's settings take C_fix and the tank swing A from this run at tt:
* probe_f_ghz (mean of 20 periods from 80 ns), probe_amp_side_v (half the
* peak-to-peak of v(OUTP) over 80-100 ns), probe_cm_v (the tank's common
* mode), probe_idd (mean VDD current, negative: drawn). Started as the
* benches start (settled operating point, differential kick).
.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice
XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 0
VCT vct 0 0.9
RCT vct VCTRL 10k
VREF VREF 0 1.2
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)
.options reltol=1e-4 method=trap
.save v(outp) v(outn) i(vsup)
.control
set num_threads=1
tran 2p 100n 0 2p
let vd = v(outp) - v(outn)
meas tran tp trig vd val=0 rise=1 td=80n targ vd val=0 rise=21 td=80n
meas tran app pp vd from=80n to=100n
meas tran ppp pp v(outp) from=80n to=100n
meas tran cm avg v(outp) from=80n to=100n
meas tran idd avg i(vsup) from=80n to=100n
let f = 20/tp/1e9
let amp_side = ppp/2
echo "probe_f_ghz = $&f"
echo "probe_app_diff_v = $&app"
echo "probe_amp_side_v = $&amp_side"
echo "probe_cm_v = $&cm"
echo "probe_idd = $&idd"
.endc
.end
