namespace eval wastile {
    variable sizes [dict create \
        source_width 32000 source_length 3000 source_fingers 4 \
        switch_width 8000 switch_length 150 \
        cascode_width 8000 cascode_length 500]
    variable tracks 16
    variable track_pitch 500
    variable track_width 300
}

# Coordinates are in nm and reach Magic with a unit, whatever its snap setting.
proc wastile::nm {value} {
    if {$value % 5 != 0} {
        error "coordinate $value nm is off the 5 nm grid"
    }
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc wastile::rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc wastile::label_at {text layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $text c $layer
}

# Stacked contact from local interconnect up to the metal named by top.
proc wastile::stack {xc yc top} {
    rect li [expr {$xc - 165}] [expr {$yc - 165}] [expr {$xc + 165}] [expr {$yc + 165}]
    rect mcon [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
    rect m1 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
    if {$top eq "m1"} return
    rect via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    rect m2 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
    if {$top eq "m2"} return
    rect via2 [expr {$xc - 140}] [expr {$yc - 140}] [expr {$xc + 140}] [expr {$yc + 140}]
    rect m3 [expr {$xc - 250}] [expr {$yc - 250}] [expr {$xc + 250}] [expr {$yc + 250}]
}

proc wastile::via3_at {xc yc} {
    rect via3 [expr {$xc - 160}] [expr {$yc - 160}] [expr {$xc + 160}] [expr {$yc + 160}]
}

# GEOMETRY
# One dictionary holds every coordinate that the tile, the tiler and the
# tests share, so that the drawn tile and its neighbours agree on one pitch.
proc wastile::geometry {variant} {
    variable sizes
    variable tracks
    variable track_pitch
    variable track_width
    set g [dict create]
    set sd 600
    set fingers [dict get $sizes source_fingers]
    set length [dict get $sizes source_length]
    set finger_width [expr {[dict get $sizes source_width] / $fingers}]
    dict set g sd $sd
    dict set g fingers $fingers
    dict set g length $length
    dict set g finger_width $finger_width
    dict set g cascode_length [dict get $sizes cascode_length]

    # source
    set x0 500
    dict set g source_x0 $x0
    dict set g source_x1 [expr {$x0 + $sd + $fingers * ($length + $sd)}]
    dict set g source_y0 1800
    dict set g source_y1 [expr {1800 + $finger_width}]
    dict set g vss_y0 150
    dict set g vss_y1 750
    dict set g bar_y0 1000
    dict set g bar_y1 1500
    dict set g vb_y0 950
    dict set g vb_y1 1550

    # cascode band between source and pair
    set top [expr {[dict get $g source_y1] + 300}]
    if {$variant eq "unit_cascode"} {
        set cw [expr {[dict get $sizes cascode_width] / 2}]
        dict set g mid_y0 [expr {$top + 300}]
        dict set g mid_y1 [expr {$top + 700}]
        dict set g cascode_y0 [expr {$top + 1500}]
        dict set g cascode_y1 [expr {$top + 1500 + $cw}]
        dict set g cascode_finger_width $cw
        dict set g vcas_y0 [expr {$top + 1500 + $cw + 350}]
        dict set g vcas_y1 [expr {$top + 1500 + $cw + 950}]
        set top [expr {$top + 1500 + $cw + 1100}]
    }
    dict set g tail_y0 [expr {$top + 300}]
    dict set g tail_y1 [expr {$top + 700}]

    # steering pair
    set sw [expr {[dict get $sizes switch_width] / 2}]
    dict set g switch_finger_width $sw
    dict set g switch_length [dict get $sizes switch_length]
    dict set g pair_y0 [expr {$top + 1300}]
    dict set g pair_y1 [expr {$top + 1300 + $sw}]
    dict set g pair_x0 5000
    # cascode drain column in line with the pair's middle tail column
    dict set g cascode_x0 [expr {5000 + 2 * ($sd + [dict get $sizes switch_length]) - [dict get $sizes cascode_length]}]
    set py1 [dict get $g pair_y1]
    dict set g outp_y0 [expr {[dict get $g pair_y0] + 600}]
    dict set g outp_y1 [expr {[dict get $g pair_y0] + 1400}]
    dict set g outn_y0 [expr {$py1 - 1400}]
    dict set g outn_y1 [expr {$py1 - 600}]
    dict set g swn_y [expr {$py1 + 510}]
    dict set g swp_y [expr {$py1 + 1360}]
    dict set g stub_half 160

    # switch channel
    set channel_x0 [expr {[dict get $g source_x1] + 500}]
    dict set g channel_x0 $channel_x0
    dict set g track_pitch $track_pitch
    dict set g track_width $track_width
    dict set g tracks $tracks
    set last [expr {$channel_x0 + $track_width / 2 + ($tracks - 1) * $track_pitch}]
    dict set g track_last $last
    dict set g width [expr {$last + $track_width / 2 + 400}]
    dict set g height [expr {$py1 + 1360 + 160 + 480}]

    # output and bias straps on metal 4
    dict set g strap_outp 2500
    dict set g strap_outn 6500
    dict set g strap_vb 10500
    dict set g strap_vcas 12500
    dict set g strap_half 500

    # site tiles: rails stop short of the edges, five gate lines on metal 4,
    # and the stack chain on metal 2
    dict set g rail_gap 150
    dict set g gate_lines {10300 11300 12300 13300 14300}
    dict set g gate_line_half 300
    dict set g chain_x 10000
    dict set g tile_stack_x 4500
    dict set g tap_x 2600
    dict set g source_bar_y0 2000
    dict set g source_bar_y1 2400
    return $g
}

proc wastile::track_x {g k} {
    return [expr {[dict get $g channel_x0] + [dict get $g track_width] / 2 + $k * [dict get $g track_pitch]}]
}

# LEAF TILE
# dummy = 1 ties every terminal of every device to VSS and drops the gate stubs.
# A site tile (site = stack_top, stack_tile or dummy) keeps the unit's geometry
# for the tiler's site list: its source comes from the tile below on metal 2
# (stack_top, stack_tile), its drain goes to the tile above (stack_tile, whose
# pair is tied to the drain), and its rails stop short of the edges so that the
# tiler joins only the sites that share a net.
proc wastile::draw_tile {cellname variant dummy {site ""}} {
    variable sizes
    set g [geometry $variant]
    if {$site ni {"" stack_top stack_tile dummy}} {
        error "site tile $site is unknown; use stack_top, stack_tile or dummy"
    }
    if {$site eq "dummy"} {
        set dummy 1
    }
    set chained [expr {$site in {stack_top stack_tile}}]
    set tied_pair [expr {$dummy || $site eq "stack_tile"}]
    set W [dict get $g width]
    set H [dict get $g height]
    set sd [dict get $g sd]
    set length [dict get $g length]
    set fingers [dict get $g fingers]
    set sx0 [dict get $g source_x0]
    set sx1 [dict get $g source_x1]
    set sy0 [dict get $g source_y0]
    set sy1 [dict get $g source_y1]

    load $cellname -silent
    select top cell
    erase *

    # substrate tap and VSS rail
    rect m1 0 [dict get $g vss_y0] $W [dict get $g vss_y1]
    rect psubdiff 300 250 [expr {$W - 300}] 650
    rect psubdiffcont 420 365 [expr {$W - 420}] 535
    rect li 340 330 [expr {$W - 340}] 570
    rect mcon 450 365 [expr {$W - 450}] 535

    # source fingers
    rect ndiff $sx0 $sy0 $sx1 $sy1
    set bar_y0 [dict get $g bar_y0]
    set bar_y1 [dict get $g bar_y1]
    for {set j 0} {$j < $fingers} {incr j} {
        set gx [expr {$sx0 + $sd + $j * ($length + $sd)}]
        rect poly $gx $bar_y0 [expr {$gx + $length}] [expr {$sy1 + 300}]
        rect nfet $gx $sy0 [expr {$gx + $length}] $sy1
    }
    rect poly [expr {$sx0 + $sd}] $bar_y0 [expr {$sx1 - $sd}] $bar_y1
    set tail_y0 [dict get $g tail_y0]
    set tail_y1 [dict get $g tail_y1]
    set drain_top [expr {[dict exists $g mid_y1] ? [dict get $g mid_y1] : $tail_y1}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xc [expr {$sx0 + $i * ($length + $sd) + $sd / 2}]
        rect ndiffc [expr {$xc - 85}] [expr {$sy0 + 100}] [expr {$xc + 85}] [expr {$sy1 - 100}]
        set li_top [expr {$i % 2 == 0 && !$chained ? $sy1 + 770 : $sy1 - 20}]
        rect li [expr {$xc - 85}] [expr {$sy0 + 20}] [expr {$xc + 85}] $li_top
        rect mcon [expr {$xc - 85}] [expr {$sy0 + 150}] [expr {$xc + 85}] [expr {$sy1 - 150}]
        if {$i % 2 == 0 && $chained} {
            rect m1 [expr {$xc - 150}] [expr {$sy0 + 100}] [expr {$xc + 150}] [expr {$sy1 - 100}]
            set yc [expr {([dict get $g source_bar_y0] + [dict get $g source_bar_y1]) / 2}]
            rect via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
        } elseif {$i % 2 == 0} {
            rect m1 [expr {$xc - 150}] [dict get $g vss_y0] [expr {$xc + 150}] [expr {$sy1 - 100}]
        } else {
            set bottom [expr {$dummy ? [dict get $g vss_y0] : $sy0 + 100}]
            rect m1 [expr {$xc - 150}] $bottom [expr {$xc + 150}] $drain_top
            # gate line contact below each drain column
            set yc [expr {($bar_y0 + $bar_y1) / 2}]
            rect polycont [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
            if {$dummy} {
                rect li [expr {$xc - 165}] 330 [expr {$xc + 165}] [expr {$yc + 165}]
            } else {
                stack $xc $yc m3
            }
        }
    }
    # second tap above the source, fed through the source columns on li, so
    # that the pair lies within the latch-up distance of a tap in a lone tile
    rect psubdiff $sx0 [expr {$sy1 + 450}] $sx1 [expr {$sy1 + 850}]
    rect psubdiffcont [expr {$sx0 + 120}] [expr {$sy1 + 565}] [expr {$sx1 - 120}] [expr {$sy1 + 735}]
    if {$chained} {
        # the source is no longer VSS, so the tap takes VSS from a column of its own
        set xt [dict get $g tap_x]
        rect li [expr {$xt - 165}] [expr {$sy1 + 485}] [expr {$xt + 165}] [expr {$sy1 + 815}]
        rect mcon [expr {$xt - 85}] [expr {$sy1 + 565}] [expr {$xt + 85}] [expr {$sy1 + 735}]
        rect m1 [expr {$xt - 150}] [dict get $g vss_y0] [expr {$xt + 150}] [expr {$sy1 + 815}]
    } else {
        rect li [expr {$sx0 + 40}] [expr {$sy1 + 530}] [expr {$sx1 - 40}] [expr {$sy1 + 770}]
    }

    set drain_left [expr {$sx0 + $length + $sd + $sd / 2 - 150}]
    set drain_right [expr {$sx0 + ($fingers - 1) * ($length + $sd) + $sd / 2 + 150}]

    if {$variant eq "unit_cascode"} {
        draw_cascode $g $dummy $drain_left $drain_right
        set cascode_drain [expr {[dict get $g cascode_x0] + [dict get $g sd] * 3 / 2 + [dict get $sizes cascode_length]}]
        draw_pair $g $dummy [expr {$cascode_drain - 150}] [expr {$cascode_drain + 150}]
    } else {
        draw_pair $g $tied_pair $drain_left $drain_right
    }

    if {$site ne ""} {
        draw_site_metal $g $site
        return
    }

    # rails on metal 3, straps on metal 4
    set half [dict get $g strap_half]
    rect m3 0 [dict get $g vb_y0] $W [dict get $g vb_y1]
    rect m3 0 [dict get $g outp_y0] $W [dict get $g outp_y1]
    rect m3 0 [dict get $g outn_y0] $W [dict get $g outn_y1]
    set straps [list outp outn vb]
    if {$variant eq "unit_cascode"} {
        rect m3 0 [dict get $g vcas_y0] $W [dict get $g vcas_y1]
        lappend straps vcas
    }
    foreach net $straps {
        set xc [dict get $g strap_$net]
        rect m4 [expr {$xc - $half}] 0 [expr {$xc + $half}] $H
        set yc [expr {([dict get $g ${net}_y0] + [dict get $g ${net}_y1]) / 2}]
        via3_at [expr {$xc - 200}] $yc
        via3_at [expr {$xc + 200}] $yc
    }

}

# Rails of a site tile stop short of its edges by rail_gap, and its straps of
# its top and bottom; the five gate lines run through every site tile.
proc wastile::draw_site_metal {g site} {
    set W [dict get $g width]
    set H [dict get $g height]
    set gap [dict get $g rail_gap]
    set half [dict get $g gate_line_half]
    foreach xc [dict get $g gate_lines] {
        rect m4 [expr {$xc - $half}] 0 [expr {$xc + $half}] $H
    }
    if {$site eq "dummy"} {
        return
    }

    # rails and output straps
    foreach net {vb outp outn} {
        rect m3 $gap [dict get $g ${net}_y0] [expr {$W - $gap}] [dict get $g ${net}_y1]
    }
    set half [dict get $g strap_half]
    foreach net {outp outn} {
        set xc [dict get $g strap_$net]
        rect m4 [expr {$xc - $half}] $gap [expr {$xc + $half}] [expr {$H - $gap}]
        set yc [expr {([dict get $g ${net}_y0] + [dict get $g ${net}_y1]) / 2}]
        via3_at [expr {$xc - 200}] $yc
        via3_at [expr {$xc + 200}] $yc
    }

    # source from the tile below
    set x [dict get $g chain_x]
    set sd [dict get $g sd]
    set bar_y0 [dict get $g source_bar_y0]
    set bar_y1 [dict get $g source_bar_y1]
    rect m2 [expr {[dict get $g source_x0] + $sd / 2 - 150}] $bar_y0 [expr {[dict get $g source_x1] - $sd / 2 + 150}] $bar_y1
    rect m2 [expr {$x - 150}] $gap [expr {$x + 150}] $bar_y1

    # drain to the tile above
    if {$site eq "stack_tile"} {
        set yc [expr {([dict get $g tail_y0] + [dict get $g tail_y1]) / 2}]
        rect via1 [expr {$x - 130}] [expr {$yc - 130}] [expr {$x + 130}] [expr {$yc + 130}]
        rect m2 [expr {$x - 150}] [expr {$yc - 200}] [expr {$x + 150}] [expr {$H - $gap}]

        # ports, for the tile signed off on its own
        variable port_count 0
        foreach net {OUTP OUTN} rail {outp outn} {
            pin $net m3 $gap [dict get $g ${rail}_y0] [expr {$gap + 1000}] [dict get $g ${rail}_y1]
        }
        pin D m2 [expr {$x - 150}] [expr {$H - $gap - 600}] [expr {$x + 150}] [expr {$H - $gap}]
        pin VB m3 $gap [dict get $g vb_y0] [expr {$gap + 1000}] [dict get $g vb_y1]
        pin S m2 [expr {$x - 150}] $gap [expr {$x + 150}] [expr {$gap + 600}]
        pin VSS m1 0 [dict get $g vss_y0] 1000 [dict get $g vss_y1]
    }
}

proc wastile::draw_pair {g dummy drain_left drain_right} {
    set sd [dict get $g sd]
    set length [dict get $g switch_length]
    set x0 [dict get $g pair_x0]
    set y0 [dict get $g pair_y0]
    set y1 [dict get $g pair_y1]
    set tail_y0 [dict get $g tail_y0]
    set tail_y1 [dict get $g tail_y1]
    set x1 [expr {$x0 + 5 * $sd + 4 * $length}]

    # tail bus
    rect m1 [expr {min($drain_left, $x0 + $sd / 2 - 150)}] $tail_y0 [expr {max($drain_right, $x1 - $sd / 2 + 150)}] $tail_y1

    # T gP DP gP T gN DN gN T
    rect ndiff $x0 $y0 $x1 $y1
    set gates {}
    for {set j 0} {$j < 4} {incr j} {
        set gx [expr {$x0 + $sd + $j * ($length + $sd)}]
        lappend gates $gx
        rect poly $gx [expr {$y0 - 200}] [expr {$gx + $length}] [expr {$y1 + 700}]
        rect nfetlvt $gx $y0 [expr {$gx + $length}] $y1
    }
    set bar_y0 [expr {$y1 + 300}]
    set bar_y1 [expr {$y1 + 700}]
    rect poly [lindex $gates 0] $bar_y0 [expr {[lindex $gates 1] + $length}] $bar_y1
    rect poly [lindex $gates 2] $bar_y0 [expr {[lindex $gates 3] + $length}] $bar_y1
    set centres {}
    for {set i 0} {$i < 5} {incr i} {
        set xc [expr {$x0 + $i * ($length + $sd) + $sd / 2}]
        lappend centres $xc
        rect ndiffc [expr {$xc - 85}] [expr {$y0 + 100}] [expr {$xc + 85}] [expr {$y1 - 100}]
        rect li [expr {$xc - 85}] [expr {$y0 + 20}] [expr {$xc + 85}] [expr {$y1 - 20}]
        rect mcon [expr {$xc - 85}] [expr {$y0 + 150}] [expr {$xc + 85}] [expr {$y1 - 150}]
        if {$i % 2 == 0 || $dummy} {
            rect m1 [expr {$xc - 150}] $tail_y0 [expr {$xc + 150}] [expr {$y1 - 100}]
        } else {
            rect m1 [expr {$xc - 150}] [expr {$y0 + 100}] [expr {$xc + 150}] [expr {$y1 - 100}]
        }
    }

    # drains up to the output rails
    set xp [lindex $centres 1]
    set xn [lindex $centres 3]
    if {!$dummy} {
        stack_m1_m3 $xp [expr {([dict get $g outp_y0] + [dict get $g outp_y1]) / 2}]
        stack_m1_m3 $xn [expr {([dict get $g outn_y0] + [dict get $g outn_y1]) / 2}]
    }

    # gate contacts and stubs into the switch channel
    set yc [expr {($bar_y0 + $bar_y1) / 2}]
    set half [dict get $g stub_half]
    foreach xc [list $xp $xn] {
        rect polycont [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
        rect li [expr {$xc - 165}] [expr {$yc - 165}] [expr {$xc + 165}] [expr {$yc + 165}]
        rect mcon [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
    }
    set swn_y [dict get $g swn_y]
    set swp_y [dict get $g swp_y]
    if {$dummy} {
        rect m1 [expr {$xp - 200}] [expr {$y1 - 100}] [expr {$xp + 200}] [expr {$yc + 200}]
        rect m1 [expr {$xn - 200}] [expr {$y1 - 100}] [expr {$xn + 200}] [expr {$yc + 200}]
        return
    }
    set right [expr {[dict get $g track_last] + 150}]
    rect m1 [expr {$xn - 200}] [expr {$yc - 200}] [expr {$xn + 200}] [expr {$yc + 200}]
    rect m1 [expr {$xn - 200}] [expr {$swn_y - $half}] $right [expr {$swn_y + $half}]
    rect m1 [expr {$xp - 200}] [expr {$yc - 200}] [expr {$xp + 200}] [expr {$swp_y + $half}]
    rect m1 [expr {$xp - 200}] [expr {$swp_y - $half}] $right [expr {$swp_y + $half}]
}

proc wastile::stack_m1_m3 {xc yc} {
    rect via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    rect m2 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
    rect via2 [expr {$xc - 140}] [expr {$yc - 140}] [expr {$xc + 140}] [expr {$yc + 140}]
}

proc wastile::draw_cascode {g dummy drain_left drain_right} {
    set sd [dict get $g sd]
    set length [dict get $g cascode_length]
    set x0 [dict get $g cascode_x0]
    set y0 [dict get $g cascode_y0]
    set y1 [dict get $g cascode_y1]
    set x1 [expr {$x0 + 3 * $sd + 2 * $length}]

    # middle node between source and cascode
    rect m1 $drain_left [dict get $g mid_y0] $drain_right [dict get $g mid_y1]

    # S gC D gC S, thick oxide
    rect mvndiff $x0 $y0 $x1 $y1
    set bar_y0 [expr {$y1 + 300}]
    set bar_y1 [expr {$y1 + 700}]
    set contact_x [expr {$x1 + 800}]
    for {set j 0} {$j < 2} {incr j} {
        set gx [expr {$x0 + $sd + $j * ($length + $sd)}]
        rect poly $gx [expr {$y0 - 300}] [expr {$gx + $length}] $bar_y1
        rect nnfet $gx $y0 [expr {$gx + $length}] $y1
    }
    rect poly [expr {$x0 + $sd}] $bar_y0 [expr {$contact_x + 250}] $bar_y1
    for {set i 0} {$i < 3} {incr i} {
        set xc [expr {$x0 + $i * ($length + $sd) + $sd / 2}]
        rect mvndiffc [expr {$xc - 85}] [expr {$y0 + 100}] [expr {$xc + 85}] [expr {$y1 - 100}]
        rect li [expr {$xc - 85}] [expr {$y0 + 20}] [expr {$xc + 85}] [expr {$y1 - 20}]
        rect mcon [expr {$xc - 85}] [expr {$y0 + 150}] [expr {$xc + 85}] [expr {$y1 - 150}]
        if {$i == 1} {
            set bottom [expr {$dummy ? [dict get $g mid_y0] : $y0 + 100}]
            rect m1 [expr {$xc - 150}] $bottom [expr {$xc + 150}] [dict get $g tail_y1]
        } else {
            rect m1 [expr {$xc - 150}] [dict get $g mid_y0] [expr {$xc + 150}] [expr {$y1 - 100}]
        }
    }

    # gate line contact beside the device
    set yc [expr {($bar_y0 + $bar_y1) / 2}]
    rect polycont [expr {$contact_x - 85}] [expr {$yc - 85}] [expr {$contact_x + 85}] [expr {$yc + 85}]
    if {$dummy} {
        stack $contact_x $yc m1
        rect m1 [expr {$contact_x - 200}] [dict get $g mid_y0] [expr {$contact_x + 200}] $yc
    } else {
        stack $contact_x $yc m3
        set m3_y [expr {([dict get $g vcas_y0] + [dict get $g vcas_y1]) / 2}]
        rect m3 [expr {$contact_x - 250}] $yc [expr {$contact_x + 250}] $m3_y
    }
}
