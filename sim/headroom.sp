* ----------------------------------------------------------------------
* headroom: gm cell on tail at the balanced point
* ----------------------------------------------------------------------
* `make headroom` (sim/headroom.sh; R2), one corner a run, from a folder
* made by sim/rundir.sh. Balanced point: OUTP = OUTN through RSH (1 mOhm),
* IREF 100 uA from a bench node, EN at VDD. Prints
*   tail_vds_v, mirror_vds_v   V(TAIL), and the mirror's own V_DS (node D)
*   tail_ma, bias_ns           mean of 40-50 ns, EN stepped at 5 ns; EN
*                              to 95% of it
*   tail_peak_ma, settle5_ns   peak from 1 ns after EN (the first ns is
*                              TAIL's own discharge); EN to the last
*                              fall through 105%
*   idd_off_ua                 VDD current with EN low (1-4.5 ns)
*   gm_n_ms gm_p_ms gds_n_ms gds_p_ms   one side, operating point
*   loop_gain_rp200, _rp283, _net_rp200 (gm_n + gm_p)/2 x R_p; net of g_ds
*   c_side_pf, g_diff_ms       cell C a side, differential G at 2.25 GHz
*                              (.ac, RSH opened, 1 H holding the DC point)
*   dc_dvdd_ff_per_v           d(c_side)/dVDD, steps as the pushing bench
* Unmeasured: "FAILED", exit status 1. Timestep 5 ps max, reltol 1e-4.

.include header.spice
.include ../spice/vco_gm.spice
.include ../spice/vco_tail.spice

.param vib=1.8
Vdd  vdd 0 {vdd}
Vib  ib 0 {vib}
Iref ib iref 100u
Ven  en 0 pwl(0 0 5n 0 5.1n {vdd})
* the inductor as a short for .op and .tran; LSH holds the DC point when RSH is opened for .ac
RSH  outp outn 1m
LSH  outp outn 1
Iac  outn outp dc 0 ac 1
XGM  outp outn tailg vdd vdd 0 vco_gm
Vit  tailg tail 0
XTL  tail iref en vdd 0 vco_tail

.options reltol=1e-4
.control
set num_threads=1
set fail = 0

* ---- tail current and turn-on from a transient (EN low until 5 ns)
tran 5p 50n 0 5p
* preset failing values: a failed meas keeps them
let tail_a = 0
let ten = 0
let t95 = 1
let t105 = -1
let tail_pk = 0
let idd_off = 1
meas tran idd_off avg i(vdd) from=1n to=4.5n
meas tran tail_a avg i(vit) from=40n to=50n
meas tran ten when v(en)=0.5*v(vdd) cross=1
let target = 0.95*tail_a
let hi5 = 1.05*tail_a
meas tran t95 when i(vit)=target cross=1
meas tran tail_pk max i(vit) from=6n to=50n
meas tran t105 when i(vit)=hi5 fall=LAST
if t105 lt 0
  let t105 = t95
end
let tmp = tail_a*1e3
set tail_ma = "$&tmp"
let tmp = (t95 - ten)*1e9
set bias_ns = "$&tmp"
let tmp = tail_pk*1e3
set tail_peak_ma = "$&tmp"
let tmp = -idd_off*1e6
set idd_off_ua = "$&tmp"
let tmp = (t105 - ten)*1e9
set settle5_ns = "$&tmp"
if tail_a lt 1e-4
  echo "tail_ma FAILED (no tail current)"
  set fail = 1
end
if t95 ge 1
  echo "bias_ns FAILED (never reaches 95%)"
  set fail = 1
end

* ---- operating point of the same circuit with EN high
let vdd0 = v(vdd)[length(v(vdd))-1]
set vdd0 = "$&vdd0"
alter Ven dc = $vdd0
op
set tail_vds_v = "$&v(tail)"
set mirror_vds_v = "$&v(xtl.d)"
set out_v = "$&v(outp)"
let gm_n = @m.xgm.xm1na.msky130_fd_pr__nfet_01v8[gm] + @m.xgm.xm1nb.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xgm.xm1pa.msky130_fd_pr__pfet_01v8[gm] + @m.xgm.xm1pb.msky130_fd_pr__pfet_01v8[gm]
let gds_n = @m.xgm.xm1na.msky130_fd_pr__nfet_01v8[gds] + @m.xgm.xm1nb.msky130_fd_pr__nfet_01v8[gds]
let gds_p = @m.xgm.xm1pa.msky130_fd_pr__pfet_01v8[gds] + @m.xgm.xm1pb.msky130_fd_pr__pfet_01v8[gds]
let tmp = gm_n*1e3
set gm_n_ms = "$&tmp"
let tmp = gm_p*1e3
set gm_p_ms = "$&tmp"
let tmp = gds_n*1e3
set gds_n_ms = "$&tmp"
let tmp = gds_p*1e3
set gds_p_ms = "$&tmp"
let tmp = (gm_n + gm_p)/2*200
set lg200 = "$&tmp"
let tmp = (gm_n + gm_p)/2*283
set lg283 = "$&tmp"
let tmp = ((gm_n + gm_p) - (gds_n + gds_p))/2*200
set lgnet = "$&tmp"
if gm_n lt 1e-4
  echo "gm FAILED (no operating point)"
  set fail = 1
end

* ---- capacitance per side at 2.25 GHz, and its VDD sensitivity
let dv1 = 0.1
let dv0 = 0
if $vdd0 gt 1.9
  let dv1 = -0.1
end
if $vdd0 gt 1.7
  if $vdd0 lt 1.9
    let dv1 = 0.05
    let dv0 = -0.05
  end
end
let vlo = $vdd0 + dv0
let vhi = $vdd0 + dv1
let dvstep = dv1 - dv0
set vlo = "$&vlo"
set vhi = "$&vhi"
set dvstep = "$&dvstep"
alter RSH = 1e12
ac lin 1 2.25e9 2.25e9
let y = 1/(v(outp)-v(outn))
let tmp = 2*imag(y)/(2*pi*2.25e9)*1e12
set c_side_pf = "$&tmp"
let tmp = real(y)*1e3
set g_diff_ms = "$&tmp"
alter Vdd dc = $vlo
alter Ven dc = $vlo
ac lin 1 2.25e9 2.25e9
let y = 1/(v(outp)-v(outn))
let clo = 2*imag(y)/(2*pi*2.25e9)
set clo = "$&clo"
alter Vdd dc = $vhi
alter Ven dc = $vhi
ac lin 1 2.25e9 2.25e9
let y = 1/(v(outp)-v(outn))
let tmp = (2*imag(y)/(2*pi*2.25e9) - $clo)/$dvstep*1e15
set dc_dvdd = "$&tmp"

* ---- print
echo "headroom: vdd_v = $vdd0"
echo "tail_vds_v = $tail_vds_v"
echo "mirror_vds_v = $mirror_vds_v"
echo "out_v = $out_v"
echo "tail_ma = $tail_ma"
echo "bias_ns = $bias_ns"
echo "tail_peak_ma = $tail_peak_ma"
echo "settle5_ns = $settle5_ns"
echo "idd_off_ua = $idd_off_ua"
echo "gm_n_ms = $gm_n_ms"
echo "gm_p_ms = $gm_p_ms"
echo "gds_n_ms = $gds_n_ms"
echo "gds_p_ms = $gds_p_ms"
echo "loop_gain_rp200 = $lg200"
echo "loop_gain_rp283 = $lg283"
echo "loop_gain_net_rp200 = $lgnet"
echo "c_side_pf = $c_side_pf"
echo "g_diff_ms = $g_diff_ms"
echo "dc_dvdd_ff_per_v = $dc_dvdd (VDD $vlo to $vhi V)"
if $fail gt 0
  quit 1
end
quit 0
.endc
.end
