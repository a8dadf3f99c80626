namespace eval wastile {
    variable ring_clearance 1000
    variable ring_width 1000
    variable pin_reach 3000
}

proc wastile::leaf_names {variant} {
    return [list wastile_$variant wastile_${variant}_dummy]
}

# LEAF CELLS
proc wastile::leaves {build} {
    file mkdir $build/mag
    foreach variant {unit unit_cascode} {
        lassign [leaf_names $variant] active dummy
        foreach cell [list $active $dummy] is_dummy {0 1} {
            draw_tile $cell $variant $is_dummy
            save_cell $cell $build/mag
        }
    }
}

# Magic here writes .mag files in internal units without a magscale line, so
# they would read back at twice their size: add the line after saving.
proc wastile::save_cell {cell folder} {
    cellname filepath $cell $folder
    save
    set path [file join $folder $cell.mag]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    if {[lsearch -glob $lines "magscale *"] < 0} {
        set lines [linsert $lines 2 "magscale 1 2"]
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
}

proc wastile::place {cellname x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cellname child 0 0
}

proc wastile::parse_options {arguments} {
    set options [dict create -order centroid -variant unit -kit sky130 -build build -root . -sites {} -gates {} -route split]
    set keys {-rows -cols -order -variant -name -kit -build -root -sites -gates -route}
    foreach {key value} $arguments {
        if {$key ni $keys} {
            error "option $key is unknown; use [join $keys { }]"
        }
        dict set options $key $value
    }
    foreach key {-rows -cols -name} {
        if {![dict exists $options $key]} {
            error "option $key is required"
        }
    }
    return $options
}

# TILER
proc wastile::array {args} {
    variable ring_clearance
    variable ring_width
    variable pin_reach
    set options [parse_options $args]
    if {[llength [dict get $options -sites]] > 0} {
        return [site_array $options]
    }
    if {[llength [dict get $options -gates]] > 0} {
        error "option -gates needs a site list"
    }
    dict with options {}
    set name ${-name}
    set variant ${-variant}
    set build ${-build}
    validate_array ${-rows} ${-cols} ${-order} $variant ${-kit}
    set rows [_count rows ${-rows}]
    set cols [_count cols ${-cols}]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "name $name is not a cell name (letters, digits and underscores)"
    }

    set g [geometry $variant]
    set W [dict get $g width]
    set H [dict get $g height]
    set map [order_map $rows $cols ${-order}]
    lassign [leaf_names $variant] active dummy

    foreach folder {mag gds spice map} {
        file mkdir $build/$folder
    }
    draw_tile $active $variant 0
    draw_tile $dummy $variant 1
    foreach cell [list $active $dummy] {
        if {![file exists $build/mag/$cell.mag]} {
            save_cell $cell $build/mag
        }
    }

    load $name -silent
    select top cell
    erase *
    set grid_cols [expr {$cols + 2}]
    set grid_rows [expr {$rows + 2}]
    set GW [expr {$grid_cols * $W}]
    set GH [expr {$grid_rows * $H}]

    # tiles with their dummy ring
    for {set gr 0} {$gr < $grid_rows} {incr gr} {
        for {set gc 0} {$gc < $grid_cols} {incr gc} {
            set inside [expr {$gr > 0 && $gr <= $rows && $gc > 0 && $gc <= $cols}]
            place [expr {$inside ? $active : $dummy}] [expr {$gc * $W}] [expr {$gr * $H}]
        }
    }

    # guard ring
    ring_around $g $grid_rows $GW $GH

    # pins of the strap mesh and the ring
    variable port_count 0
    set nets [list OUTP OUTN VB]
    if {$variant eq "unit_cascode"} {
        lappend nets VCAS
    }
    set half [dict get $g strap_half]
    foreach net $nets {
        set xc [dict get $g strap_[string tolower $net]]
        rect m4 [expr {$xc - $half}] 0 [expr {$xc + $half}] 1000
        pin $net m4 [expr {$xc - $half}] 0 [expr {$xc + $half}] 1000
    }
    set ring_x0 [expr {-$ring_clearance - $ring_width}]
    pin VSS m1 $ring_x0 0 [expr {$ring_x0 + $ring_width}] 1000

    # switch tracks
    set bottom [expr {-$ring_clearance - $ring_width - $pin_reach}]
    set top [expr {$GH + $ring_clearance + $ring_width + $pin_reach}]
    set routes [dict create]
    foreach route [switch_route $rows] {
        lassign $route row direction pair
        dict set routes $row [list $direction $pair]
    }
    foreach entry $map {
        lassign $entry index row col
        lassign [dict get $routes $row] direction pair
        set x0 [expr {($col + 1) * $W}]
        set y0 [expr {($row + 1) * $H}]
        foreach side {p n} k [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
            set x [expr {$x0 + [track_x $g $k]}]
            set y [expr {$y0 + [dict get $g sw${side}_y]}]
            rect m1 [expr {$x - 200}] [expr {$y - 160}] [expr {$x + 200}] [expr {$y + 160}]
            rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
            rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
            set half [expr {[dict get $g track_width] / 2}]
            set pin [string toupper "SW$side"]\[$index\]
            if {$direction eq "down"} {
                rect m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $y
                pin $pin m2 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 400}]
            } else {
                rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $top
                pin $pin m2 [expr {$x - $half}] [expr {$top - 400}] [expr {$x + $half}] $top
            }
        }
    }

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    write_map $build/map/$name.map $map
    write_netlist $build/spice/$name.spice $name $variant $rows $cols $map ${-root}
    return $name
}

proc wastile::pin {text layer x1 y1 x2 y2} {
    variable port_count
    label_at $text $layer $x1 $y1 $x2 $y2
    incr port_count
    port make $port_count
}

# The p+ guard ring around a grid of tiles, and the VSS rail of each row of
# tiles brought out to it on both sides.
proc wastile::ring_around {g grid_rows GW GH} {
    variable ring_clearance
    variable ring_width
    set H [dict get $g height]
    guard_ring [expr {-$ring_clearance - $ring_width}] [expr {-$ring_clearance - $ring_width}] \
        [expr {$GW + $ring_clearance + $ring_width}] [expr {$GH + $ring_clearance + $ring_width}] $ring_width
    for {set gr 0} {$gr < $grid_rows} {incr gr} {
        set y0 [expr {$gr * $H + [dict get $g vss_y0]}]
        set y1 [expr {$gr * $H + [dict get $g vss_y1]}]
        rect m1 [expr {-$ring_clearance - 100}] $y0 0 $y1
        rect m1 $GW $y0 [expr {$GW + $ring_clearance + 100}] $y1
    }
}

proc wastile::guard_ring {x0 y0 x1 y1 width} {
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect psubdiff $a $b $c $d
    }
    set inset [expr {($width - 340) / 2}]
    set cx0 [expr {$x0 + $inset}]
    set cy0 [expr {$y0 + $inset}]
    set cx1 [expr {$x1 - $inset}]
    set cy1 [expr {$y1 - $inset}]
    foreach {a b c d} [list \
        $cx0 $cy0 $cx1 [expr {$cy0 + 340}] \
        $cx0 [expr {$cy1 - 340}] $cx1 $cy1 \
        $cx0 $cy0 [expr {$cx0 + 340}] $cy1 \
        [expr {$cx1 - 340}] $cy0 $cx1 $cy1] {
        rect psubdiffcont $a $b $c $d
        rect mcon $a $b $c $d
    }
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect m1 $a $b $c $d
    }
}
