* ----------------------------------------------------------------------
* buffer_check: clock buffer on a tank-like sine
* ----------------------------------------------------------------------
* `make buffer` (sim/buffer_check.sh): vco_buffer on an ideal tank-like
* sine, loaded by 8 fF of clock wire and one dfxtp_1 clock pin (D low).
* For each amplitude (0.2, 0.3, 0.4 V peak) and frequency (1.98, 2.25,
* 2.53 GHz), over 20 cycles after 10 ns:
*   duty_pct  lo_max_v  hi_min_v  peak_v  trough_v  ibuf_ma  cin_ff
*   (duty at VDD/2, worst low and high levels, extremes, buffer current,
*   input capacitance at the fundamental)
* Then cin_ac_ff by .ac, and with EN low the output level and current.
* A failed measurement prints a failing value (duty -1, levels and current
* 99) and ok=0. Mismatch mode (buffer_opts.spice: .csparam mc=1): 0.3 V at
* 2.25 GHz only, once a sample.
* Folder (sim/buffer_check.sh): header.spice, dfxtp_1.spice,
* buffer_opts.spice. Timestep at most 1/100 period; reltol 1e-4.
.include header.spice
.include buffer_opts.spice
.include dfxtp_1.spice
.include ../spice/vco_buffer.spice
.csparam vddv={vdd}

.options reltol=1e-4
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
VEN en 0 {vdd}
VIN in 0 dc 0.9 ac 1 sin(0.9 0.3 2.25e9)
XBUF in clk en vddb 0 vco_buffer
* CLK D VGND VNB VPB VPWR Q
XFF clk 0 0 0 vddf vddf q sky130_fd_sc_hd__dfxtp_1
* the clock wire, as vco_top estimates it
CWC clk 0 8f
.save v(clk) v(in) i(vddb) i(vddf) i(vin)

.control
set num_threads=1
let vddv = const.vddv
let vh = vddv/2
echo "buffer_check vdd_v=$&vddv"
set pi_ = 3.14159265358979

* ---- input capacitance, small signal, at the operating point ----------
if mc = 0
  ac lin 3 1.98e9 2.53e9
  let cin_ac = -imag(i(vin))/(2*3.14159265358979*real(frequency))*1e15
  let c0 = cin_ac[0]
  let c1 = cin_ac[1]
  let c2 = cin_ac[2]
  echo "buffer_check cin_ac_ff f_ghz=1.98 $&c0 f_ghz=2.25 $&c1 f_ghz=2.53 $&c2"
  destroy all
end

if mc = 0
  let amps = vector(3)
  let amps[0] = 0.2
  let amps[1] = 0.3
  let amps[2] = 0.4
  let freqs = vector(3)
  let freqs[0] = 1.98e9
  let freqs[1] = 2.25e9
  let freqs[2] = 2.53e9
else
  * (a vector of one is a scalar: give it two entries and run one)
  let amps = vector(2)
  let amps[0] = 0.3
  let freqs = vector(2)
  let freqs[0] = 2.25e9
end
* the loop's state lives in the const plot: each tran makes a new current plot
setplot const
let na = length(amps)
let nf = length(freqs)
if mc = 1
  let na = 1
  let nf = 1
end
let ia = 0
let jf = 0
let a = 0
let f = 0

let const.ia = 0
while const.ia < const.na
  let const.jf = 0
  while const.jf < const.nf
    let a = const.amps[const.ia]
    let f = const.freqs[const.jf]
    let const.a = a
    let const.f = f
    setplot const
    alter @vin[sin] = [ 0.9 $&a $&f ]
    let per = 1/f
    let tstop = 10n + 22*per
    let tmax = per/100
    tran 1p $&tstop 0 $&tmax
    let vh = const.vh
    let a = const.a
    let f = const.f
    let t0 = 10n
    let ok = 1
    * the rising crossings of VDD/2 after t0, and each cycle's fall
    let trs = vector(21)
    let k = 0
    while k < 21
      let tr = -1
      let kk = k + 1
      meas tran tr when v(clk)=$&vh rise=$&kk td=$&t0
      if tr < 0
        let ok = 0
        let tr = t0 + k*per
      end
      let trs[k] = tr
      let k = k + 1
    end
    let highs = vector(20)
    let his = vector(20)
    let los = vector(20)
    let k = 0
    while k < 20
      let ta = trs[k]
      let tb = trs[k+1]
      let tf = -1
      meas tran tf when v(clk)=$&vh fall=1 td=$&ta
      if tf < 0
        let ok = 0
        let tf = ta
      end
      if tf > tb
        let ok = 0
      end
      let highs[k] = tf - ta
      let mx = 99
      let mn = -99
      meas tran mx max v(clk) from=$&ta to=$&tb
      meas tran mn min v(clk) from=$&ta to=$&tb
      let his[k] = mx
      let los[k] = mn
      let k = k + 1
    end
    let ta = trs[0]
    let tb = trs[20]
    let duty = 100*20*mean(highs)/(tb - ta)
    let himin = vecmin(his)
    let lomax = vecmax(los)
    let himax = vecmax(his)
    let lomin = vecmin(los)
    let ib = 1
    meas tran ib avg i(vddb) from=$&ta to=$&tb
    let ibm = -1000*ib
    * the input's fundamental: i(vin) flows from the source's + node into it
    let w = 2*3.14159265358979*f
    let icos = i(vin)*cos(w*time)
    let cq = 0
    meas tran cq avg icos from=$&ta to=$&tb
    let cin = -2*cq/(a*w)*1e15
    if ok = 0
      let duty = -1
      let himin = 99
      let lomax = 99
      let himax = 99
      let lomin = -99
      let ibm = 99
    end
    let ghz = f/1e9
    echo "buffer_check amp_v=$&a f_ghz=$&ghz duty_pct=$&duty lo_max_v=$&lomax hi_min_v=$&himin peak_v=$&himax trough_v=$&lomin ibuf_ma=$&ibm cin_ff=$&cin ok=$&ok"
    destroy all
    setplot const
    let const.jf = const.jf + 1
  end
  let const.ia = const.ia + 1
end

* ---- EN low: the output is held low, no current (R10) ------------------
if mc = 0
  alter VEN dc = 0
  alter @vin[sin] = [ 0.9 0.3 2.25e9 ]
  tran 2p 20n 0 4p
  let vh = const.vh
  let omax = 99
  let ioff = 99
  meas tran omax max v(clk) from=10n to=20n
  * over 20 whole periods of the input, so its capacitive current cancels
  meas tran ioff avg i(vddb) from=10n to=18.8888889n
  let ioff_ua = abs(1e6*ioff)
  echo "buffer_check disabled out_max_v=$&omax ibuf_ua=$&ioff_ua"
end
.endc
.end
