# ----------------------------------------------------------------------
# model/table.tcl: the model's linearity table, 8 codes x 13 points
# ----------------------------------------------------------------------
#   tclsh model/table.tcl PARAMS DIR
# Runs vco_model (Icarus, model/vco_model_points.sv) on PARAMS at codes
# 0-7 x VCTRL 0.3-1.5 V in 0.1 V steps, in DIR, and prints model
# figures: each code's 13 frequencies, its 12 KVCO steps (MHz/V) and
# their max/min ratio. These are the model's, not the transistors'.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv params dir
if {$dir eq ""} { puts stderr "usage: tclsh model/table.tcl PARAMS DIR"; exit 2 }
file mkdir $dir
set params [file normalize $params]
set pts [file join $dir table_points.txt]
set fh [open $pts w]
for {set c 0} {$c < 8} {incr c} {
    for {set j 0} {$j <= 12} {incr j} { puts $fh [format "%d %.1f" $c [expr {0.3 + 0.1 * $j}]] }
}
close $fh
set vvp [file join $dir table.vvp]
exec iverilog -g2012 -o $vvp [file join $root model vco_model.sv] [file join $root model vco_model_points.sv]
set out [exec vvp -n $vvp +vco_params=$params +points=$pts]
set f {}
foreach line [split $out \n] {
    if {[regexp {^point \d+: code (\d+), VCTRL ([0-9.]+) V, f ([0-9.]+) GHz} $line -> c v g]} { lappend f $g }
}
if {[llength $f] != 104} { puts stderr "table.tcl: [llength $f] points from the model, not 104"; exit 1 }
set fh [open $params r]; set corner ?
foreach line [split [read $fh] \n] { regexp {^corner (\S+)} $line -> corner }
close $fh
puts "# Model figures (vco_model on [file tail $params], corner $corner): tclsh model/table.tcl"
puts "# frequency (GHz) at VCTRL 0.3 .. 1.5 V; KVCO (MHz/V) of the 12 steps; ratio max/min |KVCO|"
for {set c 0} {$c < 8} {incr c} {
    set row [lrange $f [expr {13 * $c}] [expr {13 * $c + 12}]]
    set ks {}
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] { lappend ks [expr {($b - $a) * 1e3 / 0.1}] }
    set mags [lmap k $ks {expr {abs($k)}}]
    set ratio [expr {[tcl::mathfunc::max {*}$mags] / [tcl::mathfunc::min {*}$mags]}]
    puts "code $c f_ghz [join [lmap x $row {format %.6f $x}] { }]"
    puts "code $c kvco_mhz_per_v [join [lmap x $ks {format %.1f $x}] { }]"
    puts [format "code %d ratio %.3f" $c $ratio]
}
