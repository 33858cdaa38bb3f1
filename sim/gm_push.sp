* ----------------------------------------------------------------------
* gm_push: pushing of gm cell and tail alone
* ----------------------------------------------------------------------
* gm_push: frequency pushing of vco_gm + vco_tail alone (ideal tank capacitors), one corner a run.
*
* Run (the corner comes from the header in the current directory):
*   sim/rundir.sh CORNER RUNDIR && cd RUNDIR && ngspice -b CHECKOUT/sim/gm_push.sp
*
* The gm_osc circuit with CEXT = 4.5 pF a side, oscillating in steady state, run twice with VDD
* held at two values: +0.1 V at 1.62 V, -0.1 V at 1.98 V, -50/+50 mV at 1.8 V (the steps of
* the pushing bench, R7).  EN high from 0, a 20 mV kick at 0.5 ns; frequency from 20 periods of
* V(OUTP)-V(OUTN) from the first rising zero after 60 ns (the tail's turn-on overshoot has
* settled by then, see sim/headroom.sp settle5_ns).  The capacitors are ideal, so the figure is
* the gm cell's and tail's share of the pushing only (the varactors' n-well on VDD adds its own).
* Prints f_lo_ghz, f_hi_ghz, amp_v (at the lower VDD) and push_mhz_per_v = (f_hi - f_lo)/(VDD_hi - VDD_lo).
* Timestep <= 1 ps, reltol 1e-5; a failed measurement prints push_mhz_per_v = 999 and exits 1.

.include header.spice
.include ../spice/vco_gm.spice
.include ../spice/vco_tail.spice
.include ../spice/vco_inductor.spice

.param cext=4.5p vsup={vdd}
Vdd  vdd 0 {vsup}
Vib  ib 0 1.8
Iref ib iref 100u
Ven  en 0 {vsup}
XGM  outp outn tail vdd vdd 0 vco_gm
XTL  tail iref en vdd 0 vco_tail
XL   outp outn vco_inductor
CP   outp 0 {cext}
CN   outn 0 {cext}
Ik   outn outp pulse(0 {20e-3*(cext+2.18p)/2/50p} 0.5n 1p 1p 50p 1)

.options reltol=1e-5
.control
set num_threads=1
set fail = 0
* the corner's VDD from the header's .param vdd, read back through a source
op
let v0 = v(vdd)
set v0 = "$&v0"
let dlo = 0
let dhi = 0.1
if $v0 gt 1.9
  let dlo = -0.1
  let dhi = 0
end
if $v0 gt 1.7
  if $v0 lt 1.9
    let dlo = -0.05
    let dhi = 0.05
  end
end
let vlo = $v0 + dlo
let vhi = $v0 + dhi
set vlo = "$&vlo"
set vhi = "$&vhi"
set flo = 0
set fhi = 0
set amp = 0
foreach vs $vlo $vhi
  alterparam vsup = $vs
  reset
  tran 1p 80n 0 1p
  let vd = v(outp) - v(outn)
  let tp20 = 0
  let vmax = 0
  let vmin = 0
  meas tran tp20 trig vd val=0 rise=1 td=60n targ vd val=0 rise=21 td=60n
  meas tran vmax max vd from=70n to=80n
  meas tran vmin min vd from=70n to=80n
  let f = 0
  if tp20 gt 0
    let f = 20/tp20/1e9
  end
  if f eq 0
    echo "gm_push: f FAILED at VDD $vs"
    set fail = 1
  end
  if $vs eq $vlo
    set flo = "$&f"
    let a = (vmax - vmin)/2
    set amp = "$&a"
  else
    set fhi = "$&f"
  end
end
let push = 999
if $fail eq 0
  let push = ($fhi - $flo)*1e3/($vhi - $vlo)
end
echo "gm_push: VDD $vlo -> $vhi V"
echo "  f_lo_ghz = $flo"
echo "  f_hi_ghz = $fhi"
echo "  amp_v = $amp"
echo "  push_mhz_per_v = $&push"
if $fail gt 0
  quit 1
end
quit 0
.endc
.end
