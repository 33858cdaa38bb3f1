* ----------------------------------------------------------------------
* buffer_start: buffer self-bias start-up after a supply ramp
* ----------------------------------------------------------------------
* `make buffer` (sim/buffer_check.sh --start): vco_buffer's self-biased
* node after a supply ramp, the VCO disabled: IN at half the supply
* through an ideal source, EN rising with the supply, a flop pin as load.
* For ramps of 1 and 10 ns from t = 0:
*   bias_final_v   b at 200 ns
*   settle_ns      last time b is over 1% from final, from the ramp's start
*   overshoot_pct  largest excess of b over final, % (0 if none)
* A failed measurement: settle 999, overshoot 999, ok=0.
* Folder: header.spice, dfxtp_1.spice, buffer_opts.spice. Timestep <= 20 ps.
.include header.spice
.include buffer_opts.spice
.include dfxtp_1.spice
.include ../spice/vco_buffer.spice
.csparam vddv={vdd}

VDDB vddb 0 pwl(0 0 1n {vdd})
EIN in 0 vddb 0 0.5
XBUF in clk vddb vddb 0 vco_buffer
XFF clk 0 0 0 vddb vddb q sky130_fd_sc_hd__dfxtp_1
.save v(xbuf.b) v(vddb) v(clk)

.control
set num_threads=1
echo "buffer_start vdd_v=$&vddv"
* the loop's state lives in the const plot: each tran makes a new current plot
setplot const
let tramps = vector(2)
let tramps[0] = 1n
let tramps[1] = 10n
let k = 0
while const.k < 2
  let tr = const.tramps[const.k]
  alter @vddb[pwl] = [ 0 0 $&tr $&vddv ]
  * uic: every node starts at 0 V with the supply
  tran 5p 200n 0 20p uic
  let ok = 1
  let bf = 0
  meas tran bf find v(xbuf.b) at=200n
  * flat at the end: the last 20 ns move less than 0.1 % of final
  let b180 = 0
  meas tran b180 find v(xbuf.b) at=180n
  if bf <= 0
    let ok = 0
  end
  if abs(b180 - bf) > 0.001*bf
    let ok = 0
  end
  let hi = 1.01*bf
  let lo = 0.99*bf
  let th = 0
  let tl = 0
  meas tran th when v(xbuf.b)=$&hi cross=last
  meas tran tl when v(xbuf.b)=$&lo cross=last
  let ts = th
  if tl > ts
    let ts = tl
  end
  let bmax = 0
  meas tran bmax max v(xbuf.b) from=0 to=200n
  let ov = 100*(bmax - bf)/bf
  if ov < 0
    let ov = 0
  end
  let ts_ns = ts*1e9
  let tr_ns = tr*1e9
  if ok = 0
    let ts_ns = 999
    let ov = 999
  end
  echo "buffer_start ramp_ns=$&tr_ns bias_final_v=$&bf settle_ns=$&ts_ns overshoot_pct=$&ov ok=$&ok"
  destroy all
  setplot const
  let const.k = const.k + 1
end
.endc
.end
