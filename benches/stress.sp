* ----------------------------------------------------------------------
* stress: core device voltages through enable and held
* ----------------------------------------------------------------------
* Codes 0 and 7 at VCTRL 1.5 and 0.3 V, each case twice:
*   enable: EN rises at 1 ns through the kit inverter, 100 ns
*   held:   EN high from the enabled operating point, kicked, 60 ns
* Gates and switch nodes relax to their tap or m<k> (R_b (Cc + C) ~ 50
* ns, the bank's ~0.6 us); the two cases approach from either side and
* their peaks bound the settled stress.
* Every MOS of vco_core (table below; END's vector is ven):
*   vmax_v  largest |V_GS|, |V_GD| or |V_DS|
*   vfwd_v  largest junction forward bias (nfet: body less source or
*           drain; pfet: source or drain less n-well)
* The log names the device, case and time of each, every device's peaks,
* each bias node's excursion. A case that stops early prints 99.
* Trapezoidal, maximum step 10 ps (T/40 at 2.5 GHz): every peak within
* 2 mV of a 5 ps run at tt.

.include $ROOT/spice/vco_core.spice

.include $ROOT/benches/top_dut.inc
VSUP VDD 0 {vdd}
* ground as a node the table can name
VGND VSS 0 0
* enable: kit inverter, 100 ps input edge at 1 ns
XENI eni 0 0 VDD VDD EN sky130_fd_sc_hd__inv_4
VENI eni 0 PULSE({vdd} 0 1n 100p 100p 1 2)
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
* control: ideal source, 10 kOhm
VCT vct 0 1.5
RCT vct VCTRL 10k
* reference: 1.2 V, follower output 100 Ohm
VREFS vrefs 0 1.2
RREFS vrefs VREF 100
* 100 uA from a bench node
VBIAS vbias 0 1.8
IREF vbias IREF 100u
* start: 32.5 fC differential kick (~10 mV) 0.5 ns after EN
IKICK OUTN OUTP PULSE(0 1m 1.5n 1p 1p 32.5p 1)

.options reltol=1e-4 method=trap
.save v(outp) v(outn) v(vctrl) v(vdd) v(vss) v(en) v(iref) v(b0) v(b1) v(b2)
.save v(xcore.tail) v(xcore.xtail.d) v(xcore.xtail.dref) v(xcore.xtail.enb)
.save v(xcore.vp) v(xcore.end) v(xcore.xen.enb) v(xcore.xen.enbf)
.save v(xcore.xen.nx) v(xcore.xen.vh) v(xcore.xen.rx)
.save v(xcore.xvar.gp0) v(xcore.xvar.gp1) v(xcore.xvar.gp2)
.save v(xcore.xvar.gp3) v(xcore.xvar.gp4) v(xcore.xvar.gp5)
.save v(xcore.xvar.gn0) v(xcore.xvar.gn1) v(xcore.xvar.gn2)
.save v(xcore.xvar.gn3) v(xcore.xvar.gn4) v(xcore.xvar.gn5)
.save v(xcore.xbank.sa0) v(xcore.xbank.sa1) v(xcore.xbank.sa2)
.save v(xcore.xbank.sb0) v(xcore.xbank.sb1) v(xcore.xbank.sb2)
.save v(xcore.xbank.bb0) v(xcore.xbank.bb1) v(xcore.xbank.bb2)

.control
set num_threads=1
* ---- device table: name, drain, gate, source, body, type (1 nfet, -1 pfet)
* gm cell (a and b halves share their nets)
set dv = ( xgm.xm1pa-b outp outn vp vdd -1 )
set dv = ( $dv xgm.xm2pa-b outn outp vp vdd -1 )
set dv = ( $dv xgm.xm1na-b outp outn tail vss 1 )
set dv = ( $dv xgm.xm2na-b outn outp tail vss 1 )
* tail mirror and enable switch
set dv = ( $dv xtail.xmr dref iref vss vss 1 )
set dv = ( $dv xtail.xmo01-20 d iref vss vss 1 )
set dv = ( $dv xtail.xmsw tail ven d vss 1 )
set dv = ( $dv xtail.xmd1-4 enb iref enb vss 1 )
set dv = ( $dv xtail.xip enb ven vdd vdd -1 )
set dv = ( $dv xtail.xin enb ven vss vss 1 )
* enable block: header, ENB, ENBF, NOR to END, replica, hold
set dv = ( $dv xen.xmh vp henb vdd vdd -1 )
set dv = ( $dv xen.xiep henb en vdd vdd -1 )
set dv = ( $dv xen.xien henb en vss vss 1 )
set dv = ( $dv xen.xifp enbf en vdd vdd -1 )
set dv = ( $dv xen.xifn enbf en vss vss 1 )
set dv = ( $dv xen.xnpa nx enbf vdd vdd -1 )
set dv = ( $dv xen.xnpb ven henb nx vdd -1 )
set dv = ( $dv xen.xnna ven henb vss vss 1 )
set dv = ( $dv xen.xnnb ven enbf vss vss 1 )
set dv = ( $dv xen.xrep vh vh vdd vdd -1 )
set dv = ( $dv xen.xmrs rx henb vss vss 1 )
set dv = ( $dv xen.xhp outp en vh vdd -1 )
set dv = ( $dv xen.xhn outn en vh vdd -1 )
* varactor units: wells of 0-1 on VCTRL
set dv = ( $dv xvar.xvp0 vctrl gp0 vctrl vctrl -1 )
set dv = ( $dv xvar.xvn0 vctrl gn0 vctrl vctrl -1 )
set dv = ( $dv xvar.xvp1 vctrl gp1 vctrl vctrl -1 )
set dv = ( $dv xvar.xvn1 vctrl gn1 vctrl vctrl -1 )
set dv = ( $dv xvar.xvp2 vctrl gp2 vctrl vdd -1 )
set dv = ( $dv xvar.xvn2 vctrl gn2 vctrl vdd -1 )
set dv = ( $dv xvar.xvp3 vctrl gp3 vctrl vdd -1 )
set dv = ( $dv xvar.xvn3 vctrl gn3 vctrl vdd -1 )
set dv = ( $dv xvar.xvp4 vctrl gp4 vctrl vdd -1 )
set dv = ( $dv xvar.xvn4 vctrl gn4 vctrl vdd -1 )
set dv = ( $dv xvar.xvp5 vctrl gp5 vctrl vdd -1 )
set dv = ( $dv xvar.xvn5 vctrl gn5 vctrl vdd -1 )
* band switches and their bias inverters
set dv = ( $dv xbank.xsw0 sa0 b0 sb0 vss 1 )
set dv = ( $dv xbank.xsw1 sa1 b1 sb1 vss 1 )
set dv = ( $dv xbank.xsw2 sa2 b2 sb2 vss 1 )
set dv = ( $dv xbank.xip0 bb0 b0 vdd vdd -1 )
set dv = ( $dv xbank.xin0 bb0 b0 vss vss 1 )
set dv = ( $dv xbank.xip1 bb1 b1 vdd vdd -1 )
set dv = ( $dv xbank.xin1 bb1 b1 vss vss 1 )
set dv = ( $dv xbank.xip2 bb2 b2 vdd vdd -1 )
set dv = ( $dv xbank.xin2 bb2 b2 vss vss 1 )
let ndev = $#dv / 6

setplot const
let vn = 0
let xb = 0
op
let const.vn = v(vdd)
destroy all
let vmax = 0
let vfwd = -99
let failed = 0
let hmax = 10e-12
let tstop = 0
let tw1 = 0
set vmaxwho = "none"
set vfwdwho = "none"
foreach code 0 7
  foreach vc 1.5 0.3
    foreach hold 0 1
      let const.xb = 0
      if $code = 7
        let const.xb = const.vn
      end
      alter VB0 dc = $&const.xb
      alter VB1 dc = $&const.xb
      alter VB2 dc = $&const.xb
      alter VCT dc = $vc
      * enable: EN low until 1 ns; held: EN high throughout
      if $hold = 0
        set mode = "enable"
        let const.tstop = 100e-9
        alter @VENI[pulse] = [ $&const.vn 0 1n 100p 100p 1 2 ]
      else
        set mode = "held"
        let const.tstop = 60e-9
        alter @VENI[pulse] = [ 0 0 1n 100p 100p 1 2 ]
      end
      let const.tw1 = const.tstop - 10e-9
      set run = "code $code VCTRL $vc V $mode"
      tran 5p $&const.tstop 0 $&const.hmax
      * ---- short names for the internal nets
      let tail = v(xcore.tail)
      let d = v(xcore.xtail.d)
      let dref = v(xcore.xtail.dref)
      let enb = v(xcore.xtail.enb)
      let vp = v(xcore.vp)
      let ven = v(xcore.end)
      let henb = v(xcore.xen.enb)
      let enbf = v(xcore.xen.enbf)
      let nx = v(xcore.xen.nx)
      let vh = v(xcore.xen.vh)
      let rx = v(xcore.xen.rx)
      let gp0 = v(xcore.xvar.gp0)
      let gp1 = v(xcore.xvar.gp1)
      let gp2 = v(xcore.xvar.gp2)
      let gp3 = v(xcore.xvar.gp3)
      let gp4 = v(xcore.xvar.gp4)
      let gp5 = v(xcore.xvar.gp5)
      let gn0 = v(xcore.xvar.gn0)
      let gn1 = v(xcore.xvar.gn1)
      let gn2 = v(xcore.xvar.gn2)
      let gn3 = v(xcore.xvar.gn3)
      let gn4 = v(xcore.xvar.gn4)
      let gn5 = v(xcore.xvar.gn5)
      let sa0 = v(xcore.xbank.sa0)
      let sa1 = v(xcore.xbank.sa1)
      let sa2 = v(xcore.xbank.sa2)
      let sb0 = v(xcore.xbank.sb0)
      let sb1 = v(xcore.xbank.sb1)
      let sb2 = v(xcore.xbank.sb2)
      let bb0 = v(xcore.xbank.bb0)
      let bb1 = v(xcore.xbank.bb1)
      let bb2 = v(xcore.xbank.bb2)
      * ---- a case that stopped early fails
      let tend = time[length(time) - 1]
      if tend < 0.999*const.tstop
        let const.failed = 1
        echo "stress: $run stopped at $&tend s"
      end
      let win = time ge const.tw1
      let k = 0
      while k < const.ndev
        let j1 = 6*k + 1
        let j2 = 6*k + 2
        let j3 = 6*k + 3
        let j4 = 6*k + 4
        let j5 = 6*k + 5
        let j6 = 6*k + 6
        set nm = $dv[$&j1]
        let pol = $dv[$&j6]
        let vd = $dv[$&j2]
        let vg = $dv[$&j3]
        let vs = $dv[$&j4]
        let vb = $dv[$&j5]
        * terminal pairs
        let sgs = abs(vg - vs)
        let sgd = abs(vg - vd)
        let sds = abs(vd - vs)
        let s = sgs
        set pair = "gs"
        if vecmax(sgd) > vecmax(s)
          let s = sgd
          set pair = "gd"
        end
        if vecmax(sds) > vecmax(s)
          let s = sds
          set pair = "ds"
        end
        let pk = vecmax(s)
        let tpk = vecmax(time*(s ge pk))*1e9
        let last = vecmax(s*win)
        * junctions: nfet body above source/drain, pfet source/drain above well
        let fs = pol*(vb - vs)
        let fd = pol*(vb - vd)
        let f = fs
        set jn = "s"
        if vecmax(fd) > vecmax(f)
          let f = fd
          set jn = "d"
        end
        let fpk = vecmax(f)
        let tfpk = vecmax(time*(f ge fpk))*1e9
        echo "stress: $run $nm v$pair peak $&pk V at $&tpk ns, last 10 ns $&last V; fwd($jn) $&fpk V at $&tfpk ns"
        if pk > const.vmax
          let const.vmax = pk
          set vmaxwho = "$nm v$pair $run at $&tpk ns"
        end
        if fpk > const.vfwd
          let const.vfwd = fpk
          set vfwdwho = "$nm $jn junction $run at $&tfpk ns"
        end
        let k = k + 1
      end
      * ---- bias nodes: excursion from their value at time 0 (the tap or m<k>)
      foreach nd gp0 gp1 gp2 gp3 gp4 gp5 gn0 gn1 gn2 gn3 gn4 gn5 sa0 sa1 sa2 sb0 sb1 sb2
        let x = $nd
        let x0 = x[0]
        let xlo = vecmin(x) - x0
        let xhi = vecmax(x) - x0
        let xend = mean(x*win)/mean(win) - x0
        echo "stress: $run node $nd at 0 $&x0 V, min $&xlo V, max $&xhi V, mean of last 10 ns $&xend V from it"
      end
      let cm = (v(outp) + v(outn))/2
      let cm0 = cm[0]
      let cmend = mean(cm*win)/mean(win)
      let app = vecmax((v(outp) - v(outn))*win)
      echo "stress: $run tank common mode at 0 $&cm0 V, last 10 ns $&cmend V; differential peak $&app V"
      destroy all
    end
  end
end
echo "stress: vmax_v from $vmaxwho"
echo "stress: vfwd_v from $vfwdwho"
if failed = 1
  let vmax = 99
  let vfwd = 99
end
echo "vfwd_v = $&vfwd"
echo "vmax_v = $&vmax"
.endc
.end
