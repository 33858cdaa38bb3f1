# ----------------------------------------------------------------------
# sizer/settings.tcl: what the array sizer takes as given
# ----------------------------------------------------------------------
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
    # the units with their n-well on VCTRL (well_vctrl, below): 1 um fingers
    # (their table's unit: W_u in 10). Narrow fingers have a lower |V_th|
    # (0.562 against 0.586 V at 5 um, ss_1v62_m20; runs/cv/vth_geometry.txt),
    # and at ss_1v62_m20 the first KVCO step rests on these units' turn-on:
    # from a 0 V tap the unit's own max/first step ratio there is 1.59
    # against 2.05 with 5 um fingers (runs/cv/fingers.txt)
    variable finger_w_wellvc 1.0
    variable nfu_wellvc 10
    variable N 6                 ;# units a side (4-8 allowed)
    # well_vctrl: how many of the lowest units have their n-well on VCTRL,
    # tied to source and drain, instead of on VDD: no body effect, so from a
    # 0 V tap they reach 0.17-0.42 V of VCTRL, not 0.40-0.63 V (make cv,
    # runs/cv/reach_wellvc.csv), for a higher C_min (0.79 against 0.51 fF/um
    # at tt) and the n-well's junction on VCTRL; their own C-V table holds
    # the gate's excursions above VCTRL (accumulation side; make size prints
    # it). Two: the design notes, "KVCO ratio"
    variable well_vctrl 2
    # tap0_vss: unit 0's R_b returns to VSS (tap 0 V, no ladder segment
    # under it) instead of a ladder tap at least one floor gap (24 mV) up.
    # At ss_1v62_m20 the lowest unit's first KVCO step is its own slope at
    # the tail of its turn-on: 0 V against 24 mV brings the unit's own
    # max/first step ratio from 1.75 to 1.59 (runs/cv/fingers.txt)
    variable tap0_vss 1

    # ---- tank ---------------------------------------------------------------
    variable L_tank 2e-9         ;# vco_inductor
    # The tank at each corner, settled: `make tank CORNER=C` (sim/tank_point.sp,
    # code 3, VCTRL 0.3 / 0.9 / 1.5 V, 400 ns each, read from 381 ns;
    # runs/tank/C.txt).
    # tank_f: frequency (GHz); tank_A: swing a side (V, half of v(OUTP)'s
    # peak-to-peak) at the three controls; tank_array: the array of those
    # runs (taps in V, widths in um). The cost takes A at each control point
    # by linear interpolation, and C_fix (the differential tank capacitance
    # other than the array) as the mean over the three controls of
    # 1/(w^2 L) less this model's C_var,diff of tank_array (varcost::cfix).
    variable tank_vc {0.3 0.9 1.5}
    variable tank_f {
        tt          {2.29901 2.2444 2.18696}
        ss_1v62_100 {2.21092 2.16179 2.10861}
        ss_1v62_m20 {2.26001 2.20168 2.1449}
        ff_1v98_m20 {2.37588 2.31857 2.25832}
    }
    variable tank_A {
        tt          {0.460239 0.449414 0.4369}
        ss_1v62_100 {0.413519 0.402894 0.390519}
        ss_1v62_m20 {0.453571 0.441981 0.423925}
        ff_1v98_m20 {0.489155 0.478336 0.466737}
    }
    variable tank_array {
        taps   {0.000 0.024 0.624 0.648 0.921 1.166}
        widths {120.000 89.000 105.420 38.520 30.060 22.220}
    }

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
    # shortest drawable res_high_po: 0.51 um (the kit's Magic generator
    # takes 0.5 but draws its body 0.16 um short of l, under P+poly.1a)
    variable res_lmin 0.51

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
    # over its own four tables (make cv, runs/cv/reach_wellvc.csv, 1 um fingers: 2.944
    # fF/um at ff_1v98_m20, gate -0.45..1.65 V, VCTRL 0.3..1.5 V)
    variable cmax_per_um_wellvc 2.95e-15

    # VCTRL decoupling MIM (VCTRL to VSS): 30 x 30 um, 1.82 pF
    variable cdec_w 30.0

    # the oxide rule (finding T1): no gate-source, gate-drain or drain-source
    # voltage above the top of the supply range plus 0.1 V
    variable v_oxide 2.08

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
        -vmax 0.2 -seed 1 -zeta2near text}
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

# the tank's swing a side (V) at CORNER and control VC: tank_A, linear
# between the tank's controls, held beyond them
proc settings::amp {corner vc} {
    variable tank_vc; variable tank_A
    if {![dict exists $tank_A $corner]} {
        error "settings: no tank swing at corner '$corner' (known: [dict keys $tank_A])"
    }
    set as [dict get $tank_A $corner]
    if {$vc <= [lindex $tank_vc 0]} { return [lindex $as 0] }
    if {$vc >= [lindex $tank_vc end]} { return [lindex $as end] }
    for {set i 1} {$i < [llength $tank_vc]} {incr i} {
        set v1 [lindex $tank_vc $i]
        if {$vc <= $v1} {
            set v0 [lindex $tank_vc [expr {$i - 1}]]
            set a0 [lindex $as [expr {$i - 1}]]; set a1 [lindex $as $i]
            return [expr {$a0 + ($a1 - $a0) * ($vc - $v0) / ($v1 - $v0)}]
        }
    }
}

# the writer's finger width for a unit with its n-well on WELL
proc settings::finger_of {well} {
    switch -- $well {
        vdd     { return $settings::finger_w }
        vctrl   { return $settings::finger_w_wellvc }
        default { error "settings: unknown well '$well' (known: vdd vctrl)" }
    }
}

# fingers of the C-V table's unit with its n-well on WELL (vdd or vctrl)
proc settings::nf_of {well} {
    switch -- $well {
        vdd     { return $settings::nfu }
        vctrl   { return $settings::nfu_wellvc }
        default { error "settings: unknown well '$well' (known: vdd vctrl)" }
    }
}
