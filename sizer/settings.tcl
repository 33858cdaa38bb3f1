# sizer/settings.tcl: what the varactor-array sizer (make size) takes as given.
# Read by sizer/cost.tcl, sizer/array_netlist.tcl, sizer/size.tcl and
# sim/cv.sh (the unit's size). Definitions only: sourcing runs nothing.
# Units: um, V, Ohm, F, Hz unless named.

namespace eval settings {
    # ---- corners ----------------------------------------------------------
    # make size CORNER=all sizes for the worst of these (signoff/vco.limits.toml)
    variable corners {tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20}
    # MIM capacitance per area at each corner over tt (kit's sw_cap_mim_ca:
    # 2.0 fF/um2, +0.23 at cap high, -0.22 at cap low); scales each Cc
    variable mim_scale {tt 1.0 ss_1v62_100 1.115 ss_1v62_m20 1.115 ff_1v98_m20 0.89}

    # ---- the varactor unit (finding R1: see runs/cv/reach.csv) -----------
    # From a 0 V tap with 0.25 V of swing, pfet_01v8 first moves its C_eff
    # by 10% of its range at VCTRL 0.63-0.87 V over the four corners, lvt at
    # 0.40-0.63 V (make cv): the array uses the low-threshold flavour. Neither
    # reaches 0.3 V with its well on VDD (see well_vctrl below).
    variable flavour 01v8_lvt
    variable device  sky130_fd_pr__pfet_$flavour
    # unit of the C-V table: W_u = 10 um in 2 fingers of 5 um, L = 0.35 um
    # (the flavour's shortest: the channel's series resistance, and so the
    # varactor's loss, goes as L^2)
    variable wu  10.0
    variable lu  0.35
    variable nfu 2
    # the writer splits a unit into fingers of about this width
    variable finger_w 5.0
    variable N 6                 ;# units a side (4-8 allowed)
    # well_vctrl: how many of the lowest units (0 .. N; 0 is the array of
    # attempts 1 and 2) have their n-well on VCTRL, tied to source and drain,
    # instead of on VDD. Such a unit has no body effect, so from a 0 V tap it
    # reaches 0.15-0.21 V of VCTRL earlier (make cv, runs/cv/reach_wellvc.csv:
    # 0.265 against 0.463 V at tt, 0.478 against 0.627 V at ss_1v62_m20). It
    # costs a higher C_min (a thinner depletion layer: 0.79 against 0.51
    # fF/um at tt), the n-well's junction to the substrate on VCTRL, and,
    # where its gate swings above VCTRL, the surface's way to accumulation:
    # its own C-V table (sim/cv.sh CORNER FLAVOUR DIR vctrl) holds that side,
    # and sizer/size.tcl prints it. Predicted KVCO ratio, sized at tt, for
    # 0 / 1 / 2 units (runs/size/wellvc*_tt.txt): tt 2.44 / 1.47 / 1.19,
    # ss_1v62_100 1.98 / 1.37 / 1.30, ss_1v62_m20 14.7 / 3.78 / 2.73,
    # ff_1v98_m20 2.74 / 1.40 / 1.35. Two units: the best at every corner
    # but ss_1v62_m20, where sizing for all four (2.70) gives away the other
    # three; a third unit changes nothing (1.18 / 1.21 / 2.72 / 1.33).
    # (These predictions were made before the make targets used the kit's
    # ngspice start-up file; with it, two units: 1.17 / 1.29 / 2.57 / 1.31,
    # runs/size/final_tt.txt.)
    variable well_vctrl 2

    # ---- tank ---------------------------------------------------------------
    variable L_tank 2e-9         ;# vco_inductor
    # C_fix: the differential tank capacitance other than the array, at the
    # code nearest 2.25 GHz; A: the tank's peak swing a side. From one tt
    # transient of the whole VCO, `make tank CORNER=tt` (sim/tank_point.sp,
    # code 3, VCTRL 0.9 V): 2.259 GHz, so C_diff = 1/(w^2 L) = 2.482 pF, of
    # which the array gives 0.190 pF (this cost model at VCTRL 0.9 V with the
    # first hand sizes): C_fix = 2.29 pF; v(OUTP) 0.905 V peak-to-peak, so
    # A = 0.45 V. (First estimates were 2.31 pF and 0.27 V. That run was made
    # before the kit's ngspice start-up file was used, and the tank has been
    # re-centred since; these stay the sizer's given values.)
    variable C_fix 2.29e-12
    variable A     0.45

    # ---- goals --------------------------------------------------------------
    # band step S ~ 65 MHz at 2.25 GHz; the code range R >= 1.65 S (R6)
    variable step_hz   65e6
    variable range_min [expr {1.65 * 65e6}]
    # control points: 0.3 .. 1.5 V in 0.1 V steps (13 points, 12 KVCO steps)
    variable vctrl_lo 0.3
    variable vctrl_hi 1.5
    variable vctrl_step 0.1
    # the range penalty: cost += range_weight * (range_min - R) / range_min
    variable range_weight 20.0

    # ---- bias -------------------------------------------------------------
    variable VREF 1.2            ;# from the bench, never the supply
    # ladder: one res_high_po string of w = 1.41 um, ~20 kOhm from VREF to VSS
    # (60 uA from VREF); its taps are ratios, so the sheet resistance cancels.
    # 1.41 um rather than 0.35: its shortest segment (0.5 um, 393 Ohm with
    # its head) is 24 mV, not 88 mV, and tap 0 may sit that low (R1)
    variable r_ladder 20000.0
    variable ladder_w 1.41
    # R_b: res_high_po w = 0.35 um. Seen from the tank through Cc, with the
    # gate swinging A Cc/(Cc + C_i) (~0.97 A when a unit is off), the 12
    # R_b of 20 kOhm cost 3.1% of the tank's loss at VCTRL 0.3 V (R_p ~210
    # Ohm differential; sim/cv.sh run cv_array tt), over the 3% budget:
    # 25 kOhm gives 2.5% at tt, 2.9% at ff_1v98_m20 (res low), with the first
    # hand sizes and the units' own loss counted. With the sizes of
    # well_vctrl = 2 the whole array costs 2.86% at tt, 3.18% at ff_1v98_m20,
    # of which R_b 2.3% and 2.6% (by difference: a scratch copy with R_b
    # opened leaves the units' own 0.57% and 0.56%): R_b's share hardly
    # moves with the sizes (2.69% with the hand sizes at ff_1v98_m20: each
    # gate swings Cc/(Cc + C) = 0.83-0.97 of A whatever its width).
    # The ladder carries no differential current: the P and N units of one
    # offset share a tap and swing in opposite phase.
    variable r_b 25000.0
    variable rb_w 0.35
    # shortest drawable res_high_po: l = 0.5 um (the kit's Magic generator)
    variable res_lmin 0.5

    # Cc of each unit: cc_ratio times the unit's largest C (>= 4x at every
    # corner: 5 x 0.89 at the low cap corner is 4.45). cmax_per_um is the
    # largest small-signal C of the unit per um of width over the four
    # corners' tables (make cv: runs/cv/reach.csv)
    variable cc_ratio 5.0
    # Over the wider gate range of A = 0.45 V (-0.45..1.65 V) it is 2.934
    # fF/um (runs/cv/reach_wellvc.csv): Cc/Cmax is still 5 x 0.89 x 2.93/2.934
    # = 4.44 at the low cap corner.
    variable cmax_per_um 2.93e-15   ;# make cv: 2.928 fF/um, lvt at ff_1v98_m20
    # the same for the unit with its n-well on VCTRL (settings::well_vctrl),
    # over its own four tables (make cv, runs/cv/reach_wellvc.csv: 2.941
    # fF/um at ff_1v98_m20, gate -0.45..1.65 V, VCTRL 0.3..1.5 V)
    variable cmax_per_um_wellvc 2.95e-15

    # VCTRL decoupling MIM (VCTRL to VSS): 30 x 30 um, 1.82 pF
    variable cdec_w 30.0

    # ---- search space -----------------------------------------------------
    # variables: N gaps (tap i = sum of gaps 0..i; each gap >= floor, the
    # shortest drawable segment in volts, set by settings::floor_gap) and N
    # widths; the last segment, t_N-1 to VREF, must also be >= floor
    # widths up to 120 um: Cc = 5 x 2.93 fF/um x 120 um = 1.76 pF, a 29.5 um
    # square, under the MIM's 30 um
    variable gap_hi 0.6
    variable w_lo 2.0
    variable w_hi 120.0

    # ---- the sizer ------------------------------------------------------------
    variable pso_options {-population 35 -iterations 100 -c1 3 -c2 1 -w 1
        -wdamp 0.995 -zeta1 {0.1 1} -zeta2 {0 1} -alpha1 0.01 -alpha2 0.05
        -vmax 0.2 -seed 1}
}

# resistance of a res_high_po of drawn w x l at tt, as the kit's model sums it:
# one head of 345.8 Ohm/sq over (weff + 0.156) plus the body, 325 Ohm/sq over
# weff, l + 0.247 long; weff = w - 0.001 - 0.0672 max(0.69 - w, 0)
proc settings::res_high_po {w l} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0.0)}]
    expr {345.8312 / ($weff + 0.1558) + 325.0 * ($l + 0.247) / $weff}
}

# the length giving resistance r (the inverse of res_high_po)
proc settings::res_length {w r} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0.0)}]
    expr {($r - 345.8312 / ($weff + 0.1558)) * $weff / 325.0 - 0.247}
}

# the floor gap: the shortest drawable ladder segment, in volts
proc settings::floor_gap {} {
    variable ladder_w; variable res_lmin; variable r_ladder; variable VREF
    expr {[res_high_po $ladder_w $res_lmin] / $r_ladder * $VREF}
}

# the well of unit I (0 = the lowest tap): vctrl for the lowest well_vctrl
# units, vdd for the others
proc settings::well {i} {
    variable well_vctrl
    expr {$i < $well_vctrl ? "vctrl" : "vdd"}
}

# the largest small-signal C per um of width (F/um) of a unit with its n-well
# on WELL (vdd or vctrl): what its Cc is sized from
proc settings::cmax_of {well} {
    switch -- $well {
        vdd     { return $settings::cmax_per_um }
        vctrl   { return $settings::cmax_per_um_wellvc }
        default { error "settings: unknown well '$well' (known: vdd vctrl)" }
    }
}
