proc wastile::read_leaf {root cell} {
    set path [file join $root cells $cell.spice]
    if {![file exists $path]} {
        error "leaf netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        error "leaf netlist $path has no subckt $cell"
    }
    return $text
}

proc wastile::write_netlist {path name variant rows cols map root} {
    lassign [leaf_names $variant] active dummy
    set nets [list OUTP OUTN VB]
    if {$variant eq "unit_cascode"} {
        lappend nets VCAS
    }
    lappend nets VSS
    set switches {}
    foreach entry $map {
        lappend switches "SWP\[[lindex $entry 0]\]" "SWN\[[lindex $entry 0]\]"
    }

    set handle [open $path w]
    puts $handle "* $name: written by wastile::array from the leaf netlists in cells/"
    foreach cell [list $active $dummy] {
        puts $handle [string trim [read_leaf $root $cell]]
        puts $handle ""
    }
    puts $handle ".subckt $name [join [concat $nets $switches]]"
    foreach entry $map {
        lassign $entry index row col
        set pins [lrange $nets 0 end-1]
        lappend pins VSS "SWP\[$index\]" "SWN\[$index\]"
        puts $handle "Xr${row}c${col} [join $pins] $active"
    }
    for {set gr 0} {$gr < $rows + 2} {incr gr} {
        for {set gc 0} {$gc < $cols + 2} {incr gc} {
            if {$gr == 0 || $gr == $rows + 1 || $gc == 0 || $gc == $cols + 1} {
                puts $handle "Xd${gr}_${gc} VSS $dummy"
            }
        }
    }
    puts $handle ".ends"
    close $handle
}
