package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
source [file join $repo tcl order_study.tcl]

# CLOSED FORMS
# Raster order fills a row before the next, so a gradient along the rows
# gives a parabola within each row (C^2/8 for even C) and one along the
# columns a parabola over whole rows (C R^2/8 for even R).
test study-1.1 {raster along the rows matches C^2/8} {
    set bad {}
    foreach {rows cols} {2 2 4 16 16 16 8 6} {
        set value [worst_inl [wastile::order_map $rows $cols raster] {$c}]
        if {abs($value - $cols * $cols / 8.0) > 1e-9} {
            lappend bad $rows $cols $value
        }
    }
    set bad
} {}
test study-1.2 {raster along the columns matches C R^2/8} {
    set bad {}
    foreach {rows cols} {2 2 16 4 16 16 6 8} {
        set value [worst_inl [wastile::order_map $rows $cols raster] {$r}]
        if {abs($value - $cols * $rows * $rows / 8.0) > 1e-9} {
            lappend bad $rows $cols $value
        }
    }
    set bad
} {}
test study-1.3 {centroid worst is one corner tile, (C - 1)/2 along the rows} {
    worst_inl [wastile::order_map 16 16 centroid] {$c}
} 7.5
# Listed in tests/known_misses: when two neighbours of the 4 x 4 centroid
# order trade places, the worst INL stays 1.5 steps, because one corner tile
# sets it either way, so the figure cannot show a local break of point
# symmetry. The order check on the layout is what catches such a swap.
test study-1.4 {an order that is not point-symmetric is caught by the figure} -body {
    set map [wastile::order_map 4 4 centroid]
    set swapped [lreplace $map 1 2 [lindex $map 2] [lindex $map 1]]
    expr {[worst_inl $swapped {$c}] > [worst_inl $map {$c}]}
} -result 1
test study-1.5 {the worst is found wherever it lies in the sequence} {
    list [worst_inl {{0 0 0} {1 0 1} {2 0 2}} {$c}] [worst_inl {{0 0 2} {1 0 1} {2 0 0}} {$c}]
} {1.0 1.0}

cleanupTests
