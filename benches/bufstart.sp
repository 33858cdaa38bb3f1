* bufstart: start-up of the clock buffer's self-biased input after a supply ramp
*
* The buffer (vco_buffer) alone, enabled, its output on the clock pin of the
* kit's flip-flop (D tied low), its input held at half the supply as the
* tank's common mode holds it while the VCO is not running: the supply and
* EN ramp from 0 to VDD in 1 ns from 0.5 ns. The bias is the self-biased
* inverter's input, v(XBUF.b). final is its mean over 180-200 ns.
* settle_ns runs from the start of the ramp to the last time the bias leaves
* 1% of final; overshoot_pct is how far its peak passes final, in % of final
* (0 when it never does). A bias that does not settle (final below 0.1 V, no
* crossing of either band edge, or no peak found) prints settle_ns 200 and
* overshoot_pct 100.
* Trapezoidal, maximum step 20 ps, reltol 1e-4.

XBUF IN CLK VDD VDD 0 vco_buffer
XFF CLK 0 0 0 VDD VDD Q sky130_fd_sc_hd__dfxtp_1
VSUP VDD 0 PULSE(0 {vdd} 0.5n 1n 1n 1 2)
VIN IN 0 PULSE(0 {vdd/2} 0.5n 1n 1n 1 2)

.options reltol=1e-4 method=trap
.save v(xbuf.b)

.control
set num_threads=1
setplot const
let settle = 200
let over = 100
let vf = 0
tran 20p 200n 0 20p
let vb = v(xbuf.b)
let fin = -1
meas tran fin avg vb from=180n to=200n
let const.vf = fin
if fin > 0.1
  let hiband = 1.01*fin
  let loband = 0.99*fin
  let vmax = -1
  meas tran vmax max vb from=0.5n to=200n
  * the last time the bias crosses either edge of the band; a bias that
  * rises from 0 V crosses the lower edge at least once, so no crossing at
  * all (or no peak) leaves the failing values
  let thi = -1
  let tlo = -1
  meas tran thi when vb=hiband cross=last
  meas tran tlo when vb=loband cross=last
  if max(thi, tlo) > 0
    if vmax > 0
      let const.settle = (max(thi, tlo) - 0.5e-9)*1e9
      let const.over = max(0, 100*(vmax - fin)/fin)
    end
  end
end
echo "bias_final_v = $&vf"
echo "overshoot_pct = $&over"
echo "settle_ns = $&settle"
.endc
.end
