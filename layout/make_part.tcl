# ----------------------------------------------------------------------
# make_part: draw the passive part alone, for its checks
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/make_part.tcl
# env PAS_OUT: output folder (build/lay); PAS_CELLS: vco_varactor_array,
# vco_band_bank, or group (both placed in a scratch vco_core, pads as ports)
source [file join [file dirname [info script]] part_passive.tcl]
set out [expr {[info exists env(PAS_OUT)] ? $env(PAS_OUT) : "build/lay"}]
set cells [expr {[info exists env(PAS_CELLS)] ? $env(PAS_CELLS) : "vco_varactor_array"}]
file mkdir $out
cd $out
foreach c $cells {
    if {$c eq "group"} {
        cellname create vco_core
        load vco_core
        if {[catch {place_passive} pads]} {
            puts stderr "make_part: group: $pads\n$::errorInfo"
            exit 1
        }
        load vco_core
        units microns
        set i 1
        foreach net {OUTP OUTN VCTRL VREF B0 B1 B2 VDD VSS} {
            set p [lsearch -inline -index 0 $pads $net]
            lassign $p n x y
            box values [expr {$x-3}] [expr {$y-3}] [expr {$x+3}] [expr {$y+3}]
            magic::port make $i
            incr i
        }
        foreach p $pads { puts "make_part: pad [lindex $p 0] at [lrange $p 1 2] (met4, 6 x 6 um)" }
        puts "make_part: outline $pas::outline"
        dict for {i b} $pas::blocks { puts "make_part: $i at $b" }
        set c vco_core
    } elseif {[catch {pas::draw_[string range $c 4 end]} err]} {
        puts stderr "make_part: $c: $err\n$::errorInfo"
        exit 1
    }
    puts "make_part: $c drawn"
    load $c
    select top cell
    expand
    gds write $c.gds
}
quit -noprompt
