namespace eval wastile {
    # Coordinates in nm. A row pair shares its VDD tap; the upper row of a
    # pair is the lower one mirrored.
    variable mirror [dict create \
        rows 8 cols 9 unit_width 16000 column_pitch 16700 \
        array_x 5000 array_y 11000 pair_pitch 14000 pair_height 13540 \
        track_pitch 800 track_half 230]
    # drain nets in track order, from a row's drain edge
    variable mirror_tracks {IREF VB1 VB2 VB4 VB8 VB16}
    # copy units after the reference's lone slot, walked over the centroid order
    variable mirror_groups {IREF 4 VB16 2 VB8 4 VB4 8 VB2 16 VB1 32}
    # Dummies sit at row ends, where no row strip has to pass them. They take
    # two point-symmetric pairs and one half of a third pair, whose other half
    # is the reference's lone slot, so every binary group keeps whole pairs.
    variable mirror_dummies {{0 0} {7 8} {1 8} {6 0} {3 0}}
    variable mirror_lone {4 8}
    # column whose centre carries each bias strip and its decoupling capacitor
    variable mirror_lines {VB1 0 VB2 2 VB4 4 VB8 6 VB16 8}
}

# PLACEMENT
# Drain net of every slot, keyed {row col}; dummies are VDD.
proc wastile::mirror_slots {} {
    variable mirror
    variable mirror_groups
    variable mirror_dummies
    variable mirror_lone
    set slots [dict create]
    foreach slot $mirror_dummies {
        if {[lindex $slot 1] ni [list 0 [expr {[dict get $mirror cols] - 1}]]} {
            error "bias mirror: dummy $slot is not at a row end"
        }
        dict set slots $slot VDD
    }
    dict set slots $mirror_lone IREF
    set nets {}
    foreach {net count} $mirror_groups {
        lappend nets {*}[lrepeat $count $net]
    }
    foreach entry [order_map [dict get $mirror rows] [dict get $mirror cols] centroid] {
        lassign $entry index row col
        if {[dict exists $slots [list $row $col]]} {
            continue
        }
        set nets [lassign $nets net]
        dict set slots [list $row $col] $net
    }
    if {[llength $nets] || [dict size $slots] != [dict get $mirror rows] * [dict get $mirror cols]} {
        error "bias mirror: the groups do not fill the grid"
    }
    return $slots
}

proc wastile::mirror_x {col} {
    variable mirror
    return [expr {[dict get $mirror array_x] + $col * [dict get $mirror column_pitch]}]
}

# A y within a row, counted from its drain edge, to the cell's y.
proc wastile::mirror_y {row y} {
    variable mirror
    set base [expr {[dict get $mirror array_y] + $row / 2 * [dict get $mirror pair_pitch]}]
    if {$row % 2} {
        return [expr {$base + [dict get $mirror pair_height] - $y}]
    }
    return [expr {$base + $y}]
}

proc wastile::mirror_rect {layer row x1 y1 x2 y2} {
    set a [mirror_y $row $y1]
    set b [mirror_y $row $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc wastile::mirror_track_y {net} {
    variable mirror
    variable mirror_tracks
    return [expr {1000 + [lsearch $mirror_tracks $net] * [dict get $mirror track_pitch]}]
}

# Poly contacts of both gate strips at one row end, with their metal-1 pads.
proc wastile::mirror_gate_contacts {row xc} {
    foreach {yc half} {1000 250 3800 500} {
        mirror_rect polycont $row [expr {$xc - 85}] [expr {$yc - $half}] [expr {$xc + 85}] [expr {$yc + $half}]
        mirror_rect li $row [expr {$xc - 165}] [expr {$yc - $half - 80}] [expr {$xc + 165}] [expr {$yc + $half + 80}]
        mirror_rect mcon $row [expr {$xc - 85}] [expr {$yc - $half}] [expr {$xc + 85}] [expr {$yc + $half}]
        mirror_rect m1 $row [expr {$xc - 200}] [expr {$yc - $half - 100}] [expr {$xc + 200}] [expr {$yc + $half + 100}]
    }
}

# BIAS MIRROR
proc wastile::draw_bias_mirror {cellname} {
    variable mirror
    variable mirror_lines
    set rows [dict get $mirror rows]
    set cols [dict get $mirror cols]
    set unit_width [dict get $mirror unit_width]
    set half [dict get $mirror track_half]
    set array_left [dict get $mirror array_x]
    set array_right [expr {[mirror_x [expr {$cols - 1}]] + $unit_width}]
    set array_bottom [dict get $mirror array_y]
    set pairs [expr {$rows / 2}]
    set top [expr {$array_bottom + ($pairs - 1) * [dict get $mirror pair_pitch] + [dict get $mirror pair_height]}]
    set W [expr {$array_right + 3200}]
    set slots [mirror_slots]
    set line_x [dict create]
    foreach {net col} $mirror_lines {
        dict set line_x $net [expr {[mirror_x $col] + $unit_width / 2}]
    }

    # contact and spine centres beside the array
    set vdd_x 900
    set iref_left 2100
    set vcas_left 3200
    set contact_left 4300
    set contact_right [expr {$array_right + 700}]
    set vcas_right [expr {$array_right + 1800}]
    set iref_right [expr {$array_right + 2900}]

    load $cellname -silent
    select top cell
    erase *

    # UNITS
    # source, copy gate, cascode gate, drain; no contact between the gates
    set spans [dict create]
    dict for {slot net} $slots {
        lassign $slot row col
        set x0 [mirror_x $col]
        set x1 [expr {$x0 + $unit_width}]
        mirror_rect pdiff $row $x0 0 $x1 6300
        foreach {c0 c1} {165 335 5965 6135} {
            mirror_rect pdiffc $row [expr {$x0 + 200}] $c0 [expr {$x1 - 200}] $c1
            mirror_rect mcon $row [expr {$x0 + 200}] $c0 [expr {$x1 - 200}] $c1
        }
        mirror_rect li $row [expr {$x0 + 120}] 85 [expr {$x1 - 120}] 415
        set bar0 [expr {$x0 + 100}]
        set bar1 [expr {$x1 - 100}]
        if {$net eq "VDD"} {
            if {$col == 0} {
                set bar0 [expr {$contact_left - 200}]
            } else {
                set bar1 [expr {$contact_right + 200}]
            }
        }
        mirror_rect m1 $row $bar0 50 $bar1 450
        if {$net eq "VDD"} {
            continue
        }
        set track [mirror_track_y $net]
        foreach sx [list [expr {$x0 + 4000}] [expr {$x0 + 12000}]] {
            mirror_rect via1 $row [expr {$sx - 130}] 120 [expr {$sx + 130}] 380
            mirror_rect m2 $row [expr {$sx - 200}] 50 [expr {$sx + 200}] [expr {$track + 200}]
            mirror_rect via2 $row [expr {$sx - 140}] [expr {$track - 140}] [expr {$sx + 140}] [expr {$track + 140}]
            dict lappend spans [list $row $net] [expr {$sx - $half}] [expr {$sx + $half}]
        }
    }

    # gate strips, split from a dummy at a row end
    for {set row 0} {$row < $rows} {incr row} {
        set left [dict get $slots [list $row 0]]
        set right [dict get $slots [list $row [expr {$cols - 1}]]]
        set x0 [expr {$contact_left - 250}]
        set x1 [expr {$contact_right + 330}]
        set pieces {}
        if {$left eq "VDD"} {
            lappend pieces $x0 [expr {[mirror_x 0] + $unit_width + 200}]
            set x0 [expr {[mirror_x 1] - 200}]
        }
        if {$right eq "VDD"} {
            lappend pieces [expr {[mirror_x [expr {$cols - 1}]] - 200}] $x1
            set x1 [expr {[mirror_x [expr {$cols - 2}]] + $unit_width + 200}]
        }
        lappend pieces $x0 $x1
        foreach {from to} $pieces {
            mirror_rect poly $row $from 500 $to 1500
            mirror_rect poly $row $from 1800 $to 5800
        }
        for {set col 0} {$col < $cols} {incr col} {
            set gx [mirror_x $col]
            mirror_rect pfetlvt $row $gx 500 [expr {$gx + $unit_width}] 1500
            mirror_rect pfetlvt $row $gx 1800 [expr {$gx + $unit_width}] 5800
        }
        foreach xc [list $contact_left $contact_right] net [list $left $right] \
            spines [list [list $iref_left $vcas_left] [list $iref_right $vcas_right]] {
            mirror_gate_contacts $row $xc
            if {$net eq "VDD"} {
                # dummy gates and drain tied down to the VDD rail
                mirror_rect m1 $row [expr {$xc - 200}] 50 [expr {$xc + 200}] 6000
                continue
            }
            lassign $spines iref vcas
            foreach {yc spine} [list 1000 $vcas 3800 $iref] {
                mirror_rect m1 $row [expr {min($xc, $spine) - 200}] [expr {$yc - 200}] [expr {max($xc, $spine) + 200}] [expr {$yc + 200}]
                mirror_rect via1 $row [expr {$spine - 130}] [expr {$yc - 130}] [expr {$spine + 130}] [expr {$yc + 130}]
            }
        }
    }

    # TRACKS
    # drains on metal 3 per row; bias nets drop to their metal-4 strips,
    # the reference runs from spine to spine
    set iref_pin {}
    dict for {key xs} $spans {
        lassign $key row net
        set track [mirror_track_y $net]
        set y [mirror_y $row $track]
        if {$net eq "IREF"} {
            lappend xs [expr {$iref_left - 300}] [expr {$iref_right + 300}]
            foreach sx [list $iref_left $iref_right] {
                rect via2 [expr {$sx - 140}] [expr {$y - 140}] [expr {$sx + 140}] [expr {$y + 140}]
            }
            if {$iref_pin eq "" || $y < $iref_pin} {
                set iref_pin $y
            }
        } else {
            set strip_x [dict get $line_x $net]
            lappend xs [expr {$strip_x - $half}] [expr {$strip_x + $half}]
            via3_at $strip_x $y
        }
        set xs [lsort -integer $xs]
        rect m3 [lindex $xs 0] [expr {$y - $half}] [lindex $xs end] [expr {$y + $half}]
    }
    rect m3 0 [expr {$iref_pin - $half}] $iref_left [expr {$iref_pin + $half}]

    # VDD TAPS
    for {set p 0} {$p < $pairs} {incr p} {
        set y [expr {$array_bottom + $p * [dict get $mirror pair_pitch]}]
        rect nsubdiff $array_left [expr {$y + 6600}] $array_right [expr {$y + 6940}]
        rect nsubdiffcont [expr {$array_left + 150}] [expr {$y + 6685}] [expr {$array_right - 150}] [expr {$y + 6855}]
        rect mcon [expr {$array_left + 150}] [expr {$y + 6685}] [expr {$array_right - 150}] [expr {$y + 6855}]
        rect li [expr {$array_left + 120}] [expr {$y + 5885}] [expr {$array_right - 120}] [expr {$y + 7655}]
        rect m1 [expr {$vdd_x - 400}] [expr {$y + 5900}] [expr {$array_right + 900}] [expr {$y + 7640}]
        foreach dy {6300 6770 7240} {
            rect via1 [expr {$vdd_x - 130}] [expr {$y + $dy - 130}] [expr {$vdd_x + 130}] [expr {$y + $dy + 130}]
        }
    }
    set vdd_pin [expr {$array_bottom + 6770}]
    rect nsubdiff $array_left [expr {$top + 300}] $array_right [expr {$top + 640}]
    rect nsubdiffcont [expr {$array_left + 150}] [expr {$top + 385}] [expr {$array_right - 150}] [expr {$top + 555}]
    rect mcon [expr {$array_left + 150}] [expr {$top + 385}] [expr {$array_right - 150}] [expr {$top + 555}]
    rect li [expr {$array_left + 70}] [expr {$top + 305}] [expr {$array_right - 70}] [expr {$top + 635}]
    rect m1 [expr {$vdd_x - 400}] [expr {$top + 200}] $array_right [expr {$top + 740}]
    rect via1 [expr {$vdd_x - 130}] [expr {$top + 340}] [expr {$vdd_x + 130}] [expr {$top + 600}]

    # SPINES
    rect m2 [expr {$vdd_x - 400}] [expr {$array_bottom + 5900}] [expr {$vdd_x + 400}] [expr {$top + 740}]
    rect via2 [expr {$vdd_x - 140}] [expr {$vdd_pin - 140}] [expr {$vdd_x + 140}] [expr {$vdd_pin + 140}]
    rect m3 0 [expr {$vdd_pin - 300}] [expr {$vdd_x + 400}] [expr {$vdd_pin + 300}]
    foreach xc [list $iref_left $iref_right] {
        rect m2 [expr {$xc - 300}] $array_bottom [expr {$xc + 300}] $top
    }
    rect m2 [expr {$vcas_left - 300}] 2500 [expr {$vcas_left + 300}] [expr {$top + 2650}]
    rect m2 [expr {$vcas_right - 300}] $array_bottom [expr {$vcas_right + 300}] [expr {$top + 2650}]
    rect m2 [expr {$vcas_left - 300}] [expr {$top + 2250}] [expr {$vcas_right + 300}] [expr {$top + 2650}]

    # CASCODE BIAS
    # XMB, diode on VCAS above the top tap
    set y0 [expr {$top + 1100}]
    set y1 [expr {$top + 2100}]
    rect pdiff 6000 $y0 9200 $y1
    rect poly 6600 [expr {$y0 - 130}] 8600 [expr {$top + 2700}]
    rect pfetlvt 6600 $y0 8600 $y1
    foreach xc {6300 8900} {
        rect pdiffc [expr {$xc - 85}] [expr {$y0 + 100}] [expr {$xc + 85}] [expr {$y1 - 100}]
        rect li [expr {$xc - 85}] [expr {$y0 + 20}] [expr {$xc + 85}] [expr {$y1 - 20}]
        rect mcon [expr {$xc - 85}] [expr {$y0 + 150}] [expr {$xc + 85}] [expr {$y1 - 150}]
    }
    rect m1 6150 [expr {$top + 200}] 6450 [expr {$y1 - 120}]
    set yc [expr {$top + 2450}]
    rect polycont 7515 [expr {$yc - 85}] 7685 [expr {$yc + 85}]
    stack 7600 $yc m1
    rect m1 8750 [expr {$y0 - 50}] 9050 [expr {$yc + 200}]
    rect m1 7400 [expr {$yc - 200}] 9050 [expr {$yc + 200}]
    rect via1 8370 [expr {$yc - 130}] 8630 [expr {$yc + 130}]

    # XMK, VCAS to VSS with its gate on the VB1 capacitor's gate line
    rect ndiff 2000 1100 6200 2100
    rect poly 2600 970 5600 9800
    rect nfet 2600 1100 5600 2100
    foreach xc {2300 5900} {
        rect ndiffc [expr {$xc - 85}] 1200 [expr {$xc + 85}] 2000
        rect li [expr {$xc - 85}] 1120 [expr {$xc + 85}] 2080
        rect mcon [expr {$xc - 85}] 1250 [expr {$xc + 85}] 1950
    }
    rect m1 2150 1050 2450 2900
    rect m1 2150 2500 [expr {$vcas_left + 300}] 2900
    rect via1 [expr {$vcas_left - 130}] 2570 [expr {$vcas_left + 130}] 2830
    rect m1 5750 200 6050 1980

    # START-UP
    # XST and XSN right of the VB1 capacitor, XSP in a spur of the nwell.
    # XSP's VDD comes down from the drain bar of the dummy at row 0, column 0.
    if {[dict get $slots {0 0}] ne "VDD"} {
        error "bias mirror: the start-up needs the dummy at row 0, column 0"
    }
    # XST, VCAS to VSS
    rect ndiff 18300 1100 20000 2100
    rect poly 18900 970 19400 3600
    rect nfet 18900 1100 19400 2100
    # XSN, START to VSS, on the VB1 gate line
    rect ndiff 18300 8600 20000 9020
    rect poly 18900 8470 19400 9800
    rect poly 17300 9300 19400 9800
    rect nfet 18900 8600 19400 9020
    foreach xc {18600 19700} {
        rect ndiffc [expr {$xc - 85}] 1200 [expr {$xc + 85}] 2000
        rect li [expr {$xc - 85}] 1120 [expr {$xc + 85}] 2080
        rect mcon [expr {$xc - 85}] 1250 [expr {$xc + 85}] 1950
        rect ndiffc [expr {$xc - 85}] 8725 [expr {$xc + 85}] 8895
        rect li [expr {$xc - 85}] 8645 [expr {$xc + 85}] 8975
        rect mcon [expr {$xc - 85}] 8725 [expr {$xc + 85}] 8895
    }
    # sources
    rect m1 18450 200 18750 8975
    # drain to VCAS
    rect m1 19550 1200 19850 2900
    rect m1 19400 2500 20000 2900
    rect via1 19570 2570 19830 2830
    rect m2 [expr {$vcas_left - 300}] 2500 20000 2900
    # START
    rect polycont 19065 3315 19235 3485
    stack 19150 3400 m1
    rect m1 18950 3200 20600 3600
    rect m1 20300 3200 20600 8975
    rect m1 19550 8625 21150 8975

    # XSP, START to VDD, gate on IREF: about 1/76 of a copy unit's current once the
    # reference runs, and fully on while the user's sink holds IREF low at start-up
    rect nwell 20400 8000 30300 10400
    rect pdiff 20700 8600 29900 9020
    rect poly 21300 8470 29300 9150
    rect pfetlvt 21300 8600 29300 9020
    foreach xc {21000 29600} {
        rect pdiffc [expr {$xc - 85}] 8725 [expr {$xc + 85}] 8895
        rect li [expr {$xc - 85}] 8645 [expr {$xc + 85}] 8975
        rect mcon [expr {$xc - 85}] 8725 [expr {$xc + 85}] 8895
    }
    rect poly 23750 8000 24250 8470
    rect polycont 23915 8115 24085 8285
    stack 24000 8200 m2
    rect m2 23850 8000 24150 10850
    rect via2 23860 10460 24140 10740
    rect m3 [expr {$iref_left - 300}] 10350 24300 10850
    rect via2 [expr {$iref_left - 140}] 10460 [expr {$iref_left + 140}] 10740
    rect m2 [expr {$iref_left - 300}] 10350 [expr {$iref_left + 300}] $array_bottom
    # tap and source to VDD
    rect nsubdiff 20800 9600 29800 9940
    rect nsubdiffcont 20950 9685 29650 9855
    rect mcon 20950 9685 29650 9855
    rect li 20870 9605 29730 9935
    rect m1 20300 9570 29750 9970
    rect m1 29450 8645 29750 9970
    rect m1 20300 9570 20600 11450

    # DECOUPLING
    # two fingers S G D G S under each bias strip, all diffusion on VSS
    foreach {net col} $mirror_lines {
        set xc [dict get $line_x $net]
        set x0 [expr {$xc - 4900}]
        rect ndiff $x0 1100 [expr {$x0 + 9800}] 9100
        foreach gx [list [expr {$x0 + 600}] [expr {$x0 + 5200}]] {
            rect poly $gx 970 [expr {$gx + 4000}] 9800
            rect nfet $gx 1100 [expr {$gx + 4000}] 9100
        }
        set bar0 [expr {$net eq "VB1" ? 2600 : $x0 + 600}]
        rect poly $bar0 9300 [expr {$x0 + 9200}] 9800
        foreach cx [list [expr {$x0 + 300}] $xc [expr {$x0 + 9500}]] {
            rect ndiffc [expr {$cx - 85}] 1200 [expr {$cx + 85}] 9000
            rect li [expr {$cx - 85}] 1120 [expr {$cx + 85}] 9080
            rect mcon [expr {$cx - 85}] 1250 [expr {$cx + 85}] 8950
            rect m1 [expr {$cx - 150}] 200 [expr {$cx + 150}] 9050
        }
        rect polycont [expr {$xc - 85}] 9465 [expr {$xc + 85}] 9635
        stack $xc 9550 m3
        via3_at $xc 9550
        rect m4 [expr {$xc - 300}] 0 [expr {$xc + 300}] $top
    }

    # VSS TAP
    rect psubdiff 300 300 [expr {$W - 300}] 640
    rect psubdiffcont 420 385 [expr {$W - 420}] 555
    rect li 340 305 [expr {$W - 340}] 635
    rect mcon 450 385 [expr {$W - 450}] 555
    rect m1 0 200 $W 740
    rect via1 370 340 630 600
    rect m2 300 270 700 670
    rect via2 360 330 640 610
    rect m3 0 200 1000 740

    # NWELL
    rect nwell [expr {$array_left - 600}] [expr {$array_bottom - 600}] [expr {$array_right + 600}] [expr {$top + 2400}]

    # PINS
    variable port_count 0
    set pins [dict create]
    dict set pins IREF [list m3 0 [expr {$iref_pin - $half}] 1000 [expr {$iref_pin + $half}]]
    foreach {net col} $mirror_lines {
        set xc [dict get $line_x $net]
        dict set pins $net [list m4 [expr {$xc - 300}] 0 [expr {$xc + 300}] 2000]
    }
    dict set pins VDD [list m3 0 [expr {$vdd_pin - 300}] 1000 [expr {$vdd_pin + 300}]]
    dict set pins VSS [list m3 0 200 1000 740]
    dict for {net shape} $pins {
        pin $net {*}$shape
    }
    select top cell
    return $pins
}
