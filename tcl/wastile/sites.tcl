namespace eval wastile {
    # nets that each kind of site names, in the order of its leaf netlist's ports
    variable site_ports [dict create \
        stack_top {OUTP OUTN VB S VSS SWP SWN} \
        stack_tile {OUTP OUTN D VB S VSS}]
    variable max_gates 5
    variable bus_pitch 1000
    variable bus_width 500
    # routed chain joins: heights in the tile, and metal-4 tracks over the switch channel
    variable link_y0 3000
    variable link_pitch 800
    variable link_x0 15200
    variable link_track_pitch 900
    # pins and frame of each site array built, for the assemblies above it
    variable site_pins [dict create]
    variable site_frames [dict create]
}

proc wastile::site_pin {array text layer x0 y0 x1 y1} {
    variable site_pins
    pin $text $layer $x0 $y0 $x1 $y1
    dict set site_pins $array $text [list $layer $x0 $y0 $x1 $y1]
}

proc wastile::site_leaf {kind} {
    if {$kind eq "dummy"} {
        return wastile_site_dummy
    }
    return wastile_$kind
}

# SITE LIST
# Returns a dict from "row,col" to {kind nets}, after every check that the
# layout and the netlist rely on.
proc wastile::check_sites {rows cols sites gates} {
    variable site_ports
    variable max_gates
    set name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
    if {[llength $gates] < 1 || [llength $gates] > $max_gates} {
        error "gates [_shown $gates] must name 1 to $max_gates gate lines"
    }
    if {[llength [lsort -unique $gates]] != [llength $gates]} {
        error "gates [_shown $gates] names a line twice"
    }
    foreach net $gates {
        if {![regexp $name_pattern $net] || $net eq "VSS"} {
            error "gate line [_shown $net] is not a net name"
        }
    }
    if {[llength $sites] == 0} {
        error "the site list is empty"
    }

    set table [dict create]
    foreach site $sites {
        if {[llength $site] != 4} {
            error "site [_shown $site] is not {row col kind nets}"
        }
        lassign $site row col kind nets
        if {![string is integer -strict $row] || $row < 0 || $row >= $rows
            || ![string is integer -strict $col] || $col < 0 || $col >= $cols} {
            error "site [_shown $row],[_shown $col] is outside the $rows x $cols interior"
        }
        if {![dict exists $site_ports $kind]} {
            error "site $row,$col has kind [_shown $kind]; use [join [dict keys $site_ports] { or }]"
        }
        if {[dict exists $table $row,$col]} {
            error "site $row,$col is listed twice"
        }
        if {[llength $nets] % 2 != 0} {
            error "site $row,$col: nets [_shown $nets] is not a list of port and net"
        }
        set needed [lsearch -all -inline -not [dict get $site_ports $kind] VSS]
        if {[lsort [dict keys $nets]] ne [lsort $needed]} {
            error "site $row,$col ($kind) names [lsort [dict keys $nets]]; it needs [lsort $needed]"
        }
        dict for {port net} $nets {
            if {![regexp $name_pattern $net]} {
                error "site $row,$col: $port net [_shown $net] is not a net name"
            }
        }
        if {[dict get $nets VB] ni $gates} {
            error "site $row,$col: gate [dict get $nets VB] is not one of the gate lines $gates"
        }
        dict set table $row,$col [list $kind $nets]
    }

    # stack chains
    set drivers [dict create]
    set takers [dict create]
    dict for {place entry} $table {
        lassign $entry kind nets
        if {$kind eq "stack_tile"} {
            set drain [dict get $nets D]
            if {$drain eq "VSS" || $drain in $gates} {
                error "site $place drives $drain, which is no chain net"
            }
            if {[dict exists $drivers $drain]} {
                error "chain net $drain is driven by sites [dict get $drivers $drain] and $place"
            }
            dict set drivers $drain $place
        }
        set source [dict get $nets S]
        if {$source ne "VSS"} {
            if {[dict exists $takers $source]} {
                error "chain net $source is taken by sites [dict get $takers $source] and $place"
            }
            dict set takers $source $place
        }
    }
    dict for {place entry} $table {
        lassign $entry kind nets
        set source [dict get $nets S]
        if {$source ne "VSS" && ![dict exists $drivers $source]} {
            error "site $place takes its source $source, but no stack_tile drives it"
        }
        if {$kind eq "stack_tile" && ![dict exists $takers [dict get $nets D]]} {
            error "site $place drives [dict get $nets D], but no site takes it"
        }
    }
    # every stack_tile lies on a chain from VSS to a stack_top
    set reached [dict create]
    dict for {place entry} $table {
        lassign $entry kind nets
        if {$kind ne "stack_top"} {
            continue
        }
        set source [dict get $nets S]
        while {$source ne "VSS"} {
            set below [dict get $drivers $source]
            dict set reached $below 1
            set source [dict get [lindex [dict get $table $below] 1] S]
        }
    }
    dict for {place entry} $table {
        if {[lindex $entry 0] eq "stack_tile" && ![dict exists $reached $place]} {
            error "site $place lies on a chain that ends in no stack_top"
        }
    }

    # switch nets stand alone
    set switches {}
    set others $gates
    lappend others VSS
    dict for {place entry} $table {
        lassign $entry kind nets
        dict for {port net} $nets {
            if {$port in {SWP SWN}} {
                lappend switches $net
            } else {
                lappend others $net
            }
        }
    }
    foreach net $switches {
        if {[llength [lsearch -all -exact $switches $net]] > 1 || $net in $others} {
            error "switch net $net is used more than once; each switch line is its own pin"
        }
    }
    return $table
}

# Chain joins whose source site is not directly above the driving tile, as
# {net driver taker} sorted by driver; these are routed in the array.
proc wastile::chain_links {table} {
    set drivers [dict create]
    dict for {place entry} $table {
        lassign $entry kind nets
        if {$kind eq "stack_tile"} {
            dict set drivers [dict get $nets D] $place
        }
    }
    set links {}
    dict for {place entry} $table {
        set source [dict get [lindex $entry 1] S]
        if {$source eq "VSS"} {
            continue
        }
        set driver [dict get $drivers $source]
        lassign [split $driver ,] row col
        if {$place ne "[expr {$row + 1}],$col"} {
            lappend links [list $source $driver $place]
        }
    }
    return [lsort -dictionary -index 1 $links]
}

# Output nets that are no gate line leave at the bottom edge on their strap.
# Sites that share a net are joined across shared edges; each net must form
# one piece that reaches, in some column, a site with only dummies below.
proc wastile::output_exits {rows cols table gates} {
    set owner [dict create]
    dict for {place entry} $table {
        lassign $entry kind nets
        foreach side {OUTP OUTN} {
            dict set owner $place,$side $place,$side
        }
    }
    set find {{owner node} {
        while {[dict get $owner $node] ne $node} {
            set node [dict get $owner $node]
        }
        return $node
    }}
    dict for {place entry} $table {
        lassign [split $place ,] row col
        set nets [lindex $entry 1]
        foreach side {OUTP OUTN} {
            set net [dict get $nets $side]
            foreach neighbour [list [expr {$row + 1}],$col $row,[expr {$col + 1}]] {
                if {[dict exists $table $neighbour]
                    && [dict get [lindex [dict get $table $neighbour] 1] $side] eq $net} {
                    set a [apply $find $owner $place,$side]
                    set b [apply $find $owner $neighbour,$side]
                    dict set owner $a $b
                }
            }
        }
        if {[dict get $nets OUTP] eq [dict get $nets OUTN] && [dict get $nets OUTP] ni $gates} {
            error "site $place has OUTP and OUTN on one net [dict get $nets OUTP]; only a gate line may join them"
        }
    }

    set pieces [dict create]
    set exits [dict create]
    dict for {place entry} $table {
        lassign [split $place ,] row col
        set nets [lindex $entry 1]
        set lowest 1
        for {set r 0} {$r < $row} {incr r} {
            if {[dict exists $table $r,$col]} {
                set lowest 0
            }
        }
        foreach side {OUTP OUTN} {
            set net [dict get $nets $side]
            if {$net in $gates} {
                continue
            }
            dict lappend pieces $net [apply $find $owner $place,$side]
            if {$lowest && ![dict exists $exits $net]} {
                dict set exits $net [list $row $col $side]
            }
        }
    }
    dict for {net roots} $pieces {
        if {[llength [lsort -unique $roots]] > 1} {
            error "output net $net lies in [llength [lsort -unique $roots]] pieces that no shared edge joins"
        }
        if {![dict exists $exits $net]} {
            error "output net $net has no site with only dummies below it, so it cannot reach the bottom edge"
        }
    }
    return $exits
}

# TILER WITH SITES
proc wastile::site_array {options} {
    variable ring_clearance
    variable ring_width
    variable pin_reach
    variable bus_pitch
    variable bus_width
    variable kits
    variable site_pins
    dict with options {}
    set name ${-name}
    set build ${-build}
    set gates ${-gates}
    if {${-variant} ne "unit"} {
        error "sites use the unit's geometry; variant ${-variant} has no site tiles"
    }
    if {${-kit} ni $kits} {
        error "kit [_shown ${-kit}] is not supported; only [join $kits {, }]" {} {WASTILE kit}
    }
    set rows [_count rows ${-rows}]
    set cols [_count cols ${-cols}]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "name $name is not a cell name (letters, digits and underscores)"
    }
    if {${-route} ni {split down}} {
        error "route [_shown ${-route}] is unknown; use split or down"
    }
    set table [check_sites $rows $cols ${-sites} $gates]
    set exits [output_exits $rows $cols $table $gates]

    set g [geometry unit]
    set W [dict get $g width]
    set H [dict get $g height]
    foreach folder {mag gds spice map} {
        file mkdir $build/$folder
    }
    foreach kind {stack_top stack_tile dummy} {
        set cell [site_leaf $kind]
        draw_tile $cell unit [expr {$kind eq "dummy"}] $kind
        save_cell $cell $build/mag
    }

    load $name -silent
    select top cell
    erase *
    set grid_cols [expr {$cols + 2}]
    set grid_rows [expr {$rows + 2}]
    set GW [expr {$grid_cols * $W}]
    set GH [expr {$grid_rows * $H}]

    # sites and dummies
    for {set gr 0} {$gr < $grid_rows} {incr gr} {
        for {set gc 0} {$gc < $grid_cols} {incr gc} {
            set place [expr {$gr - 1}],[expr {$gc - 1}]
            set kind [expr {[dict exists $table $place] ? [lindex [dict get $table $place] 0] : "dummy"}]
            place [site_leaf $kind] [expr {$gc * $W}] [expr {$gr * $H}]
        }
    }

    # joins between sites
    set gap [dict get $g rail_gap]
    set strap_half [dict get $g strap_half]
    set chain_x [dict get $g chain_x]
    dict for {place entry} $table {
        lassign [split $place ,] row col
        lassign $entry kind nets
        set x0 [expr {($col + 1) * $W}]
        set y0 [expr {($row + 1) * $H}]
        set right $row,[expr {$col + 1}]
        if {[dict exists $table $right]} {
            set other [lindex [dict get $table $right] 1]
            foreach side {OUTP OUTN} rail {outp outn} {
                if {[dict get $other $side] eq [dict get $nets $side]} {
                    rect m3 [expr {$x0 + $W - $gap - 100}] [expr {$y0 + [dict get $g ${rail}_y0]}] \
                        [expr {$x0 + $W + $gap + 100}] [expr {$y0 + [dict get $g ${rail}_y1]}]
                }
            }
        }
        set above [expr {$row + 1}],$col
        if {[dict exists $table $above]} {
            set other [lindex [dict get $table $above] 1]
            foreach side {OUTP OUTN} strap {outp outn} {
                if {[dict get $other $side] eq [dict get $nets $side]} {
                    set xc [expr {$x0 + [dict get $g strap_$strap]}]
                    rect m4 [expr {$xc - $strap_half}] [expr {$y0 + $H - $gap - 100}] \
                        [expr {$xc + $strap_half}] [expr {$y0 + $H + $gap + 100}]
                }
            }
            if {$kind eq "stack_tile" && [dict get $other S] eq [dict get $nets D]} {
                rect m2 [expr {$x0 + $chain_x - 150}] [expr {$y0 + $H - $gap - 100}] \
                    [expr {$x0 + $chain_x + 150}] [expr {$y0 + $H + $gap + 100}]
            }
        }
        if {[dict get $nets S] eq "VSS"} {
            set yc [expr {([dict get $g vss_y0] + [dict get $g vss_y1]) / 2}]
            rect via1 [expr {$x0 + $chain_x - 130}] [expr {$y0 + $yc - 130}] \
                [expr {$x0 + $chain_x + 130}] [expr {$y0 + $yc + 130}]
        }

        # gate taps, and rails on a gate line
        foreach rail {vb outp outn} port {VB OUTP OUTN} {
            set net [dict get $nets $port]
            set k [lsearch -exact $gates $net]
            if {$k < 0} {
                continue
            }
            set xc [expr {$x0 + [lindex [dict get $g gate_lines] $k]}]
            set yc [expr {$y0 + ([dict get $g ${rail}_y0] + [dict get $g ${rail}_y1]) / 2}]
            via3_at $xc $yc
        }
    }

    set k 0
    foreach link [chain_links $table] {
        chain_route $g $link $k
        incr k
    }

    # guard ring
    ring_around $g $grid_rows $GW $GH
    variable port_count 0
    set ring_x0 [expr {-$ring_clearance - $ring_width}]
    dict set site_pins $name [dict create]
    site_pin $name VSS m1 $ring_x0 0 [expr {$ring_x0 + $ring_width}] 1000

    # switch tracks
    set bottom [expr {-$ring_clearance - $ring_width - $pin_reach}]
    set top [expr {$GH + $ring_clearance + $ring_width + $pin_reach}]
    set routes [dict create]
    foreach route [site_routes $g $rows ${-route}] {
        lassign $route row direction pair
        dict set routes $row [list $direction $pair]
    }
    set track_half [expr {[dict get $g track_width] / 2}]
    dict for {place entry} $table {
        lassign [split $place ,] row col
        lassign $entry kind nets
        if {$kind ne "stack_top"} {
            continue
        }
        lassign [dict get $routes $row] direction pair
        set x0 [expr {($col + 1) * $W}]
        set y0 [expr {($row + 1) * $H}]
        foreach side {p n} k [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
            set x [expr {$x0 + [track_x $g $k]}]
            set y [expr {$y0 + [dict get $g sw${side}_y]}]
            rect m1 [expr {$x - 200}] [expr {$y - 160}] [expr {$x + 200}] [expr {$y + 160}]
            rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
            rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
            set net [dict get $nets [string toupper "SW$side"]]
            if {$direction eq "down"} {
                rect m2 [expr {$x - $track_half}] $bottom [expr {$x + $track_half}] $y
                site_pin $name $net m2 [expr {$x - $track_half}] $bottom [expr {$x + $track_half}] [expr {$bottom + 400}]
            } else {
                rect m2 [expr {$x - $track_half}] $y [expr {$x + $track_half}] $top
                site_pin $name $net m2 [expr {$x - $track_half}] [expr {$top - 400}] [expr {$x + $track_half}] $top
            }
        }
    }

    # outputs leave at the bottom on their straps
    dict for {net exit} $exits {
        lassign $exit row col side
        set xc [expr {($col + 1) * $W + [dict get $g strap_[string tolower $side]]}]
        set y1 [expr {($row + 1) * $H + $gap + 100}]
        rect m4 [expr {$xc - $strap_half}] $bottom [expr {$xc + $strap_half}] $y1
        site_pin $name $net m4 [expr {$xc - $strap_half}] $bottom [expr {$xc + $strap_half}] [expr {$bottom + 1000}]
    }

    # gate lines meet their buses above the top pins
    set line_half [dict get $g gate_line_half]
    foreach net $gates k [lrange {0 1 2 3 4} 0 [expr {[llength $gates] - 1}]] {
        set yc [expr {$top + $bus_pitch + $k * $bus_pitch}]
        set bus_x0 [expr {-$ring_clearance - $ring_width}]
        set bus_x1 [expr {$GW + $ring_clearance + $ring_width}]
        rect m3 $bus_x0 [expr {$yc - $bus_width / 2}] $bus_x1 [expr {$yc + $bus_width / 2}]
        for {set gc 0} {$gc < $grid_cols} {incr gc} {
            set xc [expr {$gc * $W + [lindex [dict get $g gate_lines] $k]}]
            rect m4 [expr {$xc - $line_half}] $GH [expr {$xc + $line_half}] [expr {$yc + 250}]
            via3_at $xc $yc
        }
        site_pin $name $net m3 $bus_x0 [expr {$yc - $bus_width / 2}] [expr {$bus_x0 + 1000}] [expr {$yc + $bus_width / 2}]
    }

    variable site_frames
    set ring_outer [expr {$ring_clearance + $ring_width}]
    dict set site_frames $name [dict create width $GW height $GH ring_outer $ring_outer \
        ring_width $ring_width top $top bottom $bottom]

    select top cell
    save_cell $name $build/mag
    gds write $build/gds/$name.gds
    write_site_netlist $build/spice/$name.spice $name $rows $cols $table $gates $exits ${-root}
    return $name
}

# Ports: the gate lines, the output nets in the order of their exits, the
# switch nets in site order, VSS.
proc wastile::site_ports_of {table gates exits} {
    set ports $gates
    foreach net [lsort -dictionary [dict keys $exits]] {
        lappend ports $net
    }
    foreach place [lsort -dictionary [dict keys $table]] {
        lassign [dict get $table $place] kind nets
        if {$kind eq "stack_top"} {
            lappend ports [dict get $nets SWP] [dict get $nets SWN]
        }
    }
    lappend ports VSS
    return $ports
}

proc wastile::write_site_netlist {path name rows cols table gates exits root} {
    variable site_ports
    set handle [open $path w]
    puts $handle "* $name: written by wastile::array from its site list and the leaf netlists in cells/"
    foreach kind {stack_top stack_tile dummy} {
        puts $handle [string trim [read_leaf $root [site_leaf $kind]]]
        puts $handle ""
    }
    puts $handle ".subckt $name [join [site_ports_of $table $gates $exits]]"
    for {set gr 0} {$gr < $rows + 2} {incr gr} {
        for {set gc 0} {$gc < $cols + 2} {incr gc} {
            set place [expr {$gr - 1}],[expr {$gc - 1}]
            if {[dict exists $table $place]} {
                lassign [dict get $table $place] kind nets
                dict set nets VSS VSS
                set pins {}
                foreach port [dict get $site_ports $kind] {
                    lappend pins [dict get $nets $port]
                }
                puts $handle "Xr[expr {$gr - 1}]c[expr {$gc - 1}] [join $pins] [site_leaf $kind]"
            } else {
                puts $handle "Xd${gr}_${gc} VSS [site_leaf dummy]"
            }
        }
    }
    puts $handle ".ends"
    close $handle
}

# Switch tracks of each row: split (the lower half down, the upper half up)
# or all down, one pair of channel tracks a row.
proc wastile::site_routes {g rows route} {
    if {$route eq "split"} {
        return [switch_route $rows]
    }
    if {2 * $rows > [dict get $g tracks]} {
        error "route down needs [expr {2 * $rows}] channel tracks; a tile has [dict get $g tracks]"
    }
    set routes {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend routes [list $r down $r]
    }
    return $routes
}

# ROUTED CHAIN JOINS
# Join k leaves the driving tile's drain strap on metal 3 at its own height
# in the tile's free band between the gate rail and the output rails, rises
# or falls on metal 4 over the driving column's switch channel, and comes
# back on metal 3 at the same height to the taking tile's source strap.
proc wastile::chain_route {g link k} {
    variable link_y0
    variable link_pitch
    variable link_x0
    variable link_track_pitch
    lassign $link net driver taker
    lassign [split $driver ,] ra ca
    lassign [split $taker ,] rb cb
    set W [dict get $g width]
    set H [dict get $g height]
    set chain_x [dict get $g chain_x]
    set y [expr {$link_y0 + $k * $link_pitch}]
    set xv [expr {$link_x0 + $k * $link_track_pitch}]
    set tail [expr {([dict get $g tail_y0] + [dict get $g tail_y1]) / 2}]
    if {$y + 400 > [dict get $g tail_y0] || $xv + 250 > [dict get $g track_last] - 150} {
        error "chain join $k ($net) has no room in the tile; a site array holds at most $k routed joins"
    }
    set xa [expr {($ca + 1) * $W + $chain_x}]
    set ya [expr {($ra + 1) * $H + $y}]
    set xb [expr {($cb + 1) * $W + $chain_x}]
    set yb [expr {($rb + 1) * $H + $y}]

    # drain strap down, source strap up
    rect m2 [expr {$xa - 150}] [expr {$ya - 200}] [expr {$xa + 150}] [expr {($ra + 1) * $H + $tail}]
    rect m2 [expr {$xb - 150}] [expr {($rb + 1) * $H + [dict get $g source_bar_y1] - 200}] [expr {$xb + 150}] [expr {$yb + 200}]
    foreach {x yc} [list $xa $ya $xb $yb] {
        rect via2 [expr {$x - 140}] [expr {$yc - 140}] [expr {$x + 140}] [expr {$yc + 140}]
        rect m3 [expr {$x - 250}] [expr {$yc - 250}] [expr {$x + 250}] [expr {$yc + 250}]
    }
    if {$ra == $rb} {
        rect m3 [expr {min($xa, $xb)}] [expr {$ya - 200}] [expr {max($xa, $xb)}] [expr {$ya + 200}]
        return
    }
    set x [expr {($ca + 1) * $W + $xv}]
    rect m3 $xa [expr {$ya - 200}] $x [expr {$ya + 200}]
    rect m3 [expr {min($x, $xb)}] [expr {$yb - 200}] [expr {max($x, $xb)}] [expr {$yb + 200}]
    foreach yc [list $ya $yb] {
        rect m3 [expr {$x - 250}] [expr {$yc - 250}] [expr {$x + 250}] [expr {$yc + 250}]
        via3_at $x $yc
    }
    rect m4 [expr {$x - 250}] [expr {min($ya, $yb) - 250}] [expr {$x + 250}] [expr {max($ya, $yb) + 250}]
}
