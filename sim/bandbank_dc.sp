* ----------------------------------------------------------------------
* bandbank_dc: band-bank switch bias at the highest supply
* ----------------------------------------------------------------------
* `make blocks` (sim/cv.sh run bandbank_dc CORNER; R3 at ff_1v98_m20, the
* highest supply). Codes 7 (every switch on) and 0 (every switch off):
* each switch XSW<k>'s operating point (drain sa<k>, gate B<k>, source
* sb<k>, body VSS), then 5 ns with the tank at 0.3 V peak a side, 2.25
* GHz, opposite phases around 0.9 V: the largest |voltage| of each
* terminal pair over the last 4 ns; junctions: the lowest drain and
* source voltage against the body (>= 0: reversed).
* Run from a folder holding header.spice and dut.spice (sim/cv.sh run).
* Writes bandbank_dc.csv, one row a switch and state.
.include header.spice
.include dut.spice

XB outp outn b0 b1 b2 vdd 0 vco_band_bank
Vp outp 0 dc 0.9 sin(0.9 0.3 2.25e9 0 0 0)
Vn outn 0 dc 0.9 sin(0.9 0.3 2.25e9 0 0 180)
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vd vdd 0 dc {vdd}

.control
set num_threads=1
op
let vddv = v(vdd)
set vdd_on = "$&vddv"
destroy all
echo "code,switch,state,vgs_dc,vgd_dc,vds_dc,vgs_max,vgd_max,vds_max,vgb_max,vdb_max,vsb_max,vdb_min,vsb_min" > bandbank_dc.csv
foreach code 7 0
  if $code = 7
    alter vb0 dc = $vdd_on
    alter vb1 dc = $vdd_on
    alter vb2 dc = $vdd_on
    set state = on
  else
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    set state = off
  end
  op
  let g0 = v(b0)
  let d0 = v(xb.sa0)
  let s0 = v(xb.sb0)
  let g1 = v(b1)
  let d1 = v(xb.sa1)
  let s1 = v(xb.sb1)
  let g2 = v(b2)
  let d2 = v(xb.sa2)
  let s2 = v(xb.sb2)
  set dcv0 = ( "$&g0" "$&d0" "$&s0" )
  set dcv1 = ( "$&g1" "$&d1" "$&s1" )
  set dcv2 = ( "$&g2" "$&d2" "$&s2" )
  destroy all
  tran 2p 5n 1n
  foreach k 0 1 2
    let g = v(b$k)
    let d = v(xb.sa$k)
    let s = v(xb.sb$k)
    let vgs_max = vecmax(abs(g - s))
    let vgd_max = vecmax(abs(g - d))
    let vds_max = vecmax(abs(d - s))
    let vgb_max = vecmax(abs(g))
    let vdb_max = vecmax(abs(d))
    let vsb_max = vecmax(abs(s))
    let vdb_min = vecmin(d)
    let vsb_min = vecmin(s)
    if $k = 0
      set dcv = ( $dcv0 )
    end
    if $k = 1
      set dcv = ( $dcv1 )
    end
    if $k = 2
      set dcv = ( $dcv2 )
    end
    let gdc = $dcv[1]
    let ddc = $dcv[2]
    let sdc = $dcv[3]
    let vgs_dc = gdc - sdc
    let vgd_dc = gdc - ddc
    let vds_dc = ddc - sdc
    echo "$code,XSW$k,$state,$&vgs_dc,$&vgd_dc,$&vds_dc,$&vgs_max,$&vgd_max,$&vds_max,$&vgb_max,$&vdb_max,$&vsb_max,$&vdb_min,$&vsb_min" >> bandbank_dc.csv
  end
  destroy all
end
.endc
.end
