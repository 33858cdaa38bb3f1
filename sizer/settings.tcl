# ----------------------------------------------------------------------
# sizer/settings.tcl: what the array sizer takes as given
# ----------------------------------------------------------------------
# The varactor array sizer's inputs (make size): corners, the unit, the
# tank, the goals, the bias, the search space and the swarm's options.
# Read by sizer/cost.tcl, sizer/array_netlist.tcl, sizer/size.tcl and
# sim/cv.sh (the unit's size). Definitions only: sourcing runs nothing.
# Units: um, V, Ohm, F, Hz unless named. The runs behind the values: the
# design notes, "The sizer".

namespace eval settings {
    # ---- corners ----------------------------------------------------------
    # sized for the worst of these (make size CORNER=all)
    variable corners {tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100}
    # MIM C per area over tt: kit's sw_cap_mim_ca, 2.0 fF/um2 +0.23/-0.22
    variable mim_scale {tt 1.0 ss_1v62_100 1.115 ss_1v62_m20 1.115 ff_1v98_m20 0.89 ff_1v62_100 0.89}

    # ---- the varactor unit ------------------------------------------------
    variable flavour 01v8_lvt       ;# reaches lowest VCTRL (finding R1)
    variable device  sky130_fd_pr__pfet_$flavour
    # the C-V table's unit
    variable wu  10.0               ;# unit width
    variable lu  0.35               ;# flavour's shortest: loss goes as L^2
    variable nfu 2                  ;# 5 um fingers
    variable finger_w 5.0           ;# writer's finger, n-well on VDD
    # units with the n-well on VCTRL
    variable finger_w_wellvc 1.0    ;# narrow: lower |V_th|, flatter first step
    variable nfu_wellvc 10          ;# W_u in 1 um fingers
    variable N 6                    ;# units a side (4-8 allowed)
    variable well_vctrl 2           ;# lowest units, well on VCTRL: reach 0.3 V
    # top units of pfet_01v8, the specification's own device (well on VDD):
    # turn on inside the range only where lvt's threshold sags (fast, hot)
    variable hvt_top 0
    variable flavour_hvt 01v8
    variable tap0_vss 1             ;# unit 0's R_b to VSS: flatter first step

    # ---- tank -------------------------------------------------------------
    variable L_tank 2e-9            ;# vco_inductor
    # settled tank at each corner, code 3: runs/tank/C.txt (recorded
    # by make tank when it ran 400 ns transients, read from 381 ns;
    # ff_1v62_100 from its settled readings)
    variable tank_vc {0.3 0.9 1.5}  ;# controls of those runs (V)
    # frequency (GHz) at tank_vc
    variable tank_f {
        tt          {2.29901 2.2444 2.18696}
        ss_1v62_100 {2.21092 2.16179 2.10861}
        ss_1v62_m20 {2.26001 2.20168 2.1449}
        ff_1v98_m20 {2.37588 2.31857 2.25832}
        ff_1v62_100 {2.27675 2.23281 2.18702}
    }
    # swing a side (V, half of v(OUTP)'s peak-to-peak) at tank_vc
    variable tank_A {
        tt          {0.460239 0.449414 0.4369}
        ss_1v62_100 {0.413519 0.402894 0.390519}
        ss_1v62_m20 {0.453571 0.441981 0.423925}
        ff_1v98_m20 {0.489155 0.478336 0.466737}
        ff_1v62_100 {0.398783 0.390485 0.382418}
    }
    # the array of those runs (taps V, widths um): C_fix less it
    variable tank_array {
        taps   {0.000 0.024 0.624 0.648 0.921 1.166}
        widths {120.000 89.000 105.420 38.520 30.060 22.220}
    }

    # ---- goals ------------------------------------------------------------
    variable step_hz   65e6         ;# band step S at 2.25 GHz
    # code range R >= 2.0 S: R - S covers a code's drift over -20..100 C
    # (D1); 1.65 S (R6) left 5-10 MHz gaps ("Lock over temperature")
    variable range_min [expr {2.0 * 65e6}]
    # control points, as the KVCO ratio row: 13 points, 12 steps
    variable vctrl_lo 0.3           ;# control range, low end
    variable vctrl_hi 1.5           ;# control range, high end
    variable vctrl_step 0.1         ;# the row's step
    variable range_weight 20.0      ;# penalty: 20 x share of range missing

    # ---- bias -------------------------------------------------------------
    variable VREF 1.2               ;# from the bench, never the supply
    # ladder: one res_high_po string; taps are ratios, sheet R cancels
    variable r_ladder 20000.0       ;# 60 uA from VREF
    variable ladder_w 1.41          ;# shortest segment 24 mV, not 88
    # R_b: res_high_po 0.35 um, one a gate
    variable r_b 25000.0            ;# R_b's loss within the 3% budget
    variable rb_w 0.35              ;# kit's narrowest
    variable res_lmin 0.51          ;# shortest drawable: 0.5 fails P+poly.1a

    # Cc of each unit: cc_ratio x the unit's largest C (cmax, per um of W)
    variable cc_ratio 5.0           ;# >= 4x at the low cap corner (4.45)
    variable cmax_per_um 2.93e-15   ;# make cv: 2.928-2.934 fF/um, well on VDD
    variable cmax_per_um_wellvc 2.95e-15  ;# make cv: 2.944 fF/um, well on VCTRL
    variable cmax_per_um_hvt 2.86e-15     ;# make cv: 2.837-2.860 fF/um, pfet_01v8

    variable cdec_w 30.0            ;# VCTRL decoupling: the MIM's largest, 1.82 pF
    variable v_oxide 2.08           ;# oxide rule (T1): 1.98 V + 0.1 V

    # ---- search space -----------------------------------------------------
    # N gaps (tap i = sum of gaps 0..i, each >= the floor gap) and N widths;
    # the last segment, t_N-1 to VREF, also >= the floor
    variable gap_hi 0.6             ;# search bound: half of VREF
    variable w_lo 2.0               ;# search bound
    variable w_hi 120.0             ;# its Cc, 1.76 pF: a 29.5 um MIM, under 30

    # ---- the sizer --------------------------------------------------------
    # EB-PSO's defaults, written out (the architecture, section "Sizer")
    variable pso_options {-population 35 -iterations 100 -c1 3 -c2 1 -w 1
        -wdamp 0.995 -zeta1 {0.1 1} -zeta2 {0 1} -alpha1 0.01 -alpha2 0.05
        -vmax 0.2 -seed 1 -zeta2near text}
}

# res_high_po of drawn w x l at tt, as the kit's model sums it: head
# 345.8 Ohm/sq over (weff + 0.156), body 325 Ohm/sq over weff, l + 0.247
# long; weff = w - 0.001 - 0.0672 max(0.69 - w, 0)
proc settings::res_high_po {w l} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0.0)}]
    expr {345.8312 / ($weff + 0.1558) + 325.0 * ($l + 0.247) / $weff}
}

# the length giving resistance r (res_high_po's inverse)
proc settings::res_length {w r} {
    set weff [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0.0)}]
    expr {($r - 345.8312 / ($weff + 0.1558)) * $weff / 325.0 - 0.247}
}

# the floor gap: shortest drawable ladder segment, in volts
proc settings::floor_gap {} {
    variable ladder_w; variable res_lmin; variable r_ladder; variable VREF
    expr {[res_high_po $ladder_w $res_lmin] / $r_ladder * $VREF}
}

# kind of unit I (0 = lowest tap): vctrl (lvt, n-well on VCTRL) for the
# lowest well_vctrl, hvt (pfet_01v8, n-well on VDD) for the top hvt_top,
# else vdd (lvt, n-well on VDD)
proc settings::well {i} {
    variable well_vctrl; variable hvt_top; variable N
    expr {$i < $well_vctrl ? "vctrl" : ($i >= $N - $hvt_top ? "hvt" : "vdd")}
}

# the value for a unit kind: VDD's, VCTRL's, or HVT's (default VDD's: the
# same drawing on the other flavour); an unknown kind is an error
proc settings::by_well {well vdd vctrl {hvt ""}} {
    switch -- $well {
        vdd     { return $vdd }
        vctrl   { return $vctrl }
        hvt     { return [expr {$hvt eq "" ? $vdd : $hvt}] }
        default { error "settings: unknown well '$well' (known: vdd vctrl hvt)" }
    }
}

# flavour, device and body net of a unit kind
proc settings::flavour_of {well} {
    by_well $well $settings::flavour $settings::flavour $settings::flavour_hvt
}
proc settings::device_of {well} {
    return sky130_fd_pr__pfet_[flavour_of $well]
}
proc settings::body_of {well} {
    by_well $well VDD VCTRL VDD
}

# the C-V table's file name (no .csv) of a kind at CORNER (sim/cv.sh)
proc settings::cv_name {corner well} {
    set f [flavour_of $well]
    by_well $well cv_${f}_$corner cv_${f}_wellvc_$corner
}

# largest small-signal C per um of W (F/um): sizes Cc
proc settings::cmax_of {well} {
    by_well $well $settings::cmax_per_um $settings::cmax_per_um_wellvc $settings::cmax_per_um_hvt
}

# tank swing a side (V) at CORNER, control VC: tank_A, linear between
# the tank's controls, held beyond them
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

# writer's finger width
proc settings::finger_of {well} {
    by_well $well $settings::finger_w $settings::finger_w_wellvc
}

# fingers of the C-V table's unit
proc settings::nf_of {well} {
    by_well $well $settings::nfu $settings::nfu_wellvc
}
