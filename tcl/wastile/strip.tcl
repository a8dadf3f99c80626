namespace eval wastile {
    # gate columns of each leaf of the strip, {pdevice ndevice} each
    variable strip_leaves [dict create \
        wastile_clock_buffer {
            {{XP0 XN0} {XP1 XN1} {XP2 XN2} {XP3 XN3} {XP4 XN4} {XP5 XN5} {XP6 XN6} {XP7 XN7} {XP8 XN8} {XP9 XN9} {XP10 XN10} {XP11 XN11} {XP12 XN12} {XP13 XN13} {XP14 XN14} {XP15 XN15} {XP16 XN16} {XP17 XN17} {XP18 XN18} {XP19 XN19} {XP20 XN20} {XP21 XN21} {XP22 XN22} {XP23 XN23} {XP24 XN24} {XP25 XN25} {XP26 XN26} {XP27 XN27} {XP28 XN28} {XP29 XN29} {XP30 XN30} {XP31 XN31} {XP32 XN32} {XP33 XN33}}
        } \
        wastile_latch {
            {{XPE1 XNE1} {XPE2 XNE2}}
            {{XPQa -} {XPQb -} {XPQc -} {XPQd -} {XPQe -} {XPQf -} {XPQg XNQ} {- XNQ2}}
            {{XPS XNS} {XPS2 XNS2}}
            {{XPR2 XNR2} {XPR XNR}}
            {{XPBa -} {XPBb -} {XPBc -} {XPBd -} {XPBe -} {XPBf -} {XPBg XNB} {- XNB2}}
            {{XPF1 XNF1} {XPF2 XNF2}}
            {{XPQ2 -} {XPB2 -}}
        } \
        wastile_flop {
            {{XPI1 XNI1} {XPF1 XNF1}}
            {{XPT1 -} {XPT2 XNT1} {- XNT2}}
            {{XPK XNK}}
            {{XPT4 -} {XPT3 XNT4} {- XNT3}}
            {{XPF2 XNF2}}
            {{XPI2a XNI2} {XPI2b -}}
        } \
        wastile_cell_logic {
            {{XPA XNA} {XPB XNB} {XPC XNC}}
            {{XPI XNI}}
        } \
        wastile_decoder {
            {{XP1 XN1} {XP2 XN2}}
            {{XP3a XN3} {XP3b -}}
            {{XP4 XN4}}
            {{XP5a XN5} {XP5b -}}
            {{XP6 XN6} {XP7 XN7}}
            {{XP8a XN8} {XP8b -}}
        } \
        wastile_delay {
            {{XP1 XN1}}
            {{XP2 XN2}}
        }]
    variable channel_pitch 600
}

# LEAVES
proc wastile::strip_leaf_cells {build root} {
    variable strip_leaves
    file mkdir $build/mag $build/gds
    set shapes [dict create]
    dict for {cell groups} $strip_leaves {
        dict set shapes $cell [draw_row_cell $cell $root $groups]
        select top cell
        save_cell $cell $build/mag
        gds write $build/gds/$cell.gds
    }
    return $shapes
}

# CONNECTIVITY
# Instances in placement order, each with its leaf and its port -> net map.
proc wastile::strip_instances {} {
    set row {VDD T1 T2 T3 VSS}
    set column {C0 C1 C2 VSS}
    set instances {}
    lappend instances [list Xclock wastile_clock_buffer {CLK CLK CKB CKB}]
    # each register bit sits beside the gates that its output drives
    for {set k 7} {$k >= 4} {incr k -1} {
        lappend instances [list Xreg$k wastile_flop [list D D\[$k\] CKB CKB Q Q$k]]
    }
    lappend instances [list Xrow wastile_decoder {A Q7 B Q6 Y1 T1 Y2 T2 Y3 T3}]
    lappend instances [list Xcolumn wastile_decoder {A Q5 B Q4 Y1 C0 Y2 C1 Y3 C2}]
    for {set i 0} {$i < 15} {incr i} {
        set r [expr {$i / 4}]
        set c [expr {$i % 4}]
        lappend instances [list Xlogic$i wastile_cell_logic [list \
            TA [lindex $row [expr {$r + 1}]] TB [lindex $row $r] C [lindex $column $c] ON ON$i ONB ONB$i]]
        lappend instances [list Xlatch$i wastile_latch [list \
            D ON$i DB ONB$i CKB CKB SWP SWP\[$i\] SWN SWN\[$i\]]]
    }
    for {set k 0} {$k < 4} {incr k} {
        set i [expr {15 + $k}]
        lappend instances [list Xreg$k wastile_flop [list D D\[$k\] CKB CKB Q Q$k]]
        lappend instances [list Xdelay$k wastile_delay [list A Q$k Y ON$i YB ONB$i]]
        lappend instances [list Xlatch$i wastile_latch [list \
            D ON$i DB ONB$i CKB CKB SWP SWP\[$i\] SWN SWN\[$i\]]]
    }
    return $instances
}

proc wastile::strip_ports {} {
    set ports {}
    for {set k 0} {$k < 8} {incr k} {
        lappend ports D\[$k\]
    }
    lappend ports CLK
    foreach side {SWP SWN} {
        for {set i 0} {$i < 19} {incr i} {
            lappend ports $side\[$i\]
        }
    }
    return [concat $ports VDD VSS]
}

# STRIP
proc wastile::strip {args} {
    variable channel_pitch
    set options [dict create -name dac8_strip -build build -root . -kit sky130]
    foreach {key value} $args {
        if {$key ni {-name -build -root -kit}} {
            error "option $key is unknown; use -name -build -root -kit"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-kit} ne "sky130"} {
        error "kit ${-kit} is not supported; the strip is drawn for sky130 only"
    }
    set name ${-name}
    set build ${-build}
    foreach folder {mag gds spice} {
        file mkdir $build/$folder
    }
    set shapes [strip_leaf_cells $build ${-root}]
    set ports [strip_ports]
    set instances [strip_instances]
    variable riser_xs {}

    load $name -silent
    select top cell
    erase *

    # leaves side by side, and the pins they bring
    set x 0
    set H 0
    set nets [dict create]
    foreach instance $instances {
        lassign $instance label cell connections
        set shape [dict get $shapes $cell]
        place $cell $x 0
        set H [dict get $shape height]
        dict for {port net} $connections {
            if {![dict exists $shape pins $port]} {
                error "leaf $cell has no pin $port"
            }
            lassign [dict get $shape pins $port] px py
            dict lappend nets $net [list [expr {$x + $px}] $py]
        }
        foreach port [dict get $shape ports] {
            if {$port ni {VDD VSS} && ![dict exists $connections $port]} {
                error "port $port of $label is not connected"
            }
        }
        set x [expr {$x + [dict get $shape width]}]
    }
    set W $x
    set rail [dict get [row_cell_geometry] rail]

    # ties to the rails at the left end
    set tie_x [dict create VDD -1350 VSS -2250]
    set tie_y [dict create VDD [expr {$H - $rail / 2}] VSS [expr {$rail / 2}]]
    rect m1 -3000 0 0 $rail
    rect m1 -3000 [expr {$H - $rail}] 0 $H

    # channel tracks, left-edge first fit
    set routed {}
    dict for {net points} $nets {
        if {$net in {VDD VSS}} {
            lappend points [list [dict get $tie_x $net] [dict get $tie_y $net]]
            dict set nets $net $points
        } elseif {$net in $ports} {
            if {[llength $points] != 1} {
                error "strip port $net reaches [llength $points] leaf pins, not one"
            }
            continue
        } elseif {[llength $points] < 2} {
            error "strip net $net reaches one leaf pin only"
        }
        set xs [lmap point $points {lindex $point 0}]
        lappend routed [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set track_ends {}
    set track_of [dict create]
    set clock {}
    foreach entry [lsort -integer -index 1 $routed] {
        lassign $entry net x0 x1
        if {$net eq "CKB"} {
            set clock $entry
            continue
        }
        set k 0
        while {$k < [llength $track_ends] && [lindex $track_ends $k] + 600 > $x0 - 200} {
            incr k
        }
        if {$k == [llength $track_ends]} {
            lappend track_ends $x1
        } else {
            lset track_ends $k $x1
        }
        dict set track_of $net $k
        set ty [expr {$H + 600 + $k * $channel_pitch}]
        rect m2 [expr {$x0 - 200}] [expr {$ty - 150}] [expr {$x1 + 200}] [expr {$ty + 150}]
        foreach point [dict get $nets $net] {
            lassign $point px py
            riser $px $py $ty
            rect via2 [expr {$px - 140}] [expr {$ty - 140}] [expr {$px + 140}] [expr {$ty + 140}]
        }
    }
    set top [expr {$H + 600 + [llength $track_ends] * $channel_pitch + 400}]

    # The clock line runs on metal 4 above the channel, clear of the metal-2
    # tracks, because its coupling to them was most of its capacitance.
    if {[llength $clock] == 0} {
        error "strip net CKB reaches no leaf pin"
    }
    lassign $clock net x0 x1
    set ty [expr {$top + 400}]
    rect m4 [expr {$x0 - 400}] [expr {$ty - 350}] [expr {$x1 + 400}] [expr {$ty + 350}]
    foreach point [dict get $nets CKB] {
        lassign $point px py
        riser $px $py $ty
        rect m3 [expr {$px - 250}] [expr {$ty - 250}] [expr {$px + 250}] [expr {$ty + 250}]
        via3_at $px $ty
    }
    set top [expr {$ty + 750}]

    # rail ends of the ties
    foreach net {VDD VSS} {
        if {![dict exists $track_of $net]} {
            continue
        }
        set px [dict get $tie_x $net]
        set py [dict get $tie_y $net]
        rect via1 [expr {$px - 130}] [expr {$py - 130}] [expr {$px + 130}] [expr {$py + 130}]
        rect m2 [expr {$px - 250}] [expr {$py - 250}] [expr {$px + 250}] [expr {$py + 250}]
        rect via2 [expr {$px - 140}] [expr {$py - 140}] [expr {$px + 140}] [expr {$py + 140}]
        rect m3 [expr {$px - 250}] [expr {$py - 250}] [expr {$px + 250}] [expr {$py + 250}]
    }

    # ports
    variable port_count 0
    variable strip_pins [dict create]
    variable strip_rails [dict create VSS [list 0 $rail] VDD [list [expr {$H - $rail}] $H]]
    foreach port $ports {
        if {$port eq "VDD"} {
            set shape [list m1 -3000 [expr {$H - $rail}] -2600 $H]
        } elseif {$port eq "VSS"} {
            set shape [list m1 -3000 0 -2600 $rail]
        } else {
            lassign [lindex [dict get $nets $port] 0] px py
            riser $px $py $top
            set shape [list m3 [expr {$px - 150}] [expr {$top - 400}] [expr {$px + 150}] $top]
        }
        pin $port {*}$shape
        dict set strip_pins $port $shape
    }

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    write_strip_netlist $build/spice/$name.spice $name $ports $instances ${-root}
    return [list $name [expr {$W + 3000}] $top]
}

# A metal-3 riser from a leaf pin (or a rail tie) to a channel track or the top edge.
proc wastile::riser {px py ty} {
    variable riser_xs
    lappend riser_xs $px
    set y0 [expr {min($py, $ty) - 165}]
    set y1 [expr {max($py, $ty) + 165}]
    rect m3 [expr {$px - 150}] $y0 [expr {$px + 150}] $y1
    rect m3 [expr {$px - 165}] [expr {$ty - 165}] [expr {$px + 165}] [expr {$ty + 165}]
}

proc wastile::write_strip_netlist {path name ports instances root} {
    variable strip_leaves
    set handle [open $path w]
    puts $handle "* $name: written by wastile::strip from the leaf netlists in cells/"
    foreach cell [dict keys $strip_leaves] {
        puts $handle [string trim [read_leaf $root $cell]]
        puts $handle ""
    }
    puts $handle ".subckt $name [join $ports]"
    foreach instance $instances {
        lassign $instance label cell connections
        lassign [leaf_devices $root $cell] leaf_ports
        set nodes {}
        foreach port $leaf_ports {
            if {$port in {VDD VSS}} {
                lappend nodes $port
            } else {
                lappend nodes [dict get $connections $port]
            }
        }
        puts $handle "$label [join $nodes] $cell"
    }
    puts $handle ".ends"
    close $handle
}
