* ----------------------------------------------------------------------------
* current: supply current of arete-vco, running and disabled
* ----------------------------------------------------------------------------
* Run 1: code 3, VCTRL 0.9 V, enabled, started by a differential kick from
* the settled operating point; idd_ma is the mean current drawn from VDD over
* 21-31 ns, printed only when the tank oscillates there (peak-to-peak of
* v(OUTP)-v(OUTN) above 0.1 V), else 99. The 100 uA reference and VREF come
* from their own bench sources and are not counted in it.
* Runs 2 and 3: EN low (R10 of the design review), code 3 and code 0 (every
* band bit off: each bit's divider draws, the worst code): idd_off_ua is the
* larger mean VDD current over 10-20 ns, clk_off_v the highest level of the
* clock pin over that time (held low when disabled).
* Sources: EN from the kit's inverter (powered from VDD: its leakage is
* counted), VREF through 100 Ohm, VCTRL through 10 kOhm.
* Currents come from transients, never from an operating point.

.include $ROOT/spice/vco_core.spice
.include $ROOT/spice/vco_top.spice

XDUT OUTP OUTN VCTRL VREF IREF EN B0 B1 B2 CLK VDD 0 vco_top
VSUP VDD 0 {vdd}
VNOM vnom 0 {vdd}
* EN: the kit's inverter, input low (enabled) in run 1, high in run 2
VENI eni 0 0
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 0
VCT vct 0 0.9
RCT vct VCTRL 10k
* VREF: 1.2 V through a follower's 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
VBIAS vbias 0 1.8
IREF vbias IREF 100u
IKICK OUTN OUTP PULSE(0 12m 0.2n 10p 10p 100p 1)

.options reltol=1e-4 method=trap
.save v(outp) v(outn) v(clk) i(vsup) v(vnom)

.control
set num_threads=1
setplot const
let idd = 99
let ioff = 99999
let clkoff = 99
let vdv = 0
* run 1: running
tran 2p 32n 0 2p
let vd = v(outp) - v(outn)
let isup = -i(vsup)
let app = -1
let iavg = -1
meas tran app pp vd from=21n to=31n
meas tran iavg avg isup from=21n to=31n
let const.vdv = v(vnom)[0]
if app > 0.1
  if iavg > 0
    let const.idd = iavg*1e3
  end
end
destroy all
* runs 2 and 3: disabled, code 3 then code 0
alter VENI dc = $&vdv
foreach code 3 0
  if $code = 0
    alter VB0 dc = 0
    alter VB1 dc = 0
  end
  tran 10p 20n 0 10p
  let isup = -i(vsup)
  let iavg = -1
  let cmax = 99
  meas tran iavg avg isup from=10n to=20n
  meas tran cmax max v(clk) from=10n to=20n
  let ia = abs(iavg)*1e6
  echo "current: disabled, code $code: $&ia uA, clock pin $&cmax V"
  if const.ioff = 99999
    let const.ioff = ia
  end
  if ia > const.ioff
    let const.ioff = ia
  end
  if const.clkoff = 99
    let const.clkoff = cmax
  end
  if cmax > const.clkoff
    let const.clkoff = cmax
  end
  destroy all
end
echo "idd_off_ua = $&ioff"
echo "clk_off_v = $&clkoff"
echo "idd_ma = $&idd"
.endc
.end
