package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
foreach part {order leaf tiler sites bias netlist} {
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
foreach command {load select erase getcell label port save gds cellname units} {
    proc ::$command {args} {}
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set gates {VB1 VB2 VB4 VB8 VB16}

proc top_site {row col gate source} {
    return [list $row $col stack_top [list OUTP P$col OUTN N$col VB $gate S $source SWP SP$col SWN SN$col]]
}

proc middle_site {row col gate source drain} {
    return [list $row $col stack_tile [list OUTP P$col OUTN N$col VB $gate S $source D $drain]]
}

# SITE LISTS
test sites-1.1 {a two-deep stack and a unary source pass} {
    set sites [list [top_site 0 0 VB1 VSS] [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    dict size [wastile::check_sites 2 2 $sites $gates]
} 3

test sites-1.2 {a site outside the interior is refused} {
    error_of {wastile::check_sites 2 2 [list [top_site 2 0 VB1 VSS]] $gates}
} {site 2,0 is outside the 2 x 2 interior}

test sites-1.3 {a site listed twice is refused} {
    error_of {wastile::check_sites 2 2 [list [top_site 0 0 VB1 VSS] [top_site 0 0 VB2 VSS]] $gates}
} {site 0,0 is listed twice}

test sites-1.4 {an unknown kind is refused} {
    error_of {wastile::check_sites 2 2 [list {0 0 cascode {VB VB1}}] $gates}
} {site 0,0 has kind cascode; use stack_top or stack_tile}

test sites-1.5 {a missing net is refused} {
    error_of {wastile::check_sites 2 2 [list {0 0 stack_top {OUTP P OUTN N VB VB1 S VSS SWP A}}] $gates}
} {site 0,0 (stack_top) names OUTN OUTP S SWP VB; it needs OUTN OUTP S SWN SWP VB}

test sites-1.6 {a gate that is no gate line is refused} {
    error_of {wastile::check_sites 2 2 [list [top_site 0 0 VB3 VSS]] $gates}
} {site 0,0: gate VB3 is not one of the gate lines VB1 VB2 VB4 VB8 VB16}

test sites-1.7 {a source that no tile below drives is refused} {
    error_of {wastile::check_sites 2 2 [list [top_site 1 0 VB2 n0]] $gates}
} {site 1,0 takes its source n0, but no stack_tile drives it}

test sites-1.8 {a drain that no site takes is refused} {
    error_of {wastile::check_sites 2 2 [list [middle_site 0 0 VB2 VSS n0] [top_site 1 0 VB2 n1]] $gates}
} {site 0,0 drives n0, but no site takes it}

test sites-1.9 {a drain with nothing above is refused} {
    error_of {wastile::check_sites 2 2 [list [middle_site 1 0 VB2 VSS n0]] $gates}
} {site 1,0 drives n0, but no site takes it}

test sites-1.10 {a switch net used twice is refused} {
    set a [list 0 0 stack_top {OUTP P OUTN N VB VB1 S VSS SWP SW SWN SN0}]
    set b [list 0 1 stack_top {OUTP P OUTN N VB VB1 S VSS SWP SW SWN SN1}]
    error_of {wastile::check_sites 2 2 [list $a $b] $gates}
} {switch net SW is used more than once; each switch line is its own pin}

test sites-1.11 {a switch net that is also a gate line is refused} {
    set a [list 0 0 stack_top {OUTP P OUTN N VB VB1 S VSS SWP VB2 SWN SN0}]
    error_of {wastile::check_sites 2 2 [list $a] $gates}
} {switch net VB2 is used more than once; each switch line is its own pin}

test sites-1.12 {six gate lines are refused} {
    error_of {wastile::check_sites 2 2 [list [top_site 0 0 VB1 VSS]] {VB1 VB2 VB4 VB8 VB16 VB32}}
} {gates VB1 VB2 VB4 VB8 VB16 VB32 must name 1 to 5 gate lines}

test sites-1.13 {an empty site list is refused} {
    error_of {wastile::check_sites 2 2 {} $gates}
} {the site list is empty}

test sites-1.14 {a net name with a space is refused} {
    error_of {wastile::check_sites 2 2 [list {0 0 stack_top {OUTP {P 1} OUTN N VB VB1 S VSS SWP A SWN B}}] $gates}
} {site 0,0: OUTP net P 1 is not a net name}

test sites-1.15 {a chain may join sites that are not stacked, and the join is routed} {
    set sites [list [middle_site 0 0 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    set table [wastile::check_sites 2 2 $sites $gates]
    wastile::chain_links $table
} {{n0 0,0 1,1}}

test sites-1.16 {a join to the site above is not routed} {
    set sites [list [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    wastile::chain_links [wastile::check_sites 2 2 $sites $gates]
} {}

test sites-1.17 {a chain net driven by two tiles is refused} {
    set sites [list [middle_site 0 0 VB2 VSS n0] [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    error_of {wastile::check_sites 2 2 $sites $gates}
} {chain net n0 is driven by sites 0,0 and 0,1}

test sites-1.18 {a chain net taken by two sites is refused} {
    set sites [list [middle_site 0 0 VB2 VSS n0] [top_site 1 0 VB2 n0] [top_site 1 1 VB2 n0]]
    error_of {wastile::check_sites 2 2 $sites $gates}
} {chain net n0 is taken by sites 1,0 and 1,1}

test sites-1.19 {tiles that drive each other in a loop are refused} {
    set sites [list [middle_site 0 0 VB2 n1 n0] [middle_site 1 0 VB2 n0 n1] [top_site 1 1 VB1 VSS]]
    error_of {wastile::check_sites 2 2 $sites $gates}
} {site 0,0 lies on a chain that ends in no stack_top}

test sites-1.20 {a drain on a gate line is refused} {
    error_of {wastile::check_sites 2 2 [list [middle_site 0 0 VB2 VSS VB4] [top_site 1 0 VB2 VB4]] $gates}
} {site 0,0 drives VB4, which is no chain net}

# OUTPUT EXITS
test sites-2.1 {each column's outputs leave from its lowest site} {
    set table [wastile::check_sites 2 2 [list [top_site 0 0 VB1 VSS] [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]] $gates]
    set exits [wastile::output_exits 2 2 $table $gates]
    lsort -stride 2 $exits
} {N0 {0 0 OUTN} N1 {0 1 OUTN} P0 {0 0 OUTP} P1 {0 1 OUTP}}

test sites-2.2 {a net in two pieces is refused} {
    set a [list 0 0 stack_top {OUTP P OUTN N0 VB VB1 S VSS SWP A0 SWN B0}]
    set b [list 1 1 stack_top {OUTP P OUTN N1 VB VB1 S VSS SWP A1 SWN B1}]
    set table [wastile::check_sites 2 2 [list $a $b] $gates]
    error_of {wastile::output_exits 2 2 $table $gates}
} {output net P lies in 2 pieces that no shared edge joins}

test sites-2.3 {a net above another site's net cannot leave} {
    set a [list 0 0 stack_top {OUTP P0 OUTN N0 VB VB1 S VSS SWP A0 SWN B0}]
    set b [list 1 0 stack_top {OUTP P1 OUTN N1 VB VB1 S VSS SWP A1 SWN B1}]
    set table [wastile::check_sites 2 2 [list $a $b] $gates]
    error_of {wastile::output_exits 2 2 $table $gates}
} {output net P1 has no site with only dummies below it, so it cannot reach the bottom edge}

test sites-2.4 {outputs on gate lines need no exit} {
    set table [wastile::check_sites 2 2 [list {0 0 stack_top {OUTP VB1 OUTN VB1 VB VB1 S VSS SWP A SWN B}}] $gates]
    wastile::output_exits 2 2 $table $gates
} {}

test sites-2.5 {OUTP and OUTN on one net that is no gate line are refused} {
    set table [wastile::check_sites 2 2 [list {0 0 stack_top {OUTP P OUTN P VB VB1 S VSS SWP A SWN B}}] $gates]
    error_of {wastile::output_exits 2 2 $table $gates}
} {site 0,0 has OUTP and OUTN on one net P; only a gate line may join them}

test sites-2.6 {neighbours on one net share one exit} {
    set a [list 0 0 stack_top {OUTP P OUTN N VB VB1 S VSS SWP A0 SWN B0}]
    set b [list 0 1 stack_top {OUTP P OUTN N VB VB1 S VSS SWP A1 SWN B1}]
    set table [wastile::check_sites 2 2 [list $a $b] $gates]
    lsort -stride 2 [wastile::output_exits 2 2 $table $gates]
} {N {0 0 OUTN} P {0 0 OUTP}}

# SITE LISTS OF THE BIAS BLOCK AND ITS TEST STRUCTURE
test sites-3.1 {the test array holds 31 tiles, 5 of them with a working pair} {
    set table [wastile::check_sites 16 5 [wastile::check_array_sites] $gates]
    set tops 0
    dict for {place entry} $table {
        if {[lindex $entry 0] eq "stack_top"} {
            incr tops
        }
    }
    list [dict size $table] $tops
} {31 5}

test sites-3.2 {each column of the test array is one stack of its depth on its own gate line} {
    set table [wastile::check_sites 16 5 [wastile::check_array_sites] $gates]
    set columns {}
    foreach col {0 1 2 3 4} {
        set depth 0
        set gate {}
        dict for {place entry} $table {
            lassign [split $place ,] row c
            if {$c == $col} {
                incr depth
                lappend gate [dict get [lindex $entry 1] VB]
            }
        }
        lappend columns [list $depth [lsort -unique $gate]]
    }
    set columns
} {{1 VB1} {2 VB2} {4 VB4} {8 VB8} {16 VB16}}

test sites-3.3 {the replicas fold into two columns and hold 31 tiles} {
    set table [wastile::check_sites 16 2 [wastile::replica_sites] $gates]
    list [dict size $table] [dict exists $table 15,1] [lindex [dict get $table 14,1] 1]
} {31 0 {OUTP VB1 OUTN VB1 VB VB1 S VSS SWP RSWP1 SWN RSWN1}}

test sites-3.4 {stacked replicas do not join across their boundary} {
    set table [wastile::check_sites 16 2 [wastile::replica_sites] $gates]
    list [dict get [lindex [dict get $table 7,1] 1] OUTP] [dict get [lindex [dict get $table 8,1] 1] S]
} {VB8 VSS}

# NETLIST
test sites-4.1 {the site netlist lists gates, outputs, switches and VSS as ports} {
    set sites [list [top_site 0 0 VB1 VSS] [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    set table [wastile::check_sites 2 2 $sites $gates]
    set exits [wastile::output_exits 2 2 $table $gates]
    wastile::site_ports_of $table $gates $exits
} {VB1 VB2 VB4 VB8 VB16 N0 N1 P0 P1 SP0 SN0 SP1 SN1 VSS}

test sites-4.2 {every interior place is a site or a dummy, and the ring is dummies} {
    set sites [list [top_site 0 0 VB1 VSS] [middle_site 0 1 VB2 VSS n0] [top_site 1 1 VB2 n0]]
    set table [wastile::check_sites 2 2 $sites $gates]
    set exits [wastile::output_exits 2 2 $table $gates]
    set path [makeFile {} sites_netlist.spice]
    wastile::write_site_netlist $path test_sites 2 2 $table $gates $exits $repo
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split $text "\n"]
    list [llength [lsearch -all -regexp $lines {^Xd[0-9]+_[0-9]+ VSS wastile_site_dummy$}]] \
        [lsearch -inline -regexp $lines {^Xr0c1 }] [lsearch -inline -regexp $lines {^Xr1c1 }]
} {13 {Xr0c1 P1 N1 n0 VB2 VSS VSS wastile_stack_tile} {Xr1c1 P1 N1 VB2 n0 VSS SP1 SN1 wastile_stack_top}}

# TILER OPTIONS
test sites-5.1 {gate lines without a site list are refused} {
    error_of {wastile::array -rows 2 -cols 2 -name a -gates {VB1}}
} {option -gates needs a site list}

test sites-5.2 {a site list on the cascode variant is refused} {
    error_of {wastile::array -rows 2 -cols 2 -name a -variant unit_cascode -gates {VB1} -sites [list [top_site 0 0 VB1 VSS]]}
} {sites use the unit's geometry; variant unit_cascode has no site tiles}

test sites-5.3 {a kit that is not on this machine is refused} {
    error_of {wastile::array -rows 2 -cols 2 -name a -kit nokit -gates {VB1} -sites [list [top_site 0 0 VB1 VSS]]}
} {kit nokit is not supported; only sky130}

test sites-5.4 {the bias block refuses a kit that is not on this machine} {
    error_of {wastile::bias -kit nokit}
} {kit nokit is not supported; only sky130}

test sites-5.5 {an unknown route of the switch tracks is refused} {
    error_of {wastile::array -rows 2 -cols 2 -name a -gates {VB1} -route up -sites [list [top_site 0 0 VB1 VSS]]}
} {route up is unknown; use split or down}

test sites-5.6 {nine rows cannot all route down in a tile's 16 tracks} {
    error_of {wastile::site_routes [wastile::geometry unit] 9 down}
} {route down needs 18 channel tracks; a tile has 16}

test sites-5.7 {eight rows all route down, row r on tracks 2r and 2r + 1} {
    lrange [wastile::site_routes [wastile::geometry unit] 8 down] 6 7
} {{6 down 6} {7 down 7}}

# DRAWN TILES
proc shapes_of {site} {
    set ::painted {}
    wastile::draw_tile t unit 0 $site
    return $::painted
}

proc touching {shapes layer x y} {
    set found 0
    foreach shape $shapes {
        lassign $shape l x0 y0 x1 y1
        if {$l eq $layer && $x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
            incr found
        }
    }
    return $found
}

test sites-6.1 {a stack tile's drain strap starts at its tail bus and a stack top has none} {
    set g [wastile::geometry unit]
    set x [dict get $g chain_x]
    set y [expr {[dict get $g height] - 500}]
    list [touching [shapes_of stack_tile] m2 $x $y] [touching [shapes_of stack_top] m2 $x $y]
} {1 0}

test sites-6.2 {a chained source does not reach the VSS rail on metal 1} {
    set g [wastile::geometry unit]
    set y [expr {([dict get $g vss_y0] + [dict get $g vss_y1]) / 2}]
    set x [expr {[dict get $g source_x0] + [dict get $g sd] / 2}]
    list [touching [shapes_of stack_top] m1 $x 1000] [touching [shapes_of ""] m1 $x 1000]
} {0 1}

test sites-6.3 {a site dummy draws the gate lines and no rail} {
    set shapes [shapes_of dummy]
    list [llength [lsearch -all -index 0 $shapes m4]] [llength [lsearch -all -index 0 $shapes m3]]
} {5 0}

test sites-6.4 {site rails stop short of both edges} {
    set g [wastile::geometry unit]
    set y [expr {([dict get $g outp_y0] + [dict get $g outp_y1]) / 2}]
    set shapes [shapes_of stack_top]
    list [touching $shapes m3 0 $y] [touching $shapes m3 [dict get $g width] $y] [touching $shapes m3 1000 $y]
} {0 0 1}

test sites-6.5 {an unknown site tile is refused} {
    error_of {wastile::draw_tile t unit 0 cascode}
} {site tile cascode is unknown; use stack_top, stack_tile or dummy}

# DRAWN ARRAYS
proc drawn_array {rows cols sites} {
    set ::painted {}
    set build [makeDirectory sites_build]
    rename wastile::save_cell saved_save_cell
    proc wastile::save_cell {cell folder} {}
    set failed [catch {wastile::array -rows $rows -cols $cols -name drawn -gates $::gates -sites $sites \
        -build $build -root $::repo} message]
    rename wastile::save_cell {}
    rename saved_save_cell wastile::save_cell
    if {$failed} {
        error $message
    }
    return $::painted
}

test sites-7.1 {neighbours in a row above the first share their output rail in that row} {
    set g [wastile::geometry unit]
    set shapes [drawn_array 2 2 [list \
        [list 1 0 stack_top {OUTP P OUTN N VB VB1 S VSS SWP SP0 SWN SN0}] \
        [list 1 1 stack_top {OUTP P OUTN N VB VB1 S VSS SWP SP1 SWN SN1}]]]
    set x [expr {2 * [dict get $g width]}]
    set y [expr {([dict get $g outp_y0] + [dict get $g outp_y1]) / 2}]
    list [touching $shapes m3 $x [expr {2 * [dict get $g height] + $y}]] \
        [touching $shapes m3 $x [expr {[dict get $g height] + $y}]] [touching $shapes m3 $x $y]
} {1 0 0}

test sites-7.2 {a routed join rises on metal 4 over the driving column's channel between its two heights} {
    set g [wastile::geometry unit]
    set shapes [drawn_array 2 2 [list [middle_site 0 0 VB2 VSS n0] [top_site 1 1 VB2 n0]]]
    set x [expr {[dict get $g width] + $wastile::link_x0}]
    set y0 [expr {[dict get $g height] + $wastile::link_y0}]
    set y1 [expr {2 * [dict get $g height] + $wastile::link_y0}]
    list [touching $shapes m4 $x $y0] [touching $shapes m4 $x $y1] \
        [touching $shapes via3 $x $y0] [touching $shapes via3 $x $y1]
} {1 1 1 1}

test sites-7.3 {a routed join within one row stays on metal 3 between the chain straps} {
    set g [wastile::geometry unit]
    set shapes [drawn_array 2 3 [list [middle_site 0 0 VB2 VSS n0] [top_site 0 2 VB2 n0]]]
    set W [dict get $g width]
    set y [expr {[dict get $g height] + $wastile::link_y0}]
    set x [expr {2 * $W + [dict get $g chain_x]}]
    list [touching $shapes m3 $x $y] [touching $shapes m4 [expr {$W + $wastile::link_x0}] $y] \
        [touching $shapes via2 [expr {$W + [dict get $g chain_x]}] $y] [touching $shapes via2 [expr {3 * $W + [dict get $g chain_x]}] $y]
} {1 0 1 1}

test sites-7.4 {no join is drawn to the site above when it does not take the drain} {
    set g [wastile::geometry unit]
    set shapes [drawn_array 2 2 [list [middle_site 0 0 VB2 VSS n0] [top_site 1 0 VB1 VSS] [top_site 1 1 VB2 n0]]]
    set x [expr {[dict get $g width] + [dict get $g chain_x]}]
    touching $shapes m2 $x [expr {2 * [dict get $g height]}]
} 0

cleanupTests
