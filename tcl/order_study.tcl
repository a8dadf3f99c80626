# Worst endpoint INL of the centroid and raster orders under linear gradients
# along the rows, the columns and the diagonal, in units of one tile step.
source [file join [file dirname [info script]] wastile order.tcl]

proc worst_inl {map gradient} {
    set errors {}
    foreach entry $map {
        lassign $entry index r c
        lappend errors [expr $gradient]
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]
    set sum 0.0
    set worst 0.0
    foreach error $errors {
        set sum [expr {$sum + $error - $mean}]
        set worst [expr {max($worst, abs($sum))}]
    }
    return $worst
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set sizes [expr {$argc ? $argv : {2 2 2 16 4 4 8 8 16 6 16 7 16 16}}]
    puts "| Array | along rows | along columns | diagonal | worst over worst |"
    puts "|---|---|---|---|---|"
    foreach {rows cols} $sizes {
        set centroid [wastile::order_map $rows $cols centroid]
        set raster [wastile::order_map $rows $cols raster]
        set cells {}
        set worst_centroid 0.0
        set worst_raster 0.0
        foreach gradient {{$c} {$r} {$r + $c}} {
            set a [worst_inl $centroid $gradient]
            set b [worst_inl $raster $gradient]
            lappend cells [format "%.2f / %.2f" $a $b]
            set worst_centroid [expr {max($worst_centroid, $a)}]
            set worst_raster [expr {max($worst_raster, $b)}]
        }
        puts [format "| %d x %d | %s | %.3f |" $rows $cols [join $cells " | "] [expr {$worst_centroid / $worst_raster}]]
    }
}
