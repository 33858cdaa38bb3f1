# ----------------------------------------------------------------------
# pex: the core's netlist from its drawing
# ----------------------------------------------------------------------
# tclsh layout/pex.tcl ?-keepmim? MAGIC_FLAT OUT SCHEMATIC...
# (make pex: Magic's flat C-only extraction in, the netlist that sign-off
# simulates out; -keepmim for make pexcheck only)
# Devices and nets from the drawing, fingering from the schematic: fingers
# gathered by model, length and nets, dealt to the schematic's instances
# with finger counts and junction areas summed. Resistors and MIMs as
# drawn; Magic's capacitors kept, less each MIM's plate overlap (its model
# holds it). VSUBS is VSS. A group that matches no instance is written as
# drawn and listed: lvs fails on it.

proc die {msg} { puts stderr "pex: $msg"; exit 1 }

# ---- reading SPICE: continuation lines joined, comments dropped
proc spice_lines {path} {
    if {[catch {open $path} f]} { die "can't read $path" }
    set out {}
    foreach raw [split [read $f] "\n"] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    close $f
    return $out
}

# split an instance line: name, nets, model, params (dict)
proc split_inst {line} {
    set tok [regexp -all -inline {\S+} $line]
    set params [dict create]
    set pos {}
    foreach t [lrange $tok 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
            dict set params [string tolower $k] $v
        } else {
            lappend pos $t
        }
    }
    return [list [lindex $tok 0] [lrange $pos 0 end-1] [lindex $pos end] $params]
}

proc net_name {n} { return [string tolower [string map {/ _} $n]] }

# ---- the schematic, flattened from vco_core
proc read_schematic {paths} {
    global subckt
    foreach p $paths {
        set cur ""
        foreach l [spice_lines $p] {
            set w [regexp -all -inline {\S+} $l]
            set kw [string tolower [lindex $w 0]]
            if {$kw eq ".subckt"} {
                set cur [string tolower [lindex $w 1]]
                set subckt($cur) [list [lrange $w 2 end] {}]
            } elseif {$kw eq ".ends"} {
                set cur ""
            } elseif {$cur ne "" && [string match -nocase x* $kw]} {
                set body [lindex $subckt($cur) 1]
                lappend body $l
                lset subckt($cur) 1 $body
            } elseif {$cur ne "" && [string index $kw 0] ne "."} {
                die "$p: only X instances are read in a block: $l"
            }
        }
    }
}

proc flatten {cell path map} {
    global subckt sch
    foreach l [lindex $subckt($cell) 1] {
        lassign [split_inst $l] name nets model params
        set fn [expr {$path eq "" ? $name : "$path/$name"}]
        set fnets {}
        foreach n $nets {
            set k [string tolower $n]
            if {[dict exists $map $k]} {
                lappend fnets [dict get $map $k]
            } elseif {$path eq ""} {
                lappend fnets [net_name $k]
            } else {
                lappend fnets [net_name "$path/$n"]
            }
        }
        set m [string tolower $model]
        if {[info exists subckt($m)]} {
            set ports [lindex $subckt($m) 0]
            if {[llength $ports] != [llength $fnets]} { die "$fn: port count of $m" }
            set sub [dict create]
            foreach p $ports n $fnets { dict set sub [string tolower $p] $n }
            flatten $m $fn $sub
        } else {
            lappend sch [list $fn $fnets $m $params]
        }
    }
}

# ---- main
set keepmim [expr {[lindex $argv 0] eq "-keepmim"}]
if {$keepmim} { set argv [lrange $argv 1 end] }
if {[llength $argv] < 3} { die "usage: tclsh layout/pex.tcl ?-keepmim? MAGIC_FLAT OUT SCHEMATIC..." }
lassign $argv flat out
set schfiles [lrange $argv 2 end]
set sch {}
read_schematic $schfiles
if {![info exists subckt(vco_core)]} { die "no vco_core in the schematic" }
flatten vco_core "" [dict create]

proc is_mos {m} { return [regexp {__[np]fet_} $m] }
proc mapnet {n} {
    set n [net_name $n]
    if {$n eq "vsubs"} { return vss }
    return $n
}
# a SPICE number, with its scale suffix
proc num {v} {
    set v [string tolower $v]
    if {[string is double -strict $v]} { return $v }
    foreach {suf mul} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        set n [string range $v 0 end-[string length $suf]]
        if {[string match *$suf $v] && [string is double -strict $n]} {
            return [expr {$n * $mul}]
        }
    }
    die "not a number: $v"
}

# schematic MOS instances by key: model, l, g, b, {d s} sorted
set schkey [dict create]
foreach d $sch {
    lassign $d name nets model params
    if {![is_mos $model]} continue
    lassign $nets dn gn sn bn
    set l [format %.3f [num [dict get $params l]]]
    set key [list $model $l $gn $bn [lsort [list $dn $sn]]]
    dict lappend schkey $key $d
}

# drawn devices and capacitors
set fingers [dict create]
set others {}
set caps [dict create]
foreach l [spice_lines $flat] {
    set c [string tolower [string index $l 0]]
    if {[string index $l 0] eq "."} continue
    if {$c eq "c"} {
        set w [regexp -all -inline {\S+} $l]
        set a [mapnet [lindex $w 1]]
        set b [mapnet [lindex $w 2]]
        set v [lindex $w 3]
        if {[regexp {^([0-9.eE+-]+)f$} $v -> fv]} {
        } elseif {$v eq "0"} {
            continue
        } elseif {[regexp {^([0-9.eE+-]+)p$} $v -> pv]} {
            set fv [expr {$pv * 1000.0}]
        } else {
            die "capacitor value not in fF or pF: $l"
        }
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        dict incr caps $pair 0
        dict set caps $pair [expr {[dict get $caps $pair] + $fv}]
    } elseif {$c eq "x"} {
        lassign [split_inst $l] name nets model params
        set mnets {}
        foreach n $nets { lappend mnets [mapnet $n] }
        set model [string tolower $model]
        if {[is_mos $model]} {
            if {[llength $mnets] != 4} { die "a MOS without four nets: $l" }
            lassign $mnets dn gn sn bn
            set l [format %.3f [num [dict get $params l]]]
            set key [list $model $l $gn $bn [lsort [list $dn $sn]]]
            dict lappend fingers $key [list $dn $sn $params]
        } else {
            lappend others [list $name $mnets $model $params]
        }
    } else {
        die "a line of the extraction not read: $l"
    }
}

set o [open $out w]
set core [lindex $subckt(vco_core) 0]
puts $o "* vco_core: the drawn core's netlist, written by layout/pex.tcl (make pex)"
puts $o "* from Magic's C-only extraction and the schematic's fingering; do not edit"
puts $o ".subckt vco_core $core"

set listed {}
set nmos 0
# deal a group's fingers to the schematic instances of its key
dict for {key fl} $fingers {
    lassign $key model l gn bn
    set total [llength $fl]
    set insts [expr {[dict exists $schkey $key] ? [dict get $schkey $key] : {}}]
    set want 0
    foreach d $insts { incr want [expr {int([dict get [lindex $d 3] nf])}] }
    if {$want != $total} {
        # as drawn: one device, oriented as the first finger
        lassign [lindex $fl 0] d0 s0
        set insts [list [list "pex_[incr nmos]" [list $d0 $gn $s0 $bn] $model [dict create nf $total]]]
        set what [expr {[llength [lsort -unique [list $d0 $gn $s0 $bn]]] == 1 ? "dummy" : "as drawn"}]
        lappend listed "$what: $model l=$l g=$gn b=$bn d/s=[lindex $key 4], $total fingers (schematic: $want)"
    }
    set i 0
    foreach d $insts {
        lassign $d name nets _ sp
        lassign $nets dn
        set nf [expr {int([dict get $sp nf])}]
        set W 0; set AD 0; set AS 0; set PD 0; set PS 0
        foreach f [lrange $fl $i [expr {$i + $nf - 1}]] {
            lassign $f fd fs p
            set W [expr {$W + [num [dict get $p w]]}]
            foreach k {ad as pd ps} {
                set f$k [expr {[dict exists $p $k] ? [num [dict get $p $k]] : 0}]
            }
            if {$fd eq $dn} {
                set AD [expr {$AD + $fad}]; set AS [expr {$AS + $fas}]
                set PD [expr {$PD + $fpd}]; set PS [expr {$PS + $fps}]
            } else {
                set AD [expr {$AD + $fas}]; set AS [expr {$AS + $fad}]
                set PD [expr {$PD + $fps}]; set PS [expr {$PS + $fpd}]
            }
        }
        incr i $nf
        puts $o [format "X%s %s %s w=%.4g l=%s nf=%d ad=%.5g as=%.5g pd=%.5g ps=%.5g" \
            [net_name $name] [join $nets] $model $W $l $nf $AD $AS $PD $PS]
    }
    if {[dict exists $schkey $key]} { dict unset schkey $key }
}
dict for {key insts} $schkey {
    foreach d $insts { lappend listed "not drawn: [lindex $d 0] ([lindex $d 2], nets [lindex $d 1])" }
}

# resistors, MIMs: as drawn
set k 0
foreach d $others {
    lassign $d name nets model params
    set pl {}
    dict for {pk pv} $params { lappend pl "$pk=$pv" }
    puts $o "Xd[incr k] [join $nets] $model [join $pl]"
}

# MIM plates: Magic counts met4 over met3 (84.03 aF/um2, its sky130A
# rules) where a MIM's top plate, shielded by the capm between them, lies
# over its bottom plate: the kit's MIM model holds that capacitance, so
# it comes off the two plates' capacitor (never below zero)
set cmim 0
foreach d $others {
    lassign $d name nets model params
    if {$keepmim || ![string match *cap_mim_m3* $model]} continue
    set pair [lsort [lrange $nets 0 1]]
    if {![dict exists $caps $pair]} continue
    set a [expr {84.03e-3 * [num [dict get $params w]] * [num [dict get $params l]]}]
    set v [dict get $caps $pair]
    set cut [expr {min($a, $v)}]
    dict set caps $pair [expr {$v - $cut}]
    set cmim [expr {$cmim + $cut}]
}

# wiring capacitance
set k 0
set ctot 0
dict for {pair v} $caps {
    if {$v <= 0} continue
    puts $o [format "C%d %s %s %.5gf" [incr k] {*}$pair $v]
    set ctot [expr {$ctot + $v}]
}
puts $o ".ends vco_core"
close $o

puts [format "pex: %d MOS groups, %d other devices, %d capacitors, %.1f fF of wiring capacitance" \
    [dict size $fingers] [llength $others] $k $ctot]
puts [format "pex: %.1f fF of met4 over met3 inside MIMs left out (the MIM model holds it)" $cmim]
foreach t {outp outn} {
    set s 0
    dict for {pair v} $caps { if {$t in $pair} { set s [expr {$s + $v}] } }
    puts [format "pex: %s: %.1f fF in all" $t $s]
}
if {[dict exists $caps {outn outp}]} {
    puts [format "pex: outp to outn: %.1f fF" [dict get $caps {outn outp}]]
}
foreach m $listed { puts "pex: $m" }
