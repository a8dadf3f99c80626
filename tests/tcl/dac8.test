package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
foreach part {order leaf tiler sites bias netlist dac8} {
    source [file join $repo tcl wastile $part.tcl]
}

# MAGIC STUBS
# Each painted rectangle is recorded as {layer x0 y0 x1 y1} in nm.
set painted {}
proc ::box {args} {
    if {[lindex $args 0] eq "values" && [llength $args] == 5} {
        set ::box_now [lrange $args 1 end]
    }
}
proc ::paint {layer} {
    set corners {}
    foreach value $::box_now {
        lappend corners [expr {int(round([string trimright $value um] * 1000))}]
    }
    lappend ::painted [list $layer {*}$corners]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# SITE LIST
test dac8-1.1 {the site list passes the tiler's checks with 45 sites and 8 routed joins} {
    set table [wastile::check_sites 7 7 [wastile::dac8_sites] [wastile::bias_gates]]
    list [dict size $table] [llength [wastile::chain_links $table]]
} {45 8}

test dac8-1.2 {unary cell i sits at the centroid map's place of index i} {
    set table [wastile::check_sites 7 7 [wastile::dac8_sites] [wastile::bias_gates]]
    set wrong {}
    foreach entry [wastile::order_map 7 7 centroid] {
        lassign $entry i row col
        if {$i >= 15} {
            continue
        }
        lassign [dict get $table $row,$col] kind nets
        if {$kind ne "stack_top" || [dict get $nets SWP] ne "SWP_$i" || [dict get $nets VB] ne "VB1"
            || [dict get $nets S] ne "VSS"} {
            lappend wrong $i
        }
    }
    set wrong
} {}

test dac8-1.3 {each stack is point-symmetric about the centre, on its own gate line, as deep as its weight} {
    set result {}
    dict for {cell stack} $wastile::dac8_stacks {
        lassign $stack depth places
        set mirrored [lsort [lmap place $places {list [expr {6 - [lindex $place 0]}] [expr {6 - [lindex $place 1]}]}]]
        lappend result $cell $depth [expr {$mirrored eq [lsort $places]}]
    }
    set result
} {15 16 1 16 8 1 17 4 1 18 2 1}

test dac8-1.4 {the stack of cell k ends in a stack top switched by SWP_k on VB of its depth} {
    set table [wastile::check_sites 7 7 [wastile::dac8_sites] [wastile::bias_gates]]
    set result {}
    dict for {cell stack} $wastile::dac8_stacks {
        lassign $stack depth places
        lassign [lindex $places end] row col
        lassign [dict get $table $row,$col] kind nets
        lappend result [list $kind [dict get $nets SWP] [dict get $nets VB]]
    }
    set result
} {{stack_top SWP_15 VB16} {stack_top SWP_16 VB8} {stack_top SWP_17 VB4} {stack_top SWP_18 VB2}}

test dac8-1.5 {the four dummies include the centre} {
    set table [wastile::check_sites 7 7 [wastile::dac8_sites] [wastile::bias_gates]]
    set empty {}
    for {set r 0} {$r < 7} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            if {![dict exists $table $r,$c]} {
                lappend empty $r,$c
            }
        }
    }
    set empty
} {0,5 3,3 6,1 6,4}

test dac8-1.6 {a stack listed short of its depth is refused} {
    set saved $wastile::dac8_stacks
    dict set wastile::dac8_stacks 18 {2 {{3 1}}}
    set message [error_of {wastile::dac8_sites}]
    set wastile::dac8_stacks $saved
    set message
} {the stack of cell 18 lists 1 tiles for depth 2}

# SWITCH CHANNEL
proc strip_pin {x} {
    return [list m3 [expr {$x - 150}] 0 [expr {$x + 150}] 400]
}
proc array_pin {x} {
    return [list m2 [expr {$x - 150}] -5000 [expr {$x + 150}] -4600]
}

test dac8-2.1 {runs that overlap take separate tracks and a disjoint run shares the lowest} {
    set strip [dict create SWP\[0\] [strip_pin 0] SWP\[1\] [strip_pin 5000] SWP\[2\] [strip_pin 50000]]
    set array [dict create SWP_0 [array_pin 10000] SWP_1 [array_pin 12000] SWP_2 [array_pin 40000]]
    lassign [wastile::channel_tracks 0 0 $strip $array {SWP 0 SWP 1 SWP 2}] tracks count
    list [dict get $tracks SWP\[0\]] [dict get $tracks SWP\[1\]] [dict get $tracks SWP\[2\]] $count
} {0 1 0 2}

test dac8-2.2 {a strip pin beside another net's array pin puts the strip net's track lower} {
    # without the constraint SWP[0] would take track 0 and SWP[1] track 1
    set strip [dict create SWP\[0\] [strip_pin 0] SWP\[1\] [strip_pin 20400]]
    set array [dict create SWP_0 [array_pin 20000] SWP_1 [array_pin 3000]]
    lassign [wastile::channel_tracks 0 0 $strip $array {SWP 0 SWP 1}] tracks count
    list [dict get $tracks SWP\[0\]] [dict get $tracks SWP\[1\]]
} {1 0}

test dac8-2.3 {a pin just outside the clearance sets no order} {
    set strip [dict create SWP\[0\] [strip_pin 0] SWP\[1\] [strip_pin 21000]]
    set array [dict create SWP_0 [array_pin 20000] SWP_1 [array_pin 3000]]
    lassign [wastile::channel_tracks 0 0 $strip $array {SWP 0 SWP 1}] tracks count
    list [dict get $tracks SWP\[0\]] [dict get $tracks SWP\[1\]]
} {0 1}

test dac8-2.4 {constraints that form a cycle are refused} {
    set strip [dict create SWP\[0\] [strip_pin 0] SWP\[1\] [strip_pin 20000]]
    set array [dict create SWP_0 [array_pin 20000] SWP_1 [array_pin 0]]
    error_of {wastile::channel_tracks 0 0 $strip $array {SWP 0 SWP 1}}
} {the switch channel's vertical constraints form a cycle among SWP[0] SWP[1]}

test dac8-2.5 {a switch line's metal 3 starts at its strip pin's top and ends at the channel's foot} {
    set ::painted {}
    set strip [dict create SWP\[0\] [strip_pin 0]]
    set array [dict create SWP_0 [array_pin 20000]]
    lassign [wastile::channel_tracks 0 0 $strip $array {SWP 0}] tracks count
    wastile::dac8_channel 0 0 20000 1000 $strip $array $tracks
    set spans {}
    foreach shape $::painted {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "m3" && $x0 < 0 && $x1 > 0} {
            lappend spans [list $y0 $y1]
        }
    }
    list [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]] [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
} {400 2185}

test dac8-3.1 {the converter's ports} {
    join [wastile::dac8_ports]
} {D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK IREF OUTP OUTN VDD VSS}

cleanupTests
