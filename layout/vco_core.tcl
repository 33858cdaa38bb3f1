# ----------------------------------------------------------------------
# vco_core: the drawn core, two groups joined
# ----------------------------------------------------------------------
# Magic Tcl, run by make layout in build/layout with the sky130A rc file;
# writes vco_core.gds there (one GDS write a session: a second one drops
# the resistors' marker layer). Blocks: layout/part_active.tcl (vco_gm,
# vco_tail, vco_enable, y >= 0) and layout/part_passive.tcl
# (vco_varactor_array, vco_band_bank, y <= -10), each drawn from the kit's
# generators with its sizes read from its spice file. Here: the 10 um gap
# bridged on met5 and the ports made in the schematic's order.
set here [file dirname [info script]]
source [file join $here part_active.tcl]
source [file join $here part_passive.tcl]
drc off

# ---- blocks and groups
foreach c [glob -nocomplain *.mag] { file delete $c }
act::draw_gm
act::draw_tail
act::draw_enable
cellname create vco_core
load vco_core
act::place_active
load vco_core
set pads [place_passive]
load vco_core
units microns
snap internal

# ---- the gap: met5 straps over both groups' met4 pads
# OUTP/OUTN at -+30 (6 um: the tank's series resistance), VSS at -+60,
# VDD at -+90; ACT's pads at y 0..6, PAS's at -16..-10
proc strap {x} {
    box values [expr {$x-3}] -16 [expr {$x+3}] 6
    paint metal5
    foreach {y1 y2} {-15.5 -10.5 0.5 5.5} {
        box values [expr {$x-2.5}] $y1 [expr {$x+2.5}] $y2
        paint via4
    }
}
foreach x {-30 30 -60 60 -90 90} { strap $x }

# ---- ports, in the order of spice/vco_core.spice
proc pad_of {pads net} {
    set p [lsearch -inline -index 0 $pads $net]
    if {$p eq ""} { error "vco_core: no pad for $net" }
    return [lrange $p 1 2]
}
set ports {
    OUTP  strap -30   OUTN  strap 30
    VCTRL pas {}      VREF  pas {}
    IREF  act {-114.5 99.18}  EN act {-124.5 99.18}
    B0    pas {}      B1    pas {}     B2 pas {}
    VDD   strap 90    VSS   strap 60
}
set i 1
foreach {net where at} $ports {
    switch $where {
        strap { lassign [list $at -5] x y }
        act   { lassign $at x y }
        pas   { lassign [pad_of $pads $net] x y }
    }
    if {$where eq "strap"} {
        box values [expr {$x-3}] -9 [expr {$x+3}] -1
        label $net c metal5
    } else {
        box values [expr {$x-3}] [expr {$y-3}] [expr {$x+3}] [expr {$y+3}]
        label $net c metal4
    }
    port make $i
    incr i
}

select top cell
gds write vco_core.gds
puts "vco_core: wrote vco_core.gds"
quit -noprompt
