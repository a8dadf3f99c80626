package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
foreach part {order leaf tiler netlist} {
    source [file join $repo tcl wastile $part.tcl]
}

# MAGIC STUBS
# Every Magic command the tiler could reach only counts its calls, so a
# refused call can be shown to have drawn and written nothing.
set magic_calls 0
foreach command {box paint load select erase getcell label port save gds cellname property addpath} {
    proc ::$command {args} {
        incr ::magic_calls
    }
}

proc refusal {arguments} {
    set ::magic_calls 0
    set build [makeDirectory refused_build]
    file delete -force $build
    set failed [catch {wastile::array {*}$arguments -build $build -root $::repo} message]
    set written [file exists $build]
    return [list $failed $::magic_calls $written $message]
}

# REFUSALS
test tiler-1.1 {rows 17 is refused before anything is drawn or written} {
    lrange [refusal {-rows 17 -cols 4 -name big}] 0 2
} {1 0 0}
test tiler-1.2 {the message names the value and the limit} {
    lindex [refusal {-rows 4 -cols 1 -name small}] 3
} {cols 1 is outside 2 to 16}
test tiler-1.3 {the kit nokit is refused} {
    lrange [refusal {-rows 4 -cols 4 -kit nokit -name other}] 0 2
} {1 0 0}
test tiler-1.3b {the kit message names the kit} {
    string match "*nokit*sky130*" [lindex [refusal {-rows 4 -cols 4 -kit nokit -name other}] 3]
} 1
test tiler-1.4 {an unknown order is refused} {
    lrange [refusal {-rows 4 -cols 4 -order spiral -name other}] 0 2
} {1 0 0}
test tiler-1.5 {an unknown variant is refused} {
    lrange [refusal {-rows 4 -cols 4 -variant unit_triple -name other}] 0 2
} {1 0 0}
test tiler-1.6 {a missing size is refused} {
    lrange [refusal {-rows 4 -name other}] 0 2
} {1 0 0}
test tiler-1.7 {an unknown option is refused} {
    lrange [refusal {-rows 4 -cols 4 -name other -mirror 1}] 0 2
} {1 0 0}
test tiler-1.8 {a name that is no cell name is refused} {
    lrange [refusal {-rows 4 -cols 4 -name {two words}}] 0 2
} {1 0 0}

# GEOMETRY
test tiler-2.1 {every track lies inside the tile, right of the source} {
    set bad {}
    foreach variant {unit unit_cascode} {
        set g [wastile::geometry $variant]
        for {set k 0} {$k < [dict get $g tracks]} {incr k} {
            set x [wastile::track_x $g $k]
            set half [expr {[dict get $g track_width] / 2}]
            if {$x - $half < [dict get $g channel_x0] || $x + $half > [dict get $g width]} {
                lappend bad $variant $k
            }
        }
    }
    set bad
} {}
test tiler-2.2 {the routes of 16 rows fit the tracks of one column} {
    set g [wastile::geometry unit]
    set largest 0
    foreach route [wastile::switch_route 16] {
        set largest [expr {max($largest, 2 * [lindex $route 2] + 1)}]
    }
    expr {$largest < [dict get $g tracks]}
} 1
test tiler-2.3 {every coordinate lies on the 5 nm grid} {
    set bad {}
    foreach variant {unit unit_cascode} {
        dict for {key value} [wastile::geometry $variant] {
            if {$key ni {fingers tracks} && [string is integer -strict $value] && $value % 5 != 0} {
                lappend bad $variant $key
            }
        }
    }
    set bad
} {}
test tiler-2.4 {a coordinate off the grid is refused} -body {
    wastile::nm 1234
} -returnCodes error -result {coordinate 1234 nm is off the 5 nm grid}

# LEAF NETLISTS
proc leaf_device {cell name} {
    set handle [open [file join $::repo cells $cell.spice]]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            regexp {L=([0-9.]+)} $line -> length
            regexp {W=([0-9.]+)} $line -> width
            regexp {m=([0-9]+)} $line -> multiplier
            return [list [expr {round($width * $multiplier * 1000)}] [expr {round($length * 1000)}]]
        }
    }
    error "$name not found in $cell"
}
test tiler-3.1 {the source of each leaf netlist has the drawn size} {
    set sizes $wastile::sizes
    set drawn [list [dict get $sizes source_width] [dict get $sizes source_length]]
    list [expr {[leaf_device wastile_unit XMS] eq $drawn}] \
        [expr {[leaf_device wastile_unit_cascode XMS] eq $drawn}] \
        [expr {[leaf_device wastile_unit_dummy XMS] eq $drawn}]
} {1 1 1}
test tiler-3.2 {each steering device has the drawn size} {
    set sizes $wastile::sizes
    set drawn [list [dict get $sizes switch_width] [dict get $sizes switch_length]]
    list [expr {[leaf_device wastile_unit XMP] eq $drawn}] [expr {[leaf_device wastile_unit XMN] eq $drawn}]
} {1 1}
test tiler-3.3 {the cascode has the drawn size} {
    set sizes $wastile::sizes
    expr {[leaf_device wastile_unit_cascode XMC] eq [list [dict get $sizes cascode_width] [dict get $sizes cascode_length]]}
} 1

# NETLIST WRITER
proc written_netlist {rows cols variant} {
    set path [makeFile {} netlist_$rows$cols.spice]
    set map [wastile::order_map $rows $cols centroid]
    wastile::write_netlist $path top $variant $rows $cols $map $::repo
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
test tiler-4.1 {a 3x3 netlist has 9 active cells and 16 dummies} {
    set text [written_netlist 3 3 unit]
    list [regexp -all -line {^Xr[0-9]+c[0-9]+ .* wastile_unit$} $text] \
        [regexp -all -line {^Xd[0-9_]+ VSS wastile_unit_dummy$} $text]
} {9 16}
test tiler-4.2 {every switching index is a port and drives one cell} {
    set text [written_netlist 3 3 unit]
    regexp -line {^\.subckt top (.*)$} $text -> ports
    set bad {}
    for {set i 0} {$i < 9} {incr i} {
        if {"SWP\[$i\]" ni $ports || "SWN\[$i\]" ni $ports} {
            lappend bad $i
        }
        if {[regexp -all -line "^Xr.* SWP\\\[$i\\\] SWN\\\[$i\\\] wastile_unit\$" $text] != 1} {
            lappend bad $i
        }
    }
    set bad
} {}
test tiler-4.3 {the cascode netlist carries VCAS} {
    set text [written_netlist 2 2 unit_cascode]
    regexp -line {^\.subckt top OUTP OUTN VB VCAS VSS SWP\[0\]} $text
} 1
test tiler-4.4 {a missing leaf netlist fails} -body {
    wastile::read_leaf [makeDirectory empty_root] wastile_unit
} -returnCodes error -match glob -result {leaf netlist * is missing}

cleanupTests
