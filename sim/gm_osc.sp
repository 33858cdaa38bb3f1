* ----------------------------------------------------------------------
* gm_osc: gm cell and tail oscillating on ideal tank
* ----------------------------------------------------------------------
* gm_osc: quick oscillation check of vco_gm + vco_tail on the tank inductor, one corner a run.
*
* Run (the corner comes from the header in the current directory):
*   sim/rundir.sh CORNER RUNDIR && cd RUNDIR && ngspice -b CHECKOUT/sim/gm_osc.sp
*
* Circuit: vco_gm, vco_tail (IREF = 100 uA from a bench node), vco_inductor (2 nH + 2.83 Ohm)
* and an ideal capacitor CEXT from each side to ground in place of the varactor array, band
* bank and buffers.  Loops over CEXT = 4.5 pF and 6.5 pF a side (the tank's middle and its
* largest; the architecture, design review R6).  Each CEXT takes two transients:
*   1. EN steps at 2 ns, no kick, 12 ns: finds t95, the tail current's first crossing of
*      95% of its value at 12 ns;
*   2. the same with a 1 mV differential kick fired at t95 (a 50 ps current pulse between
*      the tank nodes carrying 1 mV x C_diff, C_diff = (CEXT + CGM)/2, CGM = 2.18 pF the cell's
*      own capacitance per side from sim/headroom.sp), 100 ns.
* Prints per CEXT:
*   kick_mv       peak |V(OUTP)-V(OUTN)| within 0.2 ns of the kick
*   amp_final_v   peak differential amplitude, mean of max and -min over 90-100 ns
*   settle_ns     EN (50%) to the differential voltage first reaching 90% of amp_final_v;
*                 the run length (100 ns) unless amp_final_v >= 0.3 V and the crossing follows
*                 the kick (as the startup bench counts it, R5)
*   f_ghz         20 periods of V(OUTP)-V(OUTN) from the first rising zero after 80 ns
*   c_side_eff_pf the cell's large-signal capacitance per side implied by f_ghz:
*                 2/(L (w^2 + (R/L)^2)) - CEXT, L = 2 nH, R = 2.83 Ohm (an estimate: it carries
*                 the harmonics' share too)
*   idd_ma        mean VDD current over 80-100 ns (IREF, from its bench node, not included)
*   bias_ns       t95 - EN (50%)
* A failed measurement prints a failing value (settle_ns 100, amp 0, f 0) and the deck exits 1.
* Timestep <= 2 ps (~200 points a period), reltol 1e-4.

.include header.spice
.include ../spice/vco_gm.spice
.include ../spice/vco_tail.spice
.include ../spice/vco_inductor.spice

.param cext=4.5p cgm=2.18p tkick=100n tkw=50p
.param ikick={1e-3*(cext+cgm)/2/tkw}
Vdd  vdd 0 {vdd}
Vib  ib 0 1.8
Iref ib iref 100u
Ven  en 0 pwl(0 0 2n 0 2.1n {vdd})
XGM  outp outn tailg vdd vdd 0 vco_gm
Vit  tailg tail 0
XTL  tail iref en vdd 0 vco_tail
XL   outp outn vco_inductor
CP   outp 0 {cext}
CN   outn 0 {cext}
* kick: current out of OUTN into OUTP for tkw
Ik   outn outp pulse(0 {ikick} {tkick} 1p 1p {tkw} 1)

.options reltol=1e-4
.control
set num_threads=1
set fail = 0
foreach cx 4.5p 6.5p
  alterparam cext = $cx
  alterparam tkick = 100n
  reset
  * ---- pass 1: tail turn-on, no kick
  tran 2p 12n 0 2p
  let ifin = 0
  let t95 = 1
  let ten = 0
  meas tran ifin find i(vit) at=12n
  meas tran ten when v(en)=0.5*v(vdd) cross=1
  let i95 = 0.95*ifin
  meas tran t95 when i(vit)=i95 cross=1
  let tmp = (t95 - ten)*1e9
  set bias_ns = "$&tmp"
  set tk = "$&t95"
  set tenv = "$&ten"
  if t95 ge 1
    echo "cext=$cx: bias FAILED"
    set fail = 1
    set tk = "2.1e-09"
  end
  * ---- pass 2: kick at t95, 100 ns
  alterparam tkick = $tk
  reset
  tran 2p 100n 0 2p
  let vd = v(outp) - v(outn)
  let kmax = 0
  let vmax = 0
  let vmin = 0
  let t90 = 1
  let tp20 = 0
  let idd = 0
  let tkp = $tk + 0.2e-9
  meas tran kmax max vd from=$tk to=$&tkp
  meas tran vmax max vd from=90n to=100n
  meas tran vmin min vd from=90n to=100n
  let amp = (vmax - vmin)/2
  let a90 = 0.9*amp
  meas tran t90 when vd=a90 cross=1
  meas tran tp20 trig vd val=0 rise=1 td=80n targ vd val=0 rise=21 td=80n
  meas tran idd avg i(vdd) from=80n to=100n
  let settle = 100
  if amp ge 0.3
    if t90 gt $tk
      let settle = (t90 - $tenv)*1e9
    end
  end
  let f = 0
  if tp20 gt 0
    let f = 20/tp20
  end
  let w = 2*pi*f
  let ceff = 0
  if f gt 0
    let ceff = (2/(2e-9*(w*w + (2.83/2e-9)^2)) - $cx)*1e12
  end
  let kick_mv = kmax*1e3
  let f_ghz = f/1e9
  let idd_ma = -idd*1e3
  let vddv = v(vdd)[0]
  echo "gm_osc: vdd_v = $&vddv cext = $cx"
  echo "  bias_ns = $bias_ns"
  echo "  kick_mv = $&kick_mv"
  echo "  amp_final_v = $&amp"
  echo "  settle_ns = $&settle"
  echo "  f_ghz = $&f_ghz"
  echo "  c_side_eff_pf = $&ceff"
  echo "  idd_ma = $&idd_ma"
  if f eq 0
    echo "  f FAILED"
    set fail = 1
  end
  if settle ge 100
    echo "  settle FAILED (no start-up from the kick within 100 ns, or amplitude < 0.3 V)"
    set fail = 1
  end
end
if $fail gt 0
  quit 1
end
quit 0
.endc
.end
