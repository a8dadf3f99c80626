namespace eval wastile {
    variable bias_depths {1 2 4 8 16}
}

# SITE LISTS
# One column of sites for a source of the given depth, from row base up.
proc wastile::stack_sites {col base depth gate outp outn swp swn prefix} {
    set sites {}
    for {set i 0} {$i < $depth} {incr i} {
        set source [expr {$i == 0 ? "VSS" : "${prefix}_[expr {$i - 1}]"}]
        if {$i == $depth - 1} {
            lappend sites [list [expr {$base + $i}] $col stack_top \
                [list OUTP $outp OUTN $outn VB $gate S $source SWP $swp SWN $swn]]
        } else {
            lappend sites [list [expr {$base + $i}] $col stack_tile \
                [list OUTP $outp OUTN $outn VB $gate S $source D ${prefix}_$i]]
        }
    }
    return $sites
}

proc wastile::bias_gates {} {
    variable bias_depths
    set gates {}
    foreach depth $bias_depths {
        lappend gates VB$depth
    }
    return $gates
}

# The unary source and one stack of each depth, each in its own column.
proc wastile::check_array_sites {} {
    variable bias_depths
    set sites {}
    set col 0
    foreach depth $bias_depths {
        lappend sites {*}[stack_sites $col 0 $depth VB$depth OUTP$depth OUTN$depth SWP$depth SWN$depth S${depth}]
        incr col
    }
    return $sites
}

# Replicas of the 16-deep stack in one column, and of the 8-, 4-, 2-deep
# stacks and the unary source stacked in the next. Each replica's pair drain
# is its own gate line; its P switch is held on and its N switch off.
proc wastile::replica_sites {} {
    set sites [stack_sites 0 0 16 VB16 VB16 VB16 RSWP16 RSWN16 R16]
    set base 0
    foreach depth {8 4 2 1} {
        lappend sites {*}[stack_sites 1 $base $depth VB$depth VB$depth VB$depth RSWP$depth RSWN$depth R$depth]
        incr base $depth
    }
    return $sites
}

# TIES OF SWITCH TRACKS
# A placed site array's P switches go to VDD on a metal-3 bus beyond the
# ring, its N switches to the ring itself.
proc wastile::switch_ties {array x0 y0 vdd_nets vss_nets} {
    variable site_pins
    variable site_frames
    set frame [dict get $site_frames $array]
    set outer [dict get $frame ring_outer]
    set ring_half [expr {[dict get $frame ring_width] / 2}]
    set height [dict get $frame height]
    dict for {net pin} [dict get $site_pins $array] {
        lassign $pin layer px0 py0 px1 py1
        if {$net ni $vdd_nets && $net ni $vss_nets} {
            continue
        }
        set x [expr {$x0 + ($px0 + $px1) / 2}]
        set down [expr {$py0 == [dict get $frame bottom]}]
        if {$net in $vss_nets} {
            set y [expr {$down ? $y0 - $outer + $ring_half : $y0 + $height + $outer - $ring_half}]
            rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
        } else {
            set y [expr {$down ? $y0 + [vdd_tie_y $frame low] : $y0 + [vdd_tie_y $frame high]}]
            rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
        }
    }
}

proc wastile::vdd_tie_y {frame side} {
    if {$side eq "low"} {
        return [expr {-[dict get $frame ring_outer] - 1000}]
    }
    return [expr {[dict get $frame height] + [dict get $frame ring_outer] + 1000}]
}

# y of gate bus k of a site array
proc wastile::gate_bus_y {frame k} {
    variable bus_pitch
    return [expr {[dict get $frame top] + $bus_pitch + $k * $bus_pitch}]
}

proc wastile::bias_options {arguments defaults} {
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "option $key is unknown; use [join [dict keys $defaults] { }]"
        }
        dict set options $key $value
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -name]]} {
        error "name [dict get $options -name] is not a cell name (letters, digits and underscores)"
    }
    if {[dict get $options -kit] ni $wastile::kits} {
        error "kit [_shown [dict get $options -kit]] is not supported; only [join $wastile::kits {, }]" {} {WASTILE kit}
    }
    return $options
}

# BIAS BLOCK
# The mirror sits above the replica array's gate buses and reaches them on
# its metal-4 gate strips; the buses continue to the right for the array that
# the block feeds.
proc wastile::bias {args} {
    variable site_frames
    variable bus_width
    set options [bias_options $args [dict create -name dac8_bias -build build -root . -kit sky130 -reach 0]]
    dict with options {}
    set name ${-name}
    set build ${-build}
    foreach folder {mag gds spice} {
        file mkdir $build/$folder
    }
    set gates [bias_gates]
    set replicas ${name}_replicas
    array -rows 16 -cols 2 -name $replicas -sites [replica_sites] -gates $gates \
        -build $build -root ${-root} -kit ${-kit}
    set frame [dict get $site_frames $replicas]
    set mirror wastile_bias_mirror
    set mirror_pins [draw_bias_mirror $mirror]
    save_cell $mirror $build/mag
    set mirror_box [cell_box $mirror]

    load $name -silent
    select top cell
    erase *
    place $replicas 0 0
    set outer [dict get $frame ring_outer]
    set width [dict get $frame width]
    set height [dict get $frame height]
    set last_bus [gate_bus_y $frame [expr {[llength $gates] - 1}]]
    set mx [mirror_offset $frame $mirror_pins [expr {-$outer}]]
    set my [expr {$last_bus + 2000 - [lindex $mirror_box 1]}]
    place $mirror $mx $my
    set mirror_right [expr {$mx + [lindex $mirror_box 2]}]
    set bus_right [expr {max($width + $outer, $mirror_right) + ${-reach}}]

    # gate buses, and the mirror's strips down to them
    foreach net $gates k {0 1 2 3 4} {
        set yc [gate_bus_y $frame $k]
        rect m3 [expr {-$outer}] [expr {$yc - $bus_width / 2}] $bus_right [expr {$yc + $bus_width / 2}]
        lassign [dict get $mirror_pins $net] layer x0 y0 x1 y1
        rect m4 [expr {$mx + $x0}] [expr {$yc - 250}] [expr {$mx + $x1}] [expr {$my + $y0 + 100}]
        via3_at [expr {$mx + ($x0 + $x1) / 2}] $yc
    }

    # replica switches
    set vdd_nets {}
    set vss_nets {}
    foreach depth $wastile::bias_depths {
        lappend vdd_nets RSWP$depth
        lappend vss_nets RSWN$depth
    }
    supply_buses $frame 0 $bus_right
    switch_ties $replicas 0 0 $vdd_nets $vss_nets

    # supplies and reference to the mirror's left edge
    supply_trunks $frame $mx $my $mirror_pins

    variable port_count 0
    set pins [dict create]
    variable bias_pins [dict create]
    foreach net $gates k {0 1 2 3 4} {
        set yc [gate_bus_y $frame $k]
        set rectangle [list m3 [expr {$bus_right - 1000}] [expr {$yc - $bus_width / 2}] $bus_right [expr {$yc + $bus_width / 2}]]
        pin $net {*}$rectangle
        dict set bias_pins $net $rectangle
    }
    foreach net {IREF VDD VSS} {
        lassign [dict get $mirror_pins $net] layer x0 y0 x1 y1
        set rectangle [list $layer [expr {$mx + $x0}] [expr {$my + $y0}] [expr {$mx + $x1}] [expr {$my + $y1}]]
        pin $net {*}$rectangle
        dict set bias_pins $net $rectangle
    }

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    write_bias_netlist $build/spice/$name.spice $name $replicas ${-root} $build
    return $name
}

proc wastile::cell_box {cell} {
    load $cell -silent
    select top cell
    units microns
    set box [box values]
    units default
    set result {}
    foreach value $box {
        lappend result [expr {int(round($value * 200)) * 5}]
    }
    return $result
}

# x of the mirror's origin, from x_min rightwards, such that no gate strip of
# the mirror runs beside a gate line of the array below on metal 4
proc wastile::mirror_offset {frame mirror_pins x_min} {
    set g [geometry unit]
    set W [dict get $g width]
    set half [dict get $g gate_line_half]
    set columns [expr {[dict get $frame width] / $W}]
    set taken {}
    for {set c 0} {$c < $columns} {incr c} {
        foreach xc [dict get $g gate_lines] {
            lappend taken [list [expr {$c * $W + $xc - $half - 400}] [expr {$c * $W + $xc + $half + 400}]]
        }
    }
    for {set mx $x_min} {$mx < $x_min + $W} {incr mx 100} {
        set clear 1
        foreach net [bias_gates] {
            lassign [dict get $mirror_pins $net] layer x0 y0 x1 y1
            foreach span $taken {
                lassign $span a b
                if {$mx + $x1 > $a && $mx + $x0 < $b} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            return $mx
        }
    }
    error "no place for the mirror's gate strips between the array's gate lines"
}

proc wastile::supply_buses {frame x0 x1} {
    foreach side {low high} {
        set yc [expr {[vdd_tie_y $frame $side]}]
        rect m3 $x0 [expr {$yc - 250}] $x1 [expr {$yc + 250}]
    }
}

# VDD comes down a metal-3 trunk left of the ring to both tie buses; VSS goes
# from the mirror to the ring's top-left corner on metal 4.
proc wastile::supply_trunks {frame mx my mirror_pins} {
    set outer [dict get $frame ring_outer]
    set height [dict get $frame height]
    set trunk_x0 [expr {-$outer - 3500}]
    set trunk_x1 [expr {-$outer - 2500}]
    lassign [dict get $mirror_pins VDD] layer x0 y0 x1 y1
    set top [expr {$my + $y1}]
    rect m3 $trunk_x0 [expr {[vdd_tie_y $frame low] - 250}] $trunk_x1 $top
    rect m3 $trunk_x0 [expr {$my + $y0}] [expr {$mx + $x1}] $top
    foreach side {low high} {
        set yc [vdd_tie_y $frame $side]
        rect m3 $trunk_x0 [expr {$yc - 250}] 0 [expr {$yc + 250}]
    }

    lassign [dict get $mirror_pins VSS] layer x0 y0 x1 y1
    set yc [expr {$my + ($y0 + $y1) / 2}]
    set xs [expr {-$outer - 1000}]
    rect m3 [expr {$xs - 300}] [expr {$my + $y0}] [expr {$mx + $x1}] [expr {$my + $y1}]
    via3_at $xs $yc
    set ring_y [expr {$height + $outer - [dict get $frame ring_width] / 2}]
    rect m4 [expr {$xs - 300}] [expr {$ring_y - 300}] [expr {$xs + 300}] [expr {$yc + 300}]
    via3_at $xs $ring_y
    set xr [expr {-$outer + [dict get $frame ring_width] / 2}]
    rect m3 [expr {$xs - 300}] [expr {$ring_y - 250}] [expr {$xr + 250}] [expr {$ring_y + 250}]
    rect via2 [expr {$xr - 140}] [expr {$ring_y - 140}] [expr {$xr + 140}] [expr {$ring_y + 140}]
    rect m2 [expr {$xr - 200}] [expr {$ring_y - 200}] [expr {$xr + 200}] [expr {$ring_y + 200}]
    rect via1 [expr {$xr - 130}] [expr {$ring_y - 130}] [expr {$xr + 130}] [expr {$ring_y + 130}]
}

proc wastile::subckt_ports {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "$path has no subckt $cell"
    }
    return [list $text $ports]
}

# Nets of a site array's ports in the level above, with its P switches on VDD
# and its N switches on VSS.
proc wastile::tied_switches {ports p_prefix n_prefix} {
    set pins {}
    foreach port $ports {
        if {[string match $p_prefix* $port]} {
            lappend pins VDD
        } elseif {[string match $n_prefix* $port]} {
            lappend pins VSS
        } else {
            lappend pins $port
        }
    }
    return $pins
}

proc wastile::write_bias_netlist {path name replicas root build} {
    lassign [subckt_ports $build/spice/$replicas.spice $replicas] text ports
    set pins [tied_switches $ports RSWP RSWN]
    set handle [open $path w]
    puts $handle "* $name: written by wastile::bias from the leaf netlists in cells/"
    foreach cell {wastile_copy_unit wastile_bias_mirror} {
        puts $handle [string trim [read_leaf $root $cell]]
        puts $handle ""
    }
    puts $handle [string trim $text]
    puts $handle ""
    puts $handle ".subckt $name IREF [join [bias_gates]] VDD VSS"
    puts $handle "Xmirror IREF [join [bias_gates]] VDD VSS wastile_bias_mirror"
    puts $handle "Xreplicas [join $pins] $replicas"
    puts $handle ".ends"
    close $handle
}

# TEST STRUCTURE
# The bias block on the left, the array of one source of each depth on the
# right of the mirror's last gate strip, its gate buses joined to the block's.
proc wastile::bias_check {args} {
    variable site_frames
    variable site_pins
    variable bus_width
    variable bias_depths
    set options [bias_options $args [dict create -name bias_check -build build -root . -kit sky130]]
    dict with options {}
    set name ${-name}
    set build ${-build}
    set gates [bias_gates]
    set tested ${name}_array
    array -rows 16 -cols [llength $bias_depths] -name $tested -sites [check_array_sites] -gates $gates \
        -build $build -root ${-root} -kit ${-kit}
    set bias dac8_bias
    wastile::bias -name $bias -build $build -root ${-root} -kit ${-kit}
    set frame [dict get $site_frames $tested]
    set outer [dict get $frame ring_outer]
    set bias_box [cell_box $bias]
    set tx [expr {[lindex $bias_box 2] + 2000 + $outer}]

    load $name -silent
    select top cell
    erase *
    place $bias 0 0
    place $tested $tx 0
    set right [expr {$tx + [dict get $frame width] + $outer}]

    # gate buses, supplies, ring joins
    foreach k {0 1 2 3 4} {
        set yc [gate_bus_y $frame $k]
        rect m3 [expr {[lindex $bias_box 2] - 1000}] [expr {$yc - $bus_width / 2}] [expr {$tx - $outer + 1000}] [expr {$yc + $bus_width / 2}]
    }
    supply_buses $frame 0 $right
    set ring_width [dict get $frame ring_width]
    foreach y [list [expr {-$outer}] [expr {[dict get $frame height] + $outer - $ring_width}]] {
        rect m1 [dict get [dict get $site_frames ${bias}_replicas] width] $y [expr {$tx - $outer + $ring_width}] [expr {$y + $ring_width}]
    }
    set vdd_nets {}
    set vss_nets {}
    foreach depth $bias_depths {
        lappend vdd_nets SWP$depth
        lappend vss_nets SWN$depth
    }
    switch_ties $tested $tx 0 $vdd_nets $vss_nets

    # pins
    variable port_count 0
    variable bias_pins
    foreach net {IREF VDD VSS} {
        lassign [dict get $bias_pins $net] layer x0 y0 x1 y1
        pin $net $layer $x0 $y0 $x1 $y1
    }
    set outputs {}
    foreach depth $bias_depths {
        lappend outputs OUTP$depth OUTN$depth
    }
    foreach net $outputs {
        lassign [dict get $site_pins $tested $net] layer x0 y0 x1 y1
        pin $net $layer [expr {$tx + $x0}] $y0 [expr {$tx + $x1}] $y1
    }

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    load wastile_stack_tile
    select top cell
    gds write $build/gds/wastile_stack_tile.gds
    write_check_netlist $build/spice/$name.spice $name $bias $tested $outputs $build
    return $name
}

proc wastile::write_check_netlist {path name bias tested outputs build} {
    lassign [subckt_ports $build/spice/$tested.spice $tested] tested_text tested_ports
    lassign [subckt_ports $build/spice/$bias.spice $bias] bias_text bias_ports
    set pins [tied_switches $tested_ports SWP SWN]
    set handle [open $path w]
    puts $handle "* $name: written by wastile::bias_check from the leaf netlists in cells/"
    # the tested array's leaves are already in the bias block's netlist
    set kept {}
    set skipping 0
    foreach line [split $tested_text "\n"] {
        if {[regexp {^\.subckt (wastile_stack_top|wastile_stack_tile|wastile_site_dummy) } $line]} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && $line eq ".ends"} {
            set skipping 0
        }
    }
    set tested_text [join $kept "\n"]
    puts $handle [string trim $bias_text]
    puts $handle ""
    puts $handle [string trim $tested_text]
    puts $handle ""
    puts $handle ".subckt $name IREF VDD VSS [join $outputs]"
    puts $handle "Xbias $bias_ports $bias"
    puts $handle "Xarray [join $pins] $tested"
    puts $handle ".ends"
    close $handle
}
