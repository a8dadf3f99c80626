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
    # metal-3 buses of the amplifier band, y above the array's top
    variable amplifier_bus [dict create IREF 3300 G 4100 VB4 4900 VB1 5700]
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
    variable amplifier_bus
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

    # contact and spine centres beside the array; the gate spines carry G, the
    # copies' gate, and the reference's drain IREF goes up a metal-4 spine
    set vss_x 400
    set vdd_x 900
    set iref_x 1400
    set gate_left 2100
    set vcas_left 3200
    set contact_left 4300
    set contact_right [expr {$array_right + 700}]
    set vcas_right [expr {$array_right + 1800}]
    set gate_right [expr {$array_right + 2900}]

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
            spines [list [list $gate_left $vcas_left] [list $gate_right $vcas_right]] {
            mirror_gate_contacts $row $xc
            if {$net eq "VDD"} {
                # dummy gates and drain tied down to the VDD rail
                mirror_rect m1 $row [expr {$xc - 200}] 50 [expr {$xc + 200}] 6000
                continue
            }
            lassign $spines gate vcas
            foreach {yc spine} [list 1000 $vcas 3800 $gate] {
                mirror_rect m1 $row [expr {min($xc, $spine) - 200}] [expr {$yc - 200}] [expr {max($xc, $spine) + 200}] [expr {$yc + 200}]
                mirror_rect via1 $row [expr {$spine - 130}] [expr {$yc - 130}] [expr {$spine + 130}] [expr {$yc + 130}]
            }
        }
    }

    # TRACKS
    # drains on metal 3 per row; bias nets drop to their metal-4 strips, the
    # reference's rows run to the IREF spine at the left edge
    set iref_pin {}
    dict for {key xs} $spans {
        lassign $key row net
        set track [mirror_track_y $net]
        set y [mirror_y $row $track]
        if {$net eq "IREF"} {
            lappend xs [expr {$iref_x - 300}]
            via3_at $iref_x $y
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
    rect m3 0 [expr {$iref_pin - $half}] $iref_x [expr {$iref_pin + $half}]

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
    # the left gate spine runs down to the start-up's pull-down and up to the amplifier
    rect m2 [expr {$gate_left - 300}] 4700 [expr {$gate_left + 300}] [expr {$top + 4350}]
    rect m2 [expr {$gate_right - 300}] $array_bottom [expr {$gate_right + 300}] $top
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
    # XSN, START to VSS, gate on IREF: with XSP an inverter of IREF
    rect ndiff 18300 8600 20000 9020
    rect poly 18900 8470 19400 10850
    rect nfet 18900 8600 19400 9020
    rect polycont 19065 10515 19235 10685
    stack 19150 10600 m3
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
    # START, on to XSG on metal 3
    rect polycont 19065 3315 19235 3485
    stack 19150 3400 m3
    rect m3 300 3150 19400 3650
    rect m1 18950 3200 20600 3600
    rect m1 20300 3200 20600 8975
    rect m1 19550 8625 21150 8975

    # XSP, START to VDD, gate on IREF: fully on while the user's sink holds IREF low
    # at start-up, and nearly off once the amplifier holds IREF at VB4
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
    rect m3 [expr {$iref_x - 300}] 10350 24300 10850
    via3_at $iref_x 10600
    # XSG, G to VSS while START is high: source at the bottom, drain at the top
    rect ndiff 1000 2000 1420 5200
    rect poly 870 2600 1550 4600
    rect poly 300 3350 1000 3850
    rect nfet 1000 2600 1420 4600
    foreach yc {2300 4900} {
        rect ndiffc 1125 [expr {$yc - 85}] 1295 [expr {$yc + 85}]
        rect li 1045 [expr {$yc - 165}] 1375 [expr {$yc + 165}]
        rect mcon 1125 [expr {$yc - 85}] 1295 [expr {$yc + 85}]
    }
    rect m1 1060 200 1360 2500
    rect m1 1010 4700 1410 5100
    rect via1 1080 4770 1340 5030
    rect m2 1010 4700 [expr {$gate_left + 300}] 5100
    rect polycont 415 3515 585 3685
    stack 500 3600 m3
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
        set strip_top [expr {$net in {VB1 VB4} ? $top + [dict get $amplifier_bus $net] + 250 : $top}]
        rect m4 [expr {$xc - 300}] 0 [expr {$xc + 300}] $strip_top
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
    via3_at $vss_x 470

    # NWELL
    rect nwell [expr {$array_left - 600}] [expr {$array_bottom - 600}] [expr {$array_right + 600}] [expr {$top + 2400}]

    # AMPLIFIER AND MILLER CAPACITOR, in a band above the cascode bias
    mirror_amplifier $top $line_x [dict create vss $vss_x vdd $vdd_x iref $iref_x gate $gate_left]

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

# AMPLIFIER
# The band above the cascode bias holds the amplifier that drives G so that
# IREF, the reference's drain, sits at VB4, and the Miller capacitor from G to
# IREF. Its nets arrive on metal-3 buses at the band's bottom: IREF from its
# metal-4 spine, G from the left gate spine, VB1 and VB4 from their strips.
# y below is counted from the array's top.
proc wastile::mirror_amplifier {top line_x spines} {
    variable amplifier_bus
    dict with spines {}
    set T $top
    set bus_x [dict create IREF [list [expr {$iref - 300}] 120750] G [list [expr {$gate - 300}] 22500] \
        VB4 [list 11500 [expr {[dict get $line_x VB4] + 300}]] VB1 [list 12700 16300]]
    dict for {net span} $bus_x {
        set y [expr {$T + [dict get $amplifier_bus $net]}]
        rect m3 [lindex $span 0] [expr {$y - 250}] [lindex $span 1] [expr {$y + 250}]
    }
    via3_at $iref [expr {$T + [dict get $amplifier_bus IREF]}]
    set y [expr {$T + [dict get $amplifier_bus G]}]
    rect via2 [expr {$gate - 140}] [expr {$y - 140}] [expr {$gate + 140}] [expr {$y + 140}]
    foreach net {VB1 VB4} {
        via3_at [dict get $line_x $net] [expr {$T + [dict get $amplifier_bus $net]}]
    }
    # IREF spine from the start-up's gate line to the band
    rect m4 [expr {$iref - 300}] 10350 [expr {$iref + 300}] [expr {$T + 3550}]

    # VSS: metal-4 spine from the tap at the bottom edge, metal 3 to a tap row
    rect m4 [expr {$vss - 300}] 200 [expr {$vss + 300}] [expr {$T + 6320}]
    via3_at $vss [expr {$T + 6070}]
    rect m3 [expr {$vss - 300}] [expr {$T + 5820}] 3250 [expr {$T + 6320}]
    amplifier_via 3000 [expr {$T + 6070}] 1
    amplifier_via 3000 [expr {$T + 6070}] 2
    rect m1 2600 [expr {$T + 5800}] 18600 [expr {$T + 6340}]
    rect psubdiff 3000 [expr {$T + 5900}] 18400 [expr {$T + 6240}]
    rect psubdiffcont 3150 [expr {$T + 5985}] 18250 [expr {$T + 6155}]
    rect mcon 3150 [expr {$T + 5985}] 18250 [expr {$T + 6155}]
    rect li 3070 [expr {$T + 5905}] 18330 [expr {$T + 6235}]

    # XA1 (gate IREF) and XA2 (gate VB4): drains AD and G, common source TAIL
    set X0 9000
    rect ndiff $X0 [expr {$T + 7200}] [expr {$X0 + 3800}] [expr {$T + 11200}]
    foreach gx [list [expr {$X0 + 600}] [expr {$X0 + 2200}]] net {IREF VB4} {
        rect poly $gx [expr {$T + 6635}] [expr {$gx + 1000}] [expr {$T + 11330}]
        rect nfet $gx [expr {$T + 7200}] [expr {$gx + 1000}] [expr {$T + 11200}]
        amplifier_gate [expr {$gx + 500}] [expr {$T + 6800}] [expr {$T + [dict get $amplifier_bus $net]}]
    }
    foreach xc [list [expr {$X0 + 300}] [expr {$X0 + 1900}] [expr {$X0 + 3500}]] {
        amplifier_contact ndiffc $xc [expr {$T + 7200}] [expr {$T + 11200}]
    }
    # AD up to the loads, TAIL over to XAT, G up to XA4 and down to its bus
    rect m1 [expr {$X0 + 150}] [expr {$T + 7200}] [expr {$X0 + 450}] [expr {$T + 12300}]
    rect m1 [expr {$X0 + 1750}] [expr {$T + 7200}] [expr {$X0 + 2050}] [expr {$T + 11100}]
    rect m1 [expr {$X0 + 3350}] [expr {$T + 7200}] [expr {$X0 + 3650}] [expr {$T + 20600}]
    amplifier_via [expr {$X0 + 3500}] [expr {$T + 7400}] 1
    rect m2 [expr {$X0 + 3300}] [expr {$T + 3900}] [expr {$X0 + 3700}] [expr {$T + 7600}]
    amplifier_via [expr {$X0 + 3500}] [expr {$T + [dict get $amplifier_bus G]}] 2
    amplifier_via [expr {$X0 + 1900}] [expr {$T + 10900}] 1
    rect m2 [expr {$X0 + 1700}] [expr {$T + 10700}] [expr {$X0 + 4900}] [expr {$T + 11100}]

    # XAT, TAIL to VSS with its gate on VB1
    rect ndiff [expr {$X0 + 4400}] [expr {$T + 7200}] [expr {$X0 + 9600}] [expr {$T + 7620}]
    rect poly [expr {$X0 + 5000}] [expr {$T + 6635}] [expr {$X0 + 9000}] [expr {$T + 7750}]
    rect nfet [expr {$X0 + 5000}] [expr {$T + 7200}] [expr {$X0 + 9000}] [expr {$T + 7620}]
    amplifier_gate [expr {$X0 + 7000}] [expr {$T + 6800}] [expr {$T + [dict get $amplifier_bus VB1]}]
    foreach xc [list [expr {$X0 + 4700}] [expr {$X0 + 9300}]] {
        rect ndiffc [expr {$xc - 85}] [expr {$T + 7325}] [expr {$xc + 85}] [expr {$T + 7495}]
        rect li [expr {$xc - 85}] [expr {$T + 7245}] [expr {$xc + 85}] [expr {$T + 7575}]
        rect mcon [expr {$xc - 85}] [expr {$T + 7325}] [expr {$xc + 85}] [expr {$T + 7495}]
    }
    amplifier_via [expr {$X0 + 4700}] [expr {$T + 7410}] 1
    rect m2 [expr {$X0 + 4500}] [expr {$T + 7210}] [expr {$X0 + 4900}] [expr {$T + 11100}]
    rect m1 [expr {$X0 + 9150}] [expr {$T + 5800}] [expr {$X0 + 9450}] [expr {$T + 7575}]

    # XA3 and XA4, the loads: drains AD and G, common source VDD, gates on AD
    rect nwell 2600 [expr {$T + 12200}] 13200 [expr {$T + 21800}]
    rect pdiff 3000 [expr {$T + 12600}] 12800 [expr {$T + 20600}]
    foreach gx {3600 8200} {
        rect poly $gx [expr {$T + 12000}] [expr {$gx + 4000}] [expr {$T + 20730}]
        rect pfetlvt $gx [expr {$T + 12600}] [expr {$gx + 4000}] [expr {$T + 20600}]
    }
    rect poly 3600 [expr {$T + 12000}] 12200 [expr {$T + 12470}]
    rect polycont 5515 [expr {$T + 12150}] 5685 [expr {$T + 12320}]
    rect li 5435 [expr {$T + 12070}] 5765 [expr {$T + 12400}]
    rect mcon 5515 [expr {$T + 12150}] 5685 [expr {$T + 12320}]
    foreach xc {3300 7900 12500} {
        amplifier_contact pdiffc $xc [expr {$T + 12600}] [expr {$T + 20600}]
    }
    rect m1 3150 [expr {$T + 11900}] 3450 [expr {$T + 20600}]
    rect m1 3150 [expr {$T + 11900}] [expr {$X0 + 450}] [expr {$T + 12400}]
    rect m1 7750 [expr {$T + 12600}] 8050 [expr {$T + 21500}]
    # VDD tap and rail, fed by the VDD spine
    rect nsubdiff 3000 [expr {$T + 20900}] 12800 [expr {$T + 21240}]
    rect nsubdiffcont 3150 [expr {$T + 20985}] 12650 [expr {$T + 21155}]
    rect mcon 3150 [expr {$T + 20985}] 12650 [expr {$T + 21155}]
    rect li 3070 [expr {$T + 20905}] 12730 [expr {$T + 21235}]
    rect m1 [expr {$vdd - 400}] [expr {$T + 20800}] 12800 [expr {$T + 21500}]
    rect m2 [expr {$vdd - 400}] [expr {$T + 740}] [expr {$vdd + 400}] [expr {$T + 21500}]
    rect via1 [expr {$vdd - 130}] [expr {$T + 21020}] [expr {$vdd + 130}] [expr {$T + 21280}]

    # XCC, the Miller capacitor: eight pfet fingers in their own nwell on G,
    # gates on IREF
    set VX0 22000
    set fingers 8
    set pitch 13100
    set VX1 [expr {$VX0 + $fingers * $pitch + 600}]
    rect nwell [expr {$VX0 - 1000}] [expr {$T + 7000}] [expr {$VX1 + 1000}] [expr {$T + 21100}]
    rect pdiff $VX0 [expr {$T + 8000}] $VX1 [expr {$T + 20000}]
    rect poly [expr {$VX0 + 600}] [expr {$T + 7450}] [expr {$VX1 - 600}] [expr {$T + 7870}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$VX0 + 600 + $k * $pitch}]
        rect poly $gx [expr {$T + 7450}] [expr {$gx + 12500}] [expr {$T + 20130}]
        rect pfetlvt $gx [expr {$T + 8000}] [expr {$gx + 12500}] [expr {$T + 20000}]
        set gc [expr {$gx + 6250}]
        rect polycont [expr {$gc - 85}] [expr {$T + 7575}] [expr {$gc + 85}] [expr {$T + 7745}]
        rect li [expr {$gc - 165}] [expr {$T + 7495}] [expr {$gc + 165}] [expr {$T + 7825}]
        rect mcon [expr {$gc - 85}] [expr {$T + 7575}] [expr {$gc + 85}] [expr {$T + 7745}]
        amplifier_via $gc [expr {$T + 7660}] 1
        rect m2 [expr {$gc - 200}] [expr {$T + 3100}] [expr {$gc + 200}] [expr {$T + 7860}]
        amplifier_via $gc [expr {$T + [dict get $amplifier_bus IREF]}] 2
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$VX0 + 300 + $k * $pitch}]
        amplifier_contact pdiffc $xc [expr {$T + 8000}] [expr {$T + 20000}]
        rect m1 [expr {$xc - 150}] [expr {$T + 8000}] [expr {$xc + 150}] [expr {$T + 20500}]
    }
    rect nsubdiff $VX0 [expr {$T + 20300}] $VX1 [expr {$T + 20640}]
    rect nsubdiffcont [expr {$VX0 + 150}] [expr {$T + 20385}] [expr {$VX1 - 150}] [expr {$T + 20555}]
    rect mcon [expr {$VX0 + 150}] [expr {$T + 20385}] [expr {$VX1 - 150}] [expr {$T + 20555}]
    rect li [expr {$VX0 + 70}] [expr {$T + 20305}] [expr {$VX1 - 70}] [expr {$T + 20635}]
    rect m1 [expr {$VX0 - 200}] [expr {$T + 20200}] [expr {$VX1 + 200}] [expr {$T + 20900}]
    # G from the first strap down to its bus
    amplifier_via [expr {$VX0 + 300}] [expr {$T + 8300}] 1
    rect m2 [expr {$VX0 + 100}] [expr {$T + 3900}] [expr {$VX0 + 500}] [expr {$T + 8500}]
    amplifier_via [expr {$VX0 + 300}] [expr {$T + [dict get $amplifier_bus G]}] 2
}

# Source or drain contact column of a device, from y0 to y1 of its diffusion.
proc wastile::amplifier_contact {type xc y0 y1} {
    rect $type [expr {$xc - 85}] [expr {$y0 + 100}] [expr {$xc + 85}] [expr {$y1 - 100}]
    rect li [expr {$xc - 85}] [expr {$y0 + 20}] [expr {$xc + 85}] [expr {$y1 - 20}]
    rect mcon [expr {$xc - 85}] [expr {$y0 + 150}] [expr {$xc + 85}] [expr {$y1 - 150}]
    rect m1 [expr {$xc - 150}] $y0 [expr {$xc + 150}] $y1
}

# via1 (level 1: metal 1 to metal 2) or via2 (level 2: metal 2 to metal 3) with its pads
proc wastile::amplifier_via {xc yc level} {
    if {$level == 1} {
        rect m1 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
        rect via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
        rect m2 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
    } else {
        rect m2 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
        rect via2 [expr {$xc - 140}] [expr {$yc - 140}] [expr {$xc + 140}] [expr {$yc + 140}]
        rect m3 [expr {$xc - 250}] [expr {$yc - 250}] [expr {$xc + 250}] [expr {$yc + 250}]
    }
}

# Poly contact of a gate at (xc, yc) taken down on metal 2 to a bus at bus_y.
proc wastile::amplifier_gate {xc yc bus_y} {
    rect polycont [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
    rect li [expr {$xc - 165}] [expr {$yc - 165}] [expr {$xc + 165}] [expr {$yc + 165}]
    rect mcon [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
    amplifier_via $xc $yc 1
    rect m2 [expr {$xc - 200}] [expr {$bus_y - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
    amplifier_via $xc $bus_y 2
}
