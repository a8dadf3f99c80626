namespace eval wastile {
    variable dac8_rows 7
    variable dac8_cols 7
    variable dac8_unary 15
    # binary cells by strip index, with their stacks' tiles from VSS up; each
    # stack is point-symmetric about the centre of the 7 x 7 interior
    variable dac8_stacks [dict create \
        15 {16 {{0 1} {0 4} {1 4} {2 4} {3 4} {4 4} {0 6} {1 6} {5 0} {6 0} {2 2} {3 2} {4 2} {5 2} {6 2} {6 5}}} \
        16 {8 {{0 0} {1 0} {2 0} {3 0} {3 6} {4 6} {5 6} {6 6}}} \
        17 {4 {{1 3} {2 3} {4 3} {5 3}}} \
        18 {2 {{3 1} {3 5}}}]
    variable dac8_channel_pitch 700
    # least distance between a strip pin and an array pin of the switch channel
    variable dac8_pin_clearance 1000
    variable dac8_supply_width 4000
    variable rail_stack_pitch 20000
}

# SITE LIST
# Unary cell i sits at the centroid map's place of switching index i.
proc wastile::dac8_sites {} {
    variable dac8_rows
    variable dac8_cols
    variable dac8_unary
    variable dac8_stacks
    set sites {}
    foreach entry [order_map $dac8_rows $dac8_cols centroid] {
        lassign $entry i row col
        if {$i < $dac8_unary} {
            lappend sites [list $row $col stack_top \
                [list OUTP OUTP OUTN OUTN VB VB1 S VSS SWP SWP_$i SWN SWN_$i]]
        }
    }
    dict for {cell stack} $dac8_stacks {
        lassign $stack depth places
        if {[llength $places] != $depth} {
            error "the stack of cell $cell lists [llength $places] tiles for depth $depth"
        }
        set source VSS
        set step 0
        foreach place $places {
            lassign $place row col
            if {$step == $depth - 1} {
                lappend sites [list $row $col stack_top \
                    [list OUTP OUTP OUTN OUTN VB VB$depth S $source SWP SWP_$cell SWN SWN_$cell]]
            } else {
                set drain C${cell}_$step
                lappend sites [list $row $col stack_tile \
                    [list OUTP OUTP OUTN OUTN VB VB$depth S $source D $drain]]
                set source $drain
            }
            incr step
        }
    }
    return $sites
}

# The unary map and each stack's tiles in chain order, for the position check.
proc wastile::write_dac8_stacks {path} {
    variable dac8_stacks
    set handle [open $path w]
    puts $handle "cell depth step row col"
    dict for {cell stack} $dac8_stacks {
        lassign $stack depth places
        set step 0
        foreach place $places {
            puts $handle "$cell $depth $step [join $place { }]"
            incr step
        }
    }
    close $handle
}

proc wastile::dac8_ports {} {
    set ports {}
    for {set k 0} {$k < 8} {incr k} {
        lappend ports D\[$k\]
    }
    return [concat $ports CLK IREF OUTP OUTN VDD VSS]
}

# CONVERTER
proc wastile::dac8 {args} {
    variable site_frames
    variable site_pins
    variable bus_width
    variable dac8_rows
    variable dac8_cols
    variable dac8_unary
    set options [bias_options $args [dict create -name dac8 -build build -root . -kit sky130]]
    dict with options {}
    set name ${-name}
    set build ${-build}
    foreach folder {mag gds spice map} {
        file mkdir $build/$folder
    }

    # parts
    lassign [strip -name dac8_strip -build $build -root ${-root} -kit ${-kit}] strip strip_width strip_top
    variable strip_pins
    variable strip_rails
    set strip_pin_shapes $strip_pins
    bias -name dac8_bias -build $build -root ${-root} -kit ${-kit}
    variable bias_pins
    set bias_pin_shapes $bias_pins
    set bias_box [cell_box dac8_bias]
    set bias_frame [dict get $site_frames dac8_bias_replicas]
    set array ${name}_array
    set gates [bias_gates]
    wastile::array -rows $dac8_rows -cols $dac8_cols -name $array -sites [dac8_sites] -gates $gates \
        -route down -build $build -root ${-root} -kit ${-kit}
    set frame [dict get $site_frames $array]
    set array_pins [dict get $site_pins $array]
    set outer [dict get $frame ring_outer]

    # floorplan: the supply trunks on the left, the strip along the bottom,
    # the switch channel above it, the bias block and the array above that
    set vss_trunk {4000 8000}
    set vdd_pin {11000 15000}
    set strip_x 20000
    set channel_y0 [expr {$strip_top + 500}]
    set nets {}
    for {set i 0} {$i < $dac8_unary + 4} {incr i} {
        lappend nets SWP $i SWN $i
    }
    set array_x [dac8_array_x $strip_x $strip_pin_shapes $array_pins $nets]
    lassign [channel_tracks $strip_x $array_x $strip_pin_shapes $array_pins $nets] tracks track_count
    set channel_top [expr {$channel_y0 + 1000 + $track_count * $::wastile::dac8_channel_pitch}]
    set array_y [expr {$channel_top - [dict get $frame bottom] + 3000}]
    set bias_x [expr {$strip_x + 5500}]
    set bias_y [expr {$channel_top + 3000 - [lindex $bias_box 1]}]
    if {$bias_x + [lindex $bias_box 2] + 10000 > $array_x - $outer} {
        error "the bias block reaches the array: right edge [expr {$bias_x + [lindex $bias_box 2]}], array [expr {$array_x - $outer}]"
    }

    load $name -silent
    select top cell
    erase *
    place $strip $strip_x 0
    place dac8_bias $bias_x $bias_y
    place $array $array_x $array_y

    dac8_channel $strip_x $array_x $array_y $channel_y0 $strip_pin_shapes $array_pins $tracks
    dac8_gate_jog $bias_x $bias_y $bias_pin_shapes $array_x $array_y $frame $gates
    set right [expr {$strip_x + $strip_width}]
    set outputs [dac8_outputs $array_x $array_y $frame $array_pins $right]
    dac8_supplies $strip_x $strip_width $bias_x $bias_y $bias_pin_shapes $bias_frame \
        $array_x $array_y $frame $vss_trunk $vdd_pin

    # pins
    variable port_count 0
    foreach port [dac8_ports] {
        if {[dict exists $outputs $port]} {
            set shape [dict get $outputs $port]
        } elseif {$port eq "IREF"} {
            lassign [dict get $bias_pin_shapes IREF] layer x0 y0 x1 y1
            set shape [list $layer [expr {$bias_x + $x0}] [expr {$bias_y + $y0}] [expr {$bias_x + $x1}] [expr {$bias_y + $y1}]]
        } elseif {$port eq "VSS"} {
            lassign $vss_trunk x0 x1
            set shape [list m5 $x0 -1000 $x1 1000]
        } elseif {$port eq "VDD"} {
            lassign $vdd_pin x0 x1
            lassign [dict get $strip_rails VDD] y0 y1
            set shape [list m5 $x0 [expr {($y0 + $y1) / 2 - 1000}] $x1 [expr {($y0 + $y1) / 2 + 1000}]]
        } else {
            lassign [dict get $strip_pin_shapes $port] layer x0 y0 x1 y1
            set shape [list $layer [expr {$strip_x + $x0}] $y0 [expr {$strip_x + $x1}] $y1]
        }
        rect {*}$shape
        pin $port {*}$shape
    }

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    set map {}
    foreach entry [order_map $dac8_rows $dac8_cols centroid] {
        if {[lindex $entry 0] < $dac8_unary} {
            lappend map $entry
        }
    }
    write_map $build/map/$name.map $map
    write_dac8_stacks $build/map/$name.stacks
    write_dac8_netlist $build/spice/$name.spice $name $array $build
    return $name
}

# SWITCH CHANNEL
# The array sits over the middle of the latches.
proc wastile::dac8_array_x {strip_x strip_pins array_pins nets} {
    set strip_xs {}
    set array_xs {}
    foreach {side i} $nets {
        lassign [dict get $strip_pins $side\[$i\]] layer x0 y0 x1 y1
        lappend strip_xs [expr {$strip_x + ($x0 + $x1) / 2}]
        lassign [dict get $array_pins ${side}_$i] layer x0 y0 x1 y1
        lappend array_xs [expr {($x0 + $x1) / 2}]
    }
    set strip_mid [expr {([tcl::mathfunc::min {*}$strip_xs] + [tcl::mathfunc::max {*}$strip_xs]) / 2}]
    set array_mid [expr {([tcl::mathfunc::min {*}$array_xs] + [tcl::mathfunc::max {*}$array_xs]) / 2}]
    return [expr {($strip_mid - $array_mid) / 100 * 100}]
}

# Constrained left-edge assignment of the horizontal runs, bottom track
# first. Where a strip pin lies within the clearance of another net's array
# pin, the strip net's track must lie below, so that the metal-2 risers from
# both sides never overlap. Returns a dict net -> track and the track count.
proc wastile::channel_tracks {strip_x array_x strip_pins array_pins nets} {
    variable dac8_channel_pitch
    variable dac8_pin_clearance
    set spans {}
    set strip_at [dict create]
    set array_at [dict create]
    foreach {side i} $nets {
        set net $side\[$i\]
        lassign [dict get $strip_pins $net] layer x0 y0 x1 y1
        set xs [expr {$strip_x + ($x0 + $x1) / 2}]
        lassign [dict get $array_pins ${side}_$i] layer x0 y0 x1 y1
        set xa [expr {$array_x + ($x0 + $x1) / 2}]
        dict set strip_at $net $xs
        dict set array_at $net $xa
        lappend spans [list $net [expr {min($xs, $xa) - 250}] [expr {max($xs, $xa) + 250}]]
    }
    set below [dict create]
    dict for {upper xa} $array_at {
        dict set below $upper {}
        dict for {lower xs} $strip_at {
            if {$lower ne $upper && abs($xa - $xs) < $dac8_pin_clearance} {
                dict lappend below $upper $lower
            }
        }
    }
    set remaining [lsort -integer -index 1 $spans]
    set tracks [dict create]
    set k 0
    while {[llength $remaining]} {
        set end {}
        set left {}
        set placed {}
        foreach span $remaining {
            lassign $span net x0 x1
            set free 1
            foreach lower [dict get $below $net] {
                if {![dict exists $tracks $lower]} {
                    set free 0
                }
            }
            if {$free && ($end eq {} || $end + $dac8_channel_pitch <= $x0)} {
                lappend placed $net
                set end $x1
            } else {
                lappend left $span
            }
        }
        if {[llength $placed] == 0} {
            error "the switch channel's vertical constraints form a cycle among [join [lmap span $left {lindex $span 0}]]"
        }
        foreach net $placed {
            dict set tracks $net $k
        }
        set remaining $left
        incr k
    }
    return [list $tracks $k]
}

# Each switch line rises from its strip pin on metal 3, turns to metal 2 at
# the channel's foot, runs along its metal-3 track and falls to the array's
# metal-2 pin.
proc wastile::dac8_channel {strip_x array_x array_y channel_y0 strip_pins array_pins tracks} {
    variable dac8_channel_pitch
    dict for {net k} $tracks {
        regexp {^(SW[PN])\[([0-9]+)\]$} $net -> side i
        lassign [dict get $strip_pins $net] layer x0 y0 x1 strip_top
        set xs [expr {$strip_x + ($x0 + $x1) / 2}]
        lassign [dict get $array_pins ${side}_$i] layer x0 y0 x1 y1
        set xa [expr {$array_x + ($x0 + $x1) / 2}]
        set ya [expr {$array_y + $y0}]
        set yt [expr {$channel_y0 + 1000 + $k * $dac8_channel_pitch}]
        set foot [expr {$channel_y0 + 250}]

        rect m3 [expr {$xs - 150}] $strip_top [expr {$xs + 150}] [expr {$foot + 185}]
        foreach {x y} [list $xs $foot $xs $yt $xa $yt] {
            rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
            rect m2 [expr {$x - 150}] [expr {$y - 250}] [expr {$x + 150}] [expr {$y + 250}]
            rect m3 [expr {$x - 185}] [expr {$y - 185}] [expr {$x + 185}] [expr {$y + 185}]
        }
        rect m2 [expr {$xs - 150}] $foot [expr {$xs + 150}] $yt
        rect m3 [expr {min($xs, $xa) - 250}] [expr {$yt - 150}] [expr {max($xs, $xa) + 250}] [expr {$yt + 150}]
        rect m2 [expr {$xa - 150}] $yt [expr {$xa + 150}] [expr {$ya + 400}]
    }
}

# GATE LINES
# The bias block's buses meet the array's on metal-4 jogs between them.
proc wastile::dac8_gate_jog {bias_x bias_y bias_pins array_x array_y frame gates} {
    variable bus_width
    set outer [dict get $frame ring_outer]
    set k 0
    foreach net $gates {
        lassign [dict get $bias_pins $net] layer x0 y0 x1 y1
        set yb [expr {$bias_y + ($y0 + $y1) / 2}]
        set ya [expr {$array_y + [gate_bus_y $frame $k]}]
        set xv [expr {$array_x - $outer - 3000 - (4 - $k) * 1500}]
        rect m3 [expr {$bias_x + $x0}] [expr {$yb - $bus_width / 2}] [expr {$xv + 300}] [expr {$yb + $bus_width / 2}]
        rect m3 [expr {$xv - 300}] [expr {$ya - $bus_width / 2}] [expr {$array_x - $outer + 1000}] [expr {$ya + $bus_width / 2}]
        foreach y [list $yb $ya] {
            via3_at $xv $y
        }
        rect m4 [expr {$xv - 300}] [expr {min($ya, $yb) - 300}] [expr {$xv + 300}] [expr {max($ya, $yb) + 300}]
        incr k
    }
}

# OUTPUTS
# The exits leave the array's bottom on metal 4 and run right to the edge;
# the left exit's strap is carried below the right one's so that they never
# cross. Returns the pin shapes.
proc wastile::dac8_outputs {array_x array_y frame array_pins right} {
    set exits {}
    foreach net {OUTP OUTN} {
        lassign [dict get $array_pins $net] layer x0 y0 x1 y1
        lappend exits [list $net [expr {$array_x + $x0}] [expr {$array_y + $y0}] [expr {$array_x + $x1}]]
    }
    set exits [lsort -integer -decreasing -index 1 $exits]
    set shapes [dict create]
    set k 0
    foreach exit $exits {
        lassign $exit net x0 y0 x1
        if {$k == 0} {
            set yb [expr {$y0}]
            set yt [expr {$y0 + 2000}]
        } else {
            set yb [expr {$y0 - 3500}]
            set yt [expr {$y0 - 500}]
            rect m4 $x0 $yb $x1 $y0
        }
        rect m4 $x0 $yb $right $yt
        dict set shapes $net [list m4 [expr {$right - 2000}] $yb $right $yt]
        incr k
    }
    return $shapes
}

# SUPPLIES
# VSS comes in on a metal-5 trunk at the left edge and VDD on a metal-5 strap
# along the strip's VDD rail. Each strip rail has a metal-5 strap over it with
# via stacks every rail_stack_pitch, because the strip's 855 um rails alone
# drop tens of millivolts from one end to the other. The array's VSS leaves
# through a metal-5 frame over its guard ring and a metal-5 strap over every
# column with a via stack on every tile's rail. The bias block takes its VSS
# from the array's frame on a line of its own, so that the drop from the array
# to the pin is common to the replicas and the sources.
proc wastile::dac8_supplies {strip_x strip_width bias_x bias_y bias_pins bias_frame array_x array_y frame vss_trunk vdd_pin} {
    variable strip_rails
    variable riser_xs
    variable rail_stack_pitch
    variable dac8_supply_width
    lassign $vss_trunk vss_x0 vss_x1
    set strip_right [expr {$strip_x + $strip_width}]

    # strip rails
    lassign [dict get $strip_rails VSS] y0 y1
    set vss_yc [expr {($y0 + $y1) / 2}]
    set risers [lmap x $riser_xs {expr {$strip_x + $x}}]
    foreach x [rail_stack_places [expr {$strip_x + 2000}] [expr {$strip_right - 5000}] {}] {
        rail_stack $x $vss_yc
    }
    rect m5 $vss_x0 [expr {$vss_yc - 1500}] $strip_right [expr {$vss_yc + 1500}]
    lassign [dict get $strip_rails VDD] y0 y1
    set vdd_yc [expr {($y0 + $y1) / 2}]
    foreach x [rail_stack_places [expr {$strip_x + 2000}] [expr {$strip_right - 5000}] $risers] {
        rail_stack $x $vdd_yc
    }
    lassign $vdd_pin vdd_x0 vdd_x1
    rect m5 $vdd_x0 [expr {$vdd_yc - 1500}] $strip_right [expr {$vdd_yc + 1500}]

    # bias block's VDD: a metal-5 riser from the strap to the bottom of its metal-3 trunk
    set outer [dict get $bias_frame ring_outer]
    set bias_trunk [expr {$bias_x - $outer - 3000}]
    set tap_y [expr {$bias_y + [vdd_tie_y $bias_frame low] + 1000}]
    rect m5 [expr {$bias_trunk - 900}] $vdd_yc [expr {$bias_trunk + 900}] [expr {$tap_y + 900}]
    rect m3 [expr {$bias_trunk - 250}] [expr {$tap_y - 250}] [expr {$bias_trunk + 250}] [expr {$tap_y + 250}]
    via3_at $bias_trunk $tap_y
    via4_at $bias_trunk $tap_y

    # array: frame, column straps and a via stack on every tile's rail
    set W [dict get $frame width]
    set H [dict get $frame height]
    set half [expr {[dict get $frame ring_width] / 2}]
    set g [geometry unit]
    set tile_w [dict get $g width]
    set tile_h [dict get $g height]
    set rail_y [expr {([dict get $g vss_y0] + [dict get $g vss_y1]) / 2}]
    set left [expr {$array_x - $outer + $half}]
    set right_x [expr {$array_x + $W + $outer - $half}]
    set top_y [expr {$array_y + $H + $outer - $half}]
    set bottom_y [expr {$array_y - $outer + $half}]
    for {set r 0} {$r < $H / $tile_h} {incr r} {
        set y [expr {$array_y + $r * $tile_h + $tile_h / 2}]
        via_stack_m1_m5 $left $y
        via_stack_m1_m5 $right_x $y
    }
    for {set c 0} {$c < $W / $tile_w} {incr c} {
        via_stack_m1_m5 [expr {$array_x + $c * $tile_w + 20000}] $top_y
        set x [expr {$array_x + $c * $tile_w + [dict get $g tile_stack_x]}]
        for {set r 0} {$r < $H / $tile_h} {incr r} {
            rail_stack $x [expr {$array_y + $r * $tile_h + $rail_y}]
        }
        rect m5 [expr {$x - 900}] $bottom_y [expr {$x + 900}] $top_y
    }
    set w [expr {$dac8_supply_width / 2}]
    rect m5 [expr {$left - $w}] [expr {$bottom_y - $w}] [expr {$left + $w}] [expr {$top_y + $w}]
    rect m5 [expr {$right_x - $w}] [expr {$bottom_y - $w}] [expr {$right_x + $w}] [expr {$top_y + $w}]
    rect m5 [expr {$left - $w}] [expr {$top_y - $w}] [expr {$right_x + $w}] [expr {$top_y + $w}]
    rect m5 [expr {$left - $w}] [expr {$bottom_y - $w}] [expr {$right_x + $w}] [expr {$bottom_y + $w}]
    set strap_y [expr {$array_y + $H / 2}]
    rect m5 $vss_x0 [expr {$strap_y - 5000}] $left [expr {$strap_y + 5000}]
    rect m5 $vss_x0 [expr {$vss_yc - 1500}] $vss_x1 [expr {$strap_y + 5000}]

    # bias block's VSS: its metal-4 drop, and straps over its replica array like the array's,
    # to the frame's top-left corner
    lassign [dict get $bias_pins VSS] layer x0 y0 x1 y1
    set ring_y [expr {[dict get $bias_frame height] + $outer - [dict get $bias_frame ring_width] / 2}]
    set vss_y [expr {$bias_y + ($ring_y + ($y0 + $y1) / 2) / 2}]
    set drop [expr {$bias_x - $outer - 1000}]
    via4_at $drop $vss_y
    set replica_top [expr {$bias_y + $ring_y}]
    for {set c 0} {$c < [dict get $bias_frame width] / $tile_w} {incr c} {
        set x [expr {$bias_x + $c * $tile_w + [dict get $g tile_stack_x]}]
        for {set r 0} {$r < [dict get $bias_frame height] / $tile_h} {incr r} {
            rail_stack $x [expr {$bias_y + $r * $tile_h + $rail_y}]
        }
        rect m5 [expr {$x - 900}] [expr {$bias_y + $rail_y - 900}] [expr {$x + 900}] $replica_top
    }
    rect m5 [expr {$drop - 900}] [expr {$replica_top - 1500}] [expr {$bias_x + [dict get $bias_frame width]}] [expr {$vss_y + 3000}]
    rect m5 [expr {$drop - 900}] [expr {$vss_y - 3000}] [expr {$left + 3000}] [expr {$vss_y + 3000}]
    rect m5 [expr {$left - 3000}] $top_y [expr {$left + 3000}] [expr {$vss_y + 3000}]
}

# Centres of via stacks along a strip rail, one every rail_stack_pitch where
# no metal-3 riser lies within the stack's reach.
proc wastile::rail_stack_places {x0 x1 risers} {
    variable rail_stack_pitch
    set places {}
    set x $x0
    while {$x <= $x1} {
        set free 1
        foreach riser $risers {
            if {abs($riser - $x) < 1700} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend places $x
            set x [expr {$x + $rail_stack_pitch}]
        } else {
            incr x 100
        }
    }
    return $places
}

# A via stack from a metal-1 rail to metal 5, 2 um wide so that each via
# level has several cuts.
proc wastile::rail_stack {xc yc} {
    rect via1 [expr {$xc - 1000}] [expr {$yc - 130}] [expr {$xc + 1000}] [expr {$yc + 130}]
    rect m2 [expr {$xc - 1100}] [expr {$yc - 200}] [expr {$xc + 1100}] [expr {$yc + 200}]
    rect via2 [expr {$xc - 1000}] [expr {$yc - 140}] [expr {$xc + 1000}] [expr {$yc + 140}]
    rect m3 [expr {$xc - 1100}] [expr {$yc - 165}] [expr {$xc + 1100}] [expr {$yc + 185}]
    rect via3 [expr {$xc - 1000}] [expr {$yc - 160}] [expr {$xc + 1000}] [expr {$yc + 160}]
    rect m4 [expr {$xc - 1100}] [expr {$yc - 700}] [expr {$xc + 1100}] [expr {$yc + 700}]
    rect via4 [expr {$xc - 590}] [expr {$yc - 590}] [expr {$xc + 590}] [expr {$yc + 590}]
    rect m5 [expr {$xc - 1100}] [expr {$yc - 900}] [expr {$xc + 1100}] [expr {$yc + 900}]
}

proc wastile::via_stack_m1_m5 {xc yc} {
    rect m1 [expr {$xc - 300}] [expr {$yc - 300}] [expr {$xc + 300}] [expr {$yc + 300}]
    stack_m1_m3 $xc $yc
    rect m3 [expr {$xc - 250}] [expr {$yc - 250}] [expr {$xc + 250}] [expr {$yc + 250}]
    via3_at $xc $yc
    via4_at $xc $yc
}

# Magic draws a metal-4 to metal-5 via as its cut and the metal-4 enclosure.
proc wastile::via4_at {xc yc} {
    rect m4 [expr {$xc - 700}] [expr {$yc - 700}] [expr {$xc + 700}] [expr {$yc + 700}]
    rect via4 [expr {$xc - 590}] [expr {$yc - 590}] [expr {$xc + 590}] [expr {$yc + 590}]
    rect m5 [expr {$xc - 900}] [expr {$yc - 900}] [expr {$xc + 900}] [expr {$yc + 900}]
}

# NETLIST
# The strip's, the bias block's and the array's netlists, with each leaf
# subcircuit once, and the converter over them.
proc wastile::write_dac8_netlist {path name array build} {
    set seen {}
    set texts {}
    foreach part [list dac8_strip dac8_bias $array] {
        set handle [open $build/spice/$part.spice r]
        set text [read $handle]
        close $handle
        set kept {}
        set skipping 0
        foreach line [split $text "\n"] {
            if {[regexp {^\.subckt (\S+)} $line -> cell]} {
                if {$cell in $seen} {
                    set skipping 1
                } else {
                    lappend seen $cell
                }
            }
            if {!$skipping && ![string match "\\* *: written by *" $line]} {
                lappend kept $line
            }
            if {$skipping && $line eq ".ends"} {
                set skipping 0
            }
        }
        lappend texts [string trim [join $kept "\n"]]
    }
    lassign [subckt_ports $build/spice/$array.spice $array] text array_ports
    set pins {}
    foreach port $array_ports {
        if {[regexp {^(SW[PN])_([0-9]+)$} $port -> side i]} {
            lappend pins $side\[$i\]
        } else {
            lappend pins $port
        }
    }
    lassign [subckt_ports $build/spice/dac8_strip.spice dac8_strip] text strip_ports
    lassign [subckt_ports $build/spice/dac8_bias.spice dac8_bias] text bias_ports

    set handle [open $path w]
    puts $handle "* $name: written by wastile::dac8 from the leaf netlists in cells/"
    foreach text $texts {
        puts $handle $text
        puts $handle ""
    }
    puts $handle ".subckt $name [join [dac8_ports]]"
    puts $handle "Xstrip $strip_ports dac8_strip"
    puts $handle "Xbias $bias_ports dac8_bias"
    puts $handle "Xarray [join $pins] $array"
    puts $handle ".ends"
    close $handle
}
