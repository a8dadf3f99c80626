package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
set cases [file join $repo tests cases]
source [file join $repo tcl wastile order.tcl]

# HELPERS

# Every size from 2x2 to 16x16 (225 sizes).
set sizes {}
for {set R 2} {$R <= 16} {incr R} {
    for {set C 2} {$C <= 16} {incr C} {
        lappend sizes $R $C
    }
}

# order_map results, computed once per size and order.
proc map_of {R C order} {
    global maps
    if {![info exists maps($R,$C,$order)]} {
        set maps($R,$C,$order) [wastile::order_map $R $C $order]
    }
    return $maps($R,$C,$order)
}

# The error message of a script (or "no error: <result>").
proc message_of {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error: $msg"
}

# Worst endpoint INL of a sequence of tile errors: the largest
# |S_k - k*S_N/N| over k, with S_k the sum of the first k errors.
proc endpoint_inl {errors} {
    set n [llength $errors]
    set total 0.0
    foreach e $errors {
        set total [expr {$total + $e}]
    }
    set sum 0.0
    set worst 0.0
    set k 0
    foreach e $errors {
        incr k
        set sum [expr {$sum + $e}]
        set inl [expr {abs($sum - $k * $total / $n)}]
        if {$inl > $worst} {
            set worst $inl
        }
    }
    return $worst
}

# Tile errors in switching order for an error expression in r and c.
proc errors_of {map expression} {
    set errors {}
    foreach t $map {
        lassign $t - r c
        lappend errors [expr $expression]
    }
    return $errors
}

# COVERAGE

test order-1.1 {every index and every tile appears exactly once, all sizes, both orders} -body {
    set bad {}
    foreach {R C} $sizes {
        foreach order {centroid raster} {
            set map [map_of $R $C $order]
            set N [expr {$R * $C}]
            if {[llength $map] != $N} {
                lappend bad "$R x $C $order: [llength $map] entries"
                continue
            }
            array unset tile
            set i 0
            foreach t $map {
                lassign $t index r c
                if {[llength $t] != 3 || $index != $i} {
                    lappend bad "$R x $C $order: entry $i is {$t}"
                }
                if {$r < 0 || $r >= $R || $c < 0 || $c >= $C} {
                    lappend bad "$R x $C $order: {$t} is outside the array"
                }
                if {[info exists tile($r,$c)]} {
                    lappend bad "$R x $C $order: tile $r $c twice"
                }
                set tile($r,$c) 1
                incr i
            }
            if {[array size tile] != $N} {
                lappend bad "$R x $C $order: [array size tile] tiles covered"
            }
        }
    }
    set bad
} -result {}

test order-1.2 {the same arguments give the same map} -body {
    list [expr {[wastile::order_map 16 16 centroid] eq [map_of 16 16 centroid]}] \
        [expr {[wastile::order_map 7 5 centroid] eq [map_of 7 5 centroid]}] \
        [expr {[wastile::order_map 9 13 raster] eq [map_of 9 13 raster]}]
} -result {1 1 1}

test order-1.3 {counts are read as decimal: 08 is 8, not octal} -body {
    expr {[wastile::order_map 08 09 centroid] eq [map_of 8 9 centroid]}
} -result 1

# CENTROID ORDER

test order-2.1 {centroid: tiles 2k and 2k+1 are point symmetric, lower-left first, all sizes} -body {
    set bad {}
    foreach {R C} $sizes {
        set map [map_of $R $C centroid]
        for {set k 0} {2*$k + 1 < [llength $map]} {incr k} {
            lassign [lindex $map [expr {2*$k}]] - r1 c1
            lassign [lindex $map [expr {2*$k + 1}]] - r2 c2
            if {$r2 != $R-1-$r1 || $c2 != $C-1-$c1} {
                lappend bad "$R x $C pair $k: ($r1,$c1) ($r2,$c2) not symmetric"
            }
            if {$r1 > $r2 || ($r1 == $r2 && $c1 >= $c2)} {
                lappend bad "$R x $C pair $k: ($r1,$c1) is not lower-left of ($r2,$c2)"
            }
        }
    }
    set bad
} -result {}

test order-2.2 {centroid: the first k tiles, k even, are centred within half a pitch, all sizes} -body {
    set bad {}
    foreach {R C} $sizes {
        set map [map_of $R $C centroid]
        set rc [expr {($R - 1) / 2.0}]
        set cc [expr {($C - 1) / 2.0}]
        set sr 0.0
        set sc 0.0
        set k 0
        foreach t $map {
            lassign $t - r c
            set sr [expr {$sr + $r}]
            set sc [expr {$sc + $c}]
            incr k
            if {$k % 2 == 0} {
                set dr [expr {abs($sr / $k - $rc)}]
                set dc [expr {abs($sc / $k - $cc)}]
                if {$dr > 0.5 || $dc > 0.5} {
                    lappend bad "$R x $C k=$k: centroid off by $dr rows, $dc cols"
                }
            }
        }
    }
    set bad
} -result {}

test order-2.3 {centroid: odd counts end on the centre tile} -body {
    set out {}
    foreach {R C} {3 3  3 15  15 15  5 7  7 5  15 3  9 11} {
        lappend out "$R x $C: [lindex [map_of $R $C centroid] end]"
    }
    join $out \n
} -result [join {
    {3 x 3: 8 1 1}
    {3 x 15: 44 1 7}
    {15 x 15: 224 7 7}
    {5 x 7: 34 2 3}
    {7 x 5: 34 3 2}
    {15 x 3: 44 7 1}
    {9 x 11: 98 4 5}
} \n]

test order-2.4 {centroid: every odd count ends on its centre tile, every even count is all pairs} -body {
    set bad {}
    foreach {R C} $sizes {
        set map [map_of $R $C centroid]
        set N [expr {$R * $C}]
        set centre [list [expr {($R-1)/2}] [expr {($C-1)/2}]]
        if {$N % 2} {
            if {[lrange [lindex $map end] 1 2] ne $centre} {
                lappend bad "$R x $C: last is [lindex $map end]"
            }
        } else {
            # No lone tile: the last two tiles are a symmetric pair.
            lassign [lindex $map end-1] i1 r1 c1
            lassign [lindex $map end] i2 r2 c2
            if {$i1 % 2 != 0 || $r2 != $R-1-$r1 || $c2 != $C-1-$c1} {
                lappend bad "$R x $C: ends on a lone tile"
            }
        }
    }
    set bad
} -result {}

# Worked examples of the greedy pair order (see order.tcl). 4x4: the inner
# pair on one diagonal, then the corners of the other diagonal and of the
# same one (balancing the bowl), then the other inner pair (balancing the
# saddle), then the edge pairs.
test order-2.5 {centroid 2x2, 3x3 and 4x4 in full} -body {
    list [map_of 2 2 centroid] [map_of 3 3 centroid] [map_of 4 4 centroid]
} -result {{{0 0 0} {1 1 1} {2 0 1} {3 1 0}} {{0 0 1} {1 2 1} {2 1 0} {3 1 2} {4 0 0} {5 2 2} {6 0 2} {7 2 0} {8 1 1}} {{0 1 1} {1 2 2} {2 0 3} {3 3 0} {4 0 0} {5 3 3} {6 1 2} {7 2 1} {8 0 1} {9 3 2} {10 1 3} {11 2 0} {12 0 2} {13 3 1} {14 1 0} {15 2 3}}}

# RASTER ORDER

test order-3.1 {raster fills row by row from row 0, all sizes} -body {
    set bad {}
    foreach {R C} $sizes {
        foreach t [map_of $R $C raster] {
            lassign $t index r c
            if {$index != $r * $C + $c} {
                lappend bad "$R x $C: {$t}"
            }
        }
    }
    set bad
} -result {}

test order-3.2 {raster 2x3 in full} -body {
    map_of 2 3 raster
} -result {{0 0 0} {1 0 1} {2 0 2} {3 1 0} {4 1 1} {5 1 2}}

# REFUSALS

test order-4.1 {rows 0, 1 and 17 are refused, naming the value and the limit} -body {
    list [message_of {wastile::validate_array 0 4 centroid unit sky130}] \
        [message_of {wastile::validate_array 1 4 centroid unit sky130}] \
        [message_of {wastile::validate_array 17 4 centroid unit sky130}]
} -result {{rows 0 is outside 2 to 16} {rows 1 is outside 2 to 16} {rows 17 is outside 2 to 16}}

test order-4.2 {cols 0, 1 and 17 are refused, naming the value and the limit} -body {
    list [message_of {wastile::validate_array 4 0 centroid unit sky130}] \
        [message_of {wastile::validate_array 4 1 centroid unit sky130}] \
        [message_of {wastile::validate_array 4 17 centroid unit sky130}]
} -result {{cols 0 is outside 2 to 16} {cols 1 is outside 2 to 16} {cols 17 is outside 2 to 16}}

test order-4.3 {non-integer sizes are refused, naming the value and the limit} -body {
    list [message_of {wastile::validate_array 2.5 4 centroid unit sky130}] \
        [message_of {wastile::validate_array 4 abc centroid unit sky130}] \
        [message_of {wastile::validate_array 0x10 4 centroid unit sky130}] \
        [message_of {wastile::validate_array {} 4 centroid unit sky130}] \
        [message_of {wastile::validate_array { 4} 4 centroid unit sky130}]
} -result [list \
    {rows 2.5 is not an integer; use 2 to 16} \
    {cols abc is not an integer; use 2 to 16} \
    {rows 0x10 is not an integer; use 2 to 16} \
    {rows "" is not an integer; use 2 to 16} \
    {rows  4 is not an integer; use 2 to 16}]

test order-4.4 {negative and very large sizes are out of range} -body {
    list [message_of {wastile::validate_array -4 4 centroid unit sky130}] \
        [message_of {wastile::validate_array 4 123456789012345678901234567890 raster unit sky130}]
} -result {{rows -4 is outside 2 to 16} {cols 123456789012345678901234567890 is outside 2 to 16}}

test order-4.5 {an unknown order is refused, naming the choices} -body {
    message_of {wastile::validate_array 4 4 zigzag unit sky130}
} -result {order zigzag is unknown; use centroid or raster}

test order-4.6 {an unknown variant is refused, naming the choices} -body {
    message_of {wastile::validate_array 4 4 centroid cascode sky130}
} -result {variant cascode is unknown; use unit or unit_cascode}

test order-4.7 {kit nokit is refused, naming the only kit} -body {
    message_of {wastile::validate_array 4 4 centroid unit nokit}
} -result {kit nokit is not supported; only sky130}

test order-4.8 {valid arguments return nothing: corners of the range, both orders and variants} -body {
    set out {}
    foreach {R C} {2 2 2 16 16 2 16 16 7 9} {
        foreach order {centroid raster} {
            foreach variant {unit unit_cascode} {
                append out [wastile::validate_array $R $C $order $variant sky130]
            }
        }
    }
    set out
} -result {}

test order-4.9 {order_map checks rows, cols and order itself} -body {
    list [message_of {wastile::order_map 17 4 centroid}] \
        [message_of {wastile::order_map 4 1 raster}] \
        [message_of {wastile::order_map 4 x raster}] \
        [message_of {wastile::order_map 4 4 zigzag}]
} -result {{rows 17 is outside 2 to 16} {cols 1 is outside 2 to 16} {cols x is not an integer; use 2 to 16} {order zigzag is unknown; use centroid or raster}}

test order-4.10 {refusals carry a WASTILE error code} -body {
    catch {wastile::validate_array 4 4 centroid unit nokit} msg opts
    dict get $opts -errorcode
} -result {WASTILE kit}

# MAP FILES

test order-5.1 {write_map then read_map gives the map back, all sizes and both orders} -setup {
    set f [file tempfile path wastile_order.map]
    close $f
} -body {
    set bad {}
    foreach {R C} $sizes {
        foreach order {centroid raster} {
            set map [map_of $R $C $order]
            wastile::write_map $path $map
            if {[wastile::read_map $path] ne $map} {
                lappend bad "$R x $C $order"
            }
        }
    }
    set bad
} -cleanup {
    file delete -- $path
} -result {}

test order-5.2 {write_map writes the header and one 'i r c' line per triple} -setup {
    set f [file tempfile path wastile_order.map]
    close $f
} -body {
    wastile::write_map $path [map_of 2 2 centroid]
    set f [open $path r]
    set text [read $f]
    close $f
    set text
} -cleanup {
    file delete -- $path
} -result "# index row col\n0 0 0\n1 1 1\n2 0 1\n3 1 0\n"

test order-5.3 {read_map of a good case file, sorted by index} -body {
    wastile::read_map [file join $cases map_good.map]
} -result {{0 0 0} {1 1 1} {2 0 1} {3 1 0}}

test order-5.4 {read_map refuses a garbled line} -body {
    message_of {wastile::read_map [file join $cases map_garbled.map]}
} -match glob -result {map */map_garbled.map line 4 is garbled: '2 0 one'*}

test order-5.5 {read_map refuses a missing file} -body {
    set missing [file join $cases map_missing.map]
    list [file exists $missing] [message_of {wastile::read_map $missing}]
} -match glob -result {0 {map file */map_missing.map does not exist}}

test order-5.6 {read_map refuses a duplicate index} -body {
    message_of {wastile::read_map [file join $cases map_duplicate.map]}
} -match glob -result {map */map_duplicate.map line 4 repeats index 1 (first on line 3)}

test order-5.7 {read_map refuses a gap in the indices} -body {
    message_of {wastile::read_map [file join $cases map_gap.map]}
} -match glob -result {map */map_gap.map has no index 2; indices must run 0 to 3 without a gap}

test order-5.8 {read_map refuses the same tile twice} -body {
    message_of {wastile::read_map [file join $cases map_duplicate_tile.map]}
} -match glob -result {map */map_duplicate_tile.map line 4 repeats tile row 0 col 0 (first on line 2)}

test order-5.9 {write_map refuses an entry that is not three integers} -setup {
    set f [file tempfile path wastile_order.map]
    close $f
} -body {
    message_of {wastile::write_map $path {{0 0 0} {1 1}}}
} -cleanup {
    file delete -- $path
} -match glob -result {write_map: entry 2 '1 1' is not three non-negative integers*}

test order-5.10 {read_map takes CRLF line ends, tabs and leading zeros, and reads 08 as 8} -setup {
    set f [file tempfile path wastile_order.map]
    puts -nonewline $f "# index row col\r\n1\t0 08\r\n  00 1 09\n"
    close $f
} -body {
    wastile::read_map $path
} -cleanup {
    file delete -- $path
} -result {{0 1 9} {1 0 8}}

test order-5.11 {read_map refuses a blank or comment line after the header, as the Python reader does} -setup {
    set paths {}
    foreach text [list "# index row col\n\n0 0 0\n" "# index row col\n# a note\n0 0 0\n"] {
        set f [file tempfile path wastile_order.map]
        puts -nonewline $f $text
        close $f
        lappend paths $path
    }
} -body {
    lmap path $paths {message_of {wastile::read_map $path}}
} -cleanup {
    file delete -- {*}$paths
} -match glob -result {{map * line 2 is garbled: ''*} {map * line 2 is garbled: '# a note'*}}

test order-5.12 {read_map refuses a file without the header line} -body {
    message_of {wastile::read_map [file join $cases map_no_header.map]}
} -match glob -result {map */map_no_header.map line 1 is '0 0 0', not '# index row col'}

test order-5.13 {read_map refuses a byte that is not printable ASCII and names its offset} -body {
    message_of {wastile::read_map [file join $cases map_latin1_byte.map]}
} -match glob -result {map */map_latin1_byte.map holds the byte 0xe9 at offset 39,*}

# SWITCH ROUTING

test order-6.1 {switch_route: lower half down on pair r, upper half up on pair R-1-r, R = 2..16} -body {
    set bad {}
    for {set R 2} {$R <= 16} {incr R} {
        set routes [wastile::switch_route $R]
        if {[llength $routes] != $R} {
            lappend bad "R=$R: [llength $routes] rows"
            continue
        }
        array unset used
        set r 0
        foreach route $routes {
            lassign $route row direction pair
            if {$row != $r} {
                lappend bad "R=$R: entry $r is for row $row"
            }
            if {2 * $r < $R} {
                set want [list down $r]
            } else {
                set want [list up [expr {$R - 1 - $r}]]
            }
            if {[list $direction $pair] ne $want} {
                lappend bad "R=$R row $r: $direction $pair, want $want"
            }
            if {$pair < 0 || $pair > 7} {
                lappend bad "R=$R row $r: pair $pair outside 0 to 7"
            }
            if {[info exists used($direction,$pair)]} {
                lappend bad "R=$R row $r: $direction pair $pair used twice"
            }
            set used($direction,$pair) 1
            incr r
        }
    }
    set bad
} -result {}

test order-6.2 {switch_route on odd and even R: the middle row of an odd R goes down} -body {
    list [wastile::switch_route 2] [wastile::switch_route 5]
} -result {{{0 down 0} {1 up 0}} {{0 down 0} {1 down 1} {2 down 2} {3 up 1} {4 up 0}}}

test order-6.3 {switch_route 16 uses pairs 0 to 7 each way, tracks 0 to 15} -body {
    set down {}
    set up {}
    foreach route [wastile::switch_route 16] {
        lassign $route - direction pair
        lappend $direction $pair
    }
    list [lsort -integer $down] [lsort -integer $up]
} -result {{0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 7}}

test order-6.4 {switch_route refuses 1 and 17 rows} -body {
    list [message_of {wastile::switch_route 1}] [message_of {wastile::switch_route 17}]
} -result {{rows 1 is outside 2 to 16} {rows 17 is outside 2 to 16}}

# GRADIENTS

test order-7.1 {16x16 linear gradient: centroid worst endpoint INL at most half of raster's} -body {
    set centroid [map_of 16 16 centroid]
    set raster [map_of 16 16 raster]
    set bad {}
    foreach {name expression} {x {$c} y {$r} x+y {$r + $c}} {
        set ic [endpoint_inl [errors_of $centroid $expression]]
        set ir [endpoint_inl [errors_of $raster $expression]]
        if {!($ic <= 0.5 * $ir)} {
            lappend bad "gradient $name: centroid $ic, raster $ir"
        }
    }
    set bad
} -result {}

test order-7.2 {16x16 linear gradient: centroid INL is the largest tile deviation (7.5 or 15)} -body {
    set centroid [map_of 16 16 centroid]
    set out {}
    foreach expression {{$c} {$r} {$r + $c}} {
        lappend out [format %.6g [endpoint_inl [errors_of $centroid $expression]]]
    }
    set out
} -result {7.5 7.5 15}

test order-7.3 {16x16 bowl and saddle gradients: centroid pair order stays below raster} -body {
    set centroid [map_of 16 16 centroid]
    set raster [map_of 16 16 raster]
    set bad {}
    foreach {name expression} {
        bowl {($r - 7.5)**2 + ($c - 7.5)**2}
        saddle {($r - 7.5) * ($c - 7.5)}
    } {
        set ic [endpoint_inl [errors_of $centroid $expression]]
        set ir [endpoint_inl [errors_of $raster $expression]]
        if {!($ic < $ir)} {
            lappend bad "$name: centroid $ic, raster $ir"
        }
    }
    set bad
} -result {}

cleanupTests
