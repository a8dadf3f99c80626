namespace eval wastile {
    # One placement grid for every cell of the digital strip, so that the
    # cells abut on shared rails. Coordinates in nm.
    variable row [dict create \
        half_pitch 450 rail 700 n_bottom 1000 n_max 4000 p_max 3000 \
        tracks 10 track_pitch 480 stub_half 130]
}

# LEAF NETLIST
# Devices of one subcircuit: name -> dict of drain gate source bulk model w l (nm).
proc wastile::leaf_devices {root cell} {
    set text [read_leaf $root $cell]
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set key [string tolower [lindex $fields 0]]
        if {$key eq ".subckt"} {
            set ports [lrange $fields 2 end]
            set inside 1
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string index $key 0] ne "x" || [llength $fields] != 8} {
            error "leaf netlist of $cell: line '$line' is not a device of the form X d g s b model W= L="
        }
        lassign $fields name drain gate source bulk model width length
        if {![regexp {^W=([0-9.]+)$} $width -> w] || ![regexp {^L=([0-9.]+)$} $length -> l]} {
            error "leaf netlist of $cell: device $name has no plain W= and L="
        }
        set w [expr {round($w * 1000)}]
        set l [expr {round($l * 1000)}]
        switch -- $model {
            sky130_fd_pr__nfet_01v8_lvt {lassign {n nfetlvt} type layer}
            sky130_fd_pr__pfet_01v8_lvt {lassign {p pfetlvt} type layer}
            sky130_fd_pr__nfet_01v8 {lassign {n nfet} type layer}
            sky130_fd_pr__pfet_01v8 {lassign {p pfet} type layer}
            default {error "leaf netlist of $cell: device $name is a $model; the strip uses the 1.8 V lvt and standard fets only"}
        }
        if {[dict exists $devices $name]} {
            error "leaf netlist of $cell: device $name appears twice"
        }
        dict set devices $name [dict create drain $drain gate $gate source $source bulk $bulk type $type layer $layer w $w l $l]
    }
    if {[llength $ports] == 0} {
        error "leaf netlist of $cell has no subckt line"
    }
    return [list $ports $devices]
}

# PLACEMENT
# A group is a list of gate columns {pdevice ndevice}, with - where a row has
# no device. Devices that follow each other in a row share a diffusion
# contact, so the order is an Euler path of that row.
proc wastile::orient_segment {cell devices names} {
    foreach first {0 1} {
        set nets {}
        set ok 1
        foreach name $names k [lsearch -all $names *] {
            set d [dict get $devices $name drain]
            set s [dict get $devices $name source]
            if {$k == 0} {
                set pair [expr {$first ? [list $s $d] : [list $d $s]}]
            } elseif {$d eq [lindex $nets end]} {
                set pair [list $d $s]
            } elseif {$s eq [lindex $nets end]} {
                set pair [list $s $d]
            } else {
                set ok 0
                break
            }
            if {$k == 0} {
                lappend nets {*}$pair
            } else {
                lappend nets [lindex $pair 1]
            }
        }
        if {$ok} {
            return $nets
        }
    }
    error "cell $cell: devices [join $names {, }] do not share a diffusion in this order"
}

# Columns of a cell: contact columns at even and gate columns at odd indices.
proc wastile::row_plan {cell ports devices groups} {
    set plan [dict create contacts {} gates {} diffusions {} used {}]
    set j 0
    foreach group $groups {
        foreach side {p n} position {0 1} {
            set segment {}
            set start 0
            foreach column [concat $group [list {- -}]] k [lsearch -all [concat $group [list {- -}]] *] {
                set name [lindex $column $position]
                if {$name ne "-"} {
                    if {![dict exists $devices $name]} {
                        error "cell $cell: device $name is placed but not in the netlist"
                    }
                    if {[dict get $devices $name type] ne $side} {
                        error "cell $cell: device $name is placed in the $side row"
                    }
                    if {[llength $segment] == 0} {
                        set start $k
                    }
                    lappend segment $name
                    continue
                }
                if {[llength $segment] == 0} {
                    continue
                }
                set nets [orient_segment $cell $devices $segment]
                set widths [lsort -unique [lmap name $segment {dict get $devices $name w}]]
                if {[llength $widths] != 1} {
                    error "cell $cell: devices [join $segment {, }] share a diffusion but differ in width"
                }
                dict lappend plan diffusions [list $side [expr {$j + 2 * $start}] [expr {$j + 2 * $k}] $widths]
                foreach net $nets c [lsearch -all $nets *] {
                    dict lappend plan contacts [list $side [expr {$j + 2 * ($start + $c)}] $net]
                }
                foreach name $segment c [lsearch -all $segment *] {
                    set entry [list $side [expr {$j + 2 * ($start + $c) + 1}] $name]
                    dict lappend plan gates $entry
                    dict lappend plan used $name
                }
                set segment {}
            }
        }
        set j [expr {$j + 2 * [llength $group] + 2}]
    }
    dict set plan last [expr {$j - 2}]
    set unused {}
    dict for {name device} $devices {
        if {[lsearch -exact [dict get $plan used] $name] < 0} {
            lappend unused $name
        }
    }
    if {[llength $unused] > 0} {
        error "cell $cell: devices [join $unused {, }] are in the netlist but not placed"
    }
    if {[llength [dict get $plan used]] != [llength [lsort -unique [dict get $plan used]]]} {
        error "cell $cell: a device is placed twice"
    }
    return $plan
}

proc wastile::inside_diffusion {plan side j} {
    foreach entry [dict get $plan diffusions] {
        lassign $entry row j0 j1
        if {$row eq $side && $j0 < $j && $j < $j1} {
            return 1
        }
    }
    return 0
}

proc wastile::is_rail {net} {
    return [expr {$net in {VDD VSS}}]
}

# ROUTING
# Every net other than the rails gets a metal-2 track in the band between the
# two rows. Stubs on metal 1 run straight from a contact or gate pad to the
# track, so two nets that meet in one contact column need the n-row net on the
# lower track.
proc wastile::row_routes {cell ports devices plan} {
    set degree [dict create]
    dict for {name device} $devices {
        foreach terminal {drain gate source} {
            dict incr degree [dict get $device $terminal]
        }
    }
    set gated [dict create]
    dict for {name device} $devices {
        dict set gated [dict get $device gate] 1
    }
    set points [dict create]
    set contacts [dict create]
    foreach entry [dict get $plan contacts] {
        lassign $entry side j net
        # A node that joins only the two devices on either side of its column needs no contact.
        if {![is_rail $net] && [dict get $degree $net] == 2 && $net ni $ports} {
            if {[dict exists $gated $net] || ![inside_diffusion $plan $side $j]} {
                error "cell $cell: net $net has two terminals but does not join the devices beside column $j"
            }
            continue
        }
        dict set contacts $side,$j $net
        if {![is_rail $net]} {
            dict lappend points $net $j
        }
    }
    set gates [dict create]
    foreach entry [dict get $plan gates] {
        lassign $entry side j name
        set net [dict get $devices $name gate]
        if {[dict exists $gates $j] && [dict get $gates $j] ne $net} {
            error "cell $cell: gate column $j carries [dict get $gates $j] and $net"
        }
        if {[is_rail $net]} {
            error "cell $cell: gate of $name is tied to $net; tie it at the level above"
        }
        if {![dict exists $gates $j]} {
            dict set gates $j $net
            dict lappend points $net $j
        }
    }
    foreach port $ports {
        if {![is_rail $port] && ![dict exists $points $port]} {
            error "cell $cell: port $port reaches no device"
        }
    }

    # track order
    set nets [dict keys $points]
    set below [dict create]
    foreach net $nets {
        dict set below $net {}
    }
    dict for {key pnet} $contacts {
        lassign [split $key ,] side j
        if {$side ne "p" || [is_rail $pnet] || ![dict exists $contacts n,$j]} {
            continue
        }
        set nnet [dict get $contacts n,$j]
        if {![is_rail $nnet] && $nnet ne $pnet} {
            dict lappend below $pnet $nnet
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set placed 0
        foreach net $nets {
            if {$net in $order} {
                continue
            }
            set ready 1
            foreach lower [dict get $below $net] {
                if {$lower ni $order} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend order $net
                set placed 1
                break
            }
        }
        if {!$placed} {
            error "cell $cell: no order of tracks puts every n-row net below the p-row net of its column"
        }
    }
    return [list $contacts $gates $points $order]
}

# DRAWING
proc wastile::row_cell_geometry {} {
    variable row
    set g $row
    set n0 [dict get $g n_bottom]
    set gate_y [expr {$n0 + [dict get $g n_max] + 400}]
    set track0 [expr {$gate_y + 560}]
    set p0 [expr {$track0 + ([dict get $g tracks] - 1) * [dict get $g track_pitch] + 560}]
    set height [expr {$p0 + [dict get $g p_max] + 500 + [dict get $g rail]}]
    dict set g gate_y $gate_y
    dict set g track0 $track0
    dict set g p_bottom $p0
    dict set g height $height
    return $g
}

proc wastile::column_x {j} {
    variable row
    return [expr {[dict get $row half_pitch] * ($j + 1)}]
}

proc wastile::draw_row_cell {cellname root groups} {
    lassign [leaf_devices $root $cellname] ports devices
    set plan [row_plan $cellname $ports $devices $groups]
    lassign [row_routes $cellname $ports $devices $plan] contacts gates points order
    set g [row_cell_geometry]
    if {[llength $order] > [dict get $g tracks]} {
        error "cell $cellname needs [llength $order] tracks; the row has [dict get $g tracks]"
    }
    set H [dict get $g height]
    set W [column_x [expr {[dict get $plan last] + 1}]]
    set rail [dict get $g rail]
    set n0 [dict get $g n_bottom]
    set p0 [dict get $g p_bottom]
    set gate_y [dict get $g gate_y]
    set half [dict get $g stub_half]
    set track_y [dict create]
    foreach net $order k [lsearch -all $order *] {
        dict set track_y $net [expr {[dict get $g track0] + $k * [dict get $g track_pitch]}]
    }

    load $cellname -silent
    select top cell
    erase *

    # rails, taps and well
    rect m1 0 0 $W $rail
    rect psubdiff 0 180 $W 520
    rect psubdiffcont 200 265 [expr {$W - 200}] 435
    rect li 120 185 [expr {$W - 120}] 515
    rect mcon 200 265 [expr {$W - 200}] 435
    rect nwell 0 [expr {$p0 - 400}] $W $H
    rect m1 0 [expr {$H - $rail}] $W $H
    rect nsubdiff 180 [expr {$H - 520}] [expr {$W - 180}] [expr {$H - 180}]
    rect nsubdiffcont 300 [expr {$H - 435}] [expr {$W - 300}] [expr {$H - 265}]
    rect li 185 [expr {$H - 515}] [expr {$W - 185}] [expr {$H - 185}]
    rect mcon 200 [expr {$H - 435}] [expr {$W - 200}] [expr {$H - 265}]

    # diffusions
    set width_at [dict create]
    foreach entry [dict get $plan diffusions] {
        lassign $entry side j0 j1 w
        set y0 [expr {$side eq "n" ? $n0 : $p0}]
        set layer [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        rect $layer [expr {[column_x $j0] - 220}] $y0 [expr {[column_x $j1] + 220}] [expr {$y0 + $w}]
        for {set j $j0} {$j <= $j1} {incr j} {
            dict set width_at $side,$j $w
        }
    }

    # gates
    set m1 [dict create]
    foreach entry [dict get $plan gates] {
        lassign $entry side j name
        set xc [column_x $j]
        set l [dict get $devices $name l]
        set w [dict get $devices $name w]
        set a [expr {$l / 2}]
        if {$side eq "n"} {
            rect poly [expr {$xc - $a}] [expr {$n0 - 130}] [expr {$xc + $a}] [expr {$gate_y - 165}]
            rect [dict get $devices $name layer] [expr {$xc - $a}] $n0 [expr {$xc + $a}] [expr {$n0 + $w}]
        } else {
            rect poly [expr {$xc - $a}] [expr {$gate_y + 165}] [expr {$xc + $a}] [expr {$p0 + $w + 130}]
            rect [dict get $devices $name layer] [expr {$xc - $a}] $p0 [expr {$xc + $a}] [expr {$p0 + $w}]
        }
    }
    dict for {j net} $gates {
        set xc [column_x $j]
        rect poly [expr {$xc - 250}] [expr {$gate_y - 165}] [expr {$xc + 250}] [expr {$gate_y + 165}]
        rect polycont [expr {$xc - 85}] [expr {$gate_y - 85}] [expr {$xc + 85}] [expr {$gate_y + 85}]
        rect li [expr {$xc - 85}] [expr {$gate_y - 165}] [expr {$xc + 85}] [expr {$gate_y + 165}]
        rect mcon [expr {$xc - 85}] [expr {$gate_y - 85}] [expr {$xc + 85}] [expr {$gate_y + 85}]
        set ty [dict get $track_y $net]
        dict lappend m1 $j [list [expr {$gate_y - 145}] [expr {$ty + 160}] $net]
    }

    # diffusion contacts
    dict for {key net} $contacts {
        lassign [split $key ,] side j
        set xc [column_x $j]
        set w [dict get $width_at $side,$j]
        set y0 [expr {$side eq "n" ? $n0 : $p0}]
        set y1 [expr {$y0 + $w}]
        set layer [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
        rect $layer [expr {$xc - 85}] [expr {$y0 + 100}] [expr {$xc + 85}] [expr {$y1 - 100}]
        rect li [expr {$xc - 85}] [expr {$y0 + 20}] [expr {$xc + 85}] [expr {$y1 - 20}]
        if {$w - 300 >= 170} {
            set c0 [expr {$y0 + 150}]
            set c1 [expr {$y1 - 150}]
        } else {
            set c0 [expr {($y0 + $y1) / 2 - 85}]
            set c1 [expr {$c0 + 170}]
        }
        rect mcon [expr {$xc - 85}] $c0 [expr {$xc + 85}] $c1
        set b [expr {$c0 - 60}]
        set t [expr {$c1 + 60}]
        if {$net eq "VSS"} {
            set b [expr {$rail / 2}]
        } elseif {$net eq "VDD"} {
            set t [expr {$H - $rail / 2}]
        } elseif {$side eq "n"} {
            set t [expr {max($t, [dict get $track_y $net] + 160)}]
        } else {
            set b [expr {min($b, [dict get $track_y $net] - 160)}]
        }
        dict lappend m1 $j [list $b $t $net]
    }

    # metal-1 stubs, one column at a time
    dict for {j spans} $m1 {
        set spans [lsort -integer -index 0 $spans]
        set merged {}
        foreach span $spans {
            lassign $span b t net
            if {[llength $merged] > 0} {
                lassign [lindex $merged end] pb pt pnet
                if {$pnet eq $net && $b <= $pt + 140} {
                    lset merged end [list $pb [expr {max($pt, $t)}] $net]
                    continue
                }
                if {$b < $pt + 140} {
                    error "cell $cellname: stubs of $pnet and $net collide in column $j"
                }
            }
            lappend merged $span
        }
        set xc [column_x $j]
        foreach span $merged {
            lassign $span b t net
            rect m1 [expr {$xc - $half}] $b [expr {$xc + $half}] $t
        }
    }

    # tracks and vias
    set pins [dict create]
    set taken {}
    foreach net $order {
        set ty [dict get $track_y $net]
        set columns [lsort -integer -unique [dict get $points $net]]
        foreach j $columns {
            set xc [column_x $j]
            rect via1 [expr {$xc - 130}] [expr {$ty - 130}] [expr {$xc + 130}] [expr {$ty + 130}]
        }
        set x0 [column_x [lindex $columns 0]]
        set x1 [column_x [lindex $columns end]]
        if {$net in $ports} {
            set pin [pin_column $cellname $net $columns [dict get $plan last] $taken]
            lappend taken $pin
            set px [column_x $pin]
            set x0 [expr {min($x0, $px)}]
            set x1 [expr {max($x1, $px)}]
            rect via2 [expr {$px - 140}] [expr {$ty - 140}] [expr {$px + 140}] [expr {$ty + 140}]
            rect m3 [expr {$px - 165}] [expr {$ty - 380}] [expr {$px + 165}] [expr {$ty + 380}]
            dict set pins $net [list $px $ty]
        }
        rect m2 [expr {$x0 - 200}] [expr {$ty - 150}] [expr {$x1 + 200}] [expr {$ty + 150}]
    }

    # ports
    variable port_count 0
    foreach port $ports {
        if {$port eq "VDD"} {
            pin VDD m1 0 [expr {$H - $rail}] $W $H
        } elseif {$port eq "VSS"} {
            pin VSS m1 0 0 $W $rail
        } else {
            lassign [dict get $pins $port] px py
            pin $port m3 [expr {$px - 165}] [expr {$py - 380}] [expr {$px + 165}] [expr {$py + 380}]
        }
    }
    return [dict create width $W height $H pins $pins ports $ports]
}

# A pin column keeps two columns from every other pin, so that the metal-3
# risers of the level above never meet.
proc wastile::pin_column {cellname net columns last taken} {
    set centre [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    set candidates {}
    for {set j 0} {$j <= $last} {incr j} {
        lappend candidates [list [expr {abs($j - $centre)}] $j]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set j [lindex $candidate 1]
        set free 1
        foreach other $taken {
            if {abs($other - $j) < 2} {
                set free 0
            }
        }
        if {$free} {
            return $j
        }
    }
    error "cell $cellname: no free column for the pin of $net"
}
