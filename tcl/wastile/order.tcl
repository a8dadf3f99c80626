namespace eval wastile {
    namespace export validate_array order_map write_map read_map switch_route

    variable min_size 2
    variable max_size 16
    variable orders   {centroid raster}
    variable variants {unit unit_cascode}
    variable kits     {sky130}
}

# VALIDATION

# Show a value inside a message; an empty value would otherwise vanish.
proc wastile::_shown {value} {
    if {$value eq ""} {
        return {""}
    }
    return $value
}

# Check a row or column count and return it as a plain decimal integer.
# Accepts an optional sign and decimal digits only (no spaces, no hex, and a
# leading zero does not mean octal: "08" is 8).
proc wastile::_count {name value} {
    variable min_size
    variable max_size
    set shown [_shown $value]
    if {![regexp {^([+-]?)0*([0-9]+)$} $value -> sign digits]} {
        error "$name $shown is not an integer; use $min_size to $max_size" \
            {} [list WASTILE $name]
    }
    if {[string length $digits] > 3} {
        error "$name $shown is outside $min_size to $max_size" {} [list WASTILE $name]
    }
    scan $digits %d n
    if {$sign eq "-"} {
        set n [expr {-$n}]
    }
    if {$n < $min_size || $n > $max_size} {
        error "$name $shown is outside $min_size to $max_size" {} [list WASTILE $name]
    }
    return $n
}

proc wastile::_order {order} {
    variable orders
    if {$order ni $orders} {
        error "order [_shown $order] is unknown; use [join $orders { or }]" \
            {} {WASTILE order}
    }
    return $order
}

proc wastile::validate_array {rows cols order variant kit} {
    variable variants
    variable kits
    _count rows $rows
    _count cols $cols
    _order $order
    if {$variant ni $variants} {
        error "variant [_shown $variant] is unknown; use [join $variants { or }]" \
            {} {WASTILE variant}
    }
    if {$kit ni $kits} {
        error "kit [_shown $kit] is not supported; only [join $kits {, }]" \
            {} {WASTILE kit}
    }
    return
}

# SWITCHING ORDER

# Point symmetry cancels a linear gradient at every even count, whatever the
# order of the pairs, so the pairs are ordered for the next terms: a bowl
# (u^2 + v^2) and a saddle (u*v). Each step takes the pair that keeps their
# running sums smallest; ties go nearer the centre, then to the lower raster
# index. Integer arithmetic keeps the order the same on every machine.
proc wastile::order_map {rows cols order} {
    set R [_count rows $rows]
    set C [_count cols $cols]
    set order [_order $order]
    set map {}
    if {$order eq "raster"} {
        set i 0
        for {set r 0} {$r < $R} {incr r} {
            for {set c 0} {$c < $C} {incr c} {
                lappend map [list $i $r $c]
                incr i
            }
        }
        return $map
    }

    set N [expr {$R * $C}]
    # Sums over the whole array of u^2 and v^2 (the sum of u*v is zero).
    set suu 0
    set svv 0
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            incr suu [expr {(2*$c - ($C-1)) ** 2}]
            incr svv [expr {(2*$r - ($R-1)) ** 2}]
        }
    }
    # The first tile of each pair is one of the first floor(N/2) tiles in
    # raster order; its partner has raster index N-1-i.
    set pairs {}
    for {set i 0} {$i < $N / 2} {incr i} {
        set r [expr {$i / $C}]
        set c [expr {$i % $C}]
        set u [expr {2*$c - ($C-1)}]
        set v [expr {2*$r - ($R-1)}]
        # Contribution of the pair to the running sums, times N.
        lappend pairs [list [expr {$u*$u + $v*$v}] $i $r $c \
            [expr {2*$N*$u*$u - 2*$suu}] \
            [expr {2*$N*$v*$v - 2*$svv}] \
            [expr {2*$N*$u*$v}]]
    }
    # Tie-break order: nearer the centre first, then raster index.
    set pairs [lsort -integer -index 0 [lsort -integer -index 1 $pairs]]

    set A 0
    set B 0
    set X 0
    set index 0
    while {[llength $pairs]} {
        set best 0
        set bestcost {}
        set k 0
        foreach p $pairs {
            lassign $p - - - - a b x
            set cost [expr {($A+$a)**2 + ($B+$b)**2 + ($X+$x)**2}]
            if {$bestcost eq {} || $cost < $bestcost} {
                set bestcost $cost
                set best $k
            }
            incr k
        }
        lassign [lindex $pairs $best] - - r c a b x
        set pairs [lreplace $pairs $best $best]
        incr A $a
        incr B $b
        incr X $x
        lappend map [list $index $r $c]
        lappend map [list [expr {$index + 1}] [expr {$R-1-$r}] [expr {$C-1-$c}]]
        incr index 2
    }
    if {$N % 2} {
        lappend map [list $index [expr {($R-1)/2}] [expr {($C-1)/2}]]
    }
    return $map
}

# MAP FILES

# A non-negative decimal integer as a plain number ("007" is 7, not octal).
proc wastile::_decimal {text} {
    set digits [string trimleft $text 0]
    if {$digits eq ""} {
        return 0
    }
    return [expr {$digits + 0}]
}

proc wastile::write_map {path triples} {
    set lines [list "# index row col"]
    set n 0
    foreach t $triples {
        incr n
        if {[catch {llength $t} len] || $len != 3
                || ![regexp {^[0-9]+ [0-9]+ [0-9]+$} [join $t { }]]} {
            error "write_map: entry $n '$t' is not three non-negative integers\
                (index row col)" {} {WASTILE map}
        }
        lappend lines [join [lmap v $t {_decimal $v}] { }]
    }
    set tmp "$path.tmp[pid]"
    set f [open $tmp w]
    fconfigure $f -translation lf -encoding utf-8
    if {[catch {puts $f [join $lines \n]} msg opts]} {
        close $f
        file delete -- $tmp
        return -options $opts $msg
    }
    close $f
    file rename -force -- $tmp $path
    return
}

# The map format, shared with read_map in python/wastile/switch_order.py
# (doc/array.md, Map files): ASCII, lines split on LF only, CRs at a line's end
# dropped, line 1 the header, then one "index row col" line per tile with no
# blank or comment line between.
proc wastile::read_map {path} {
    if {![file isfile $path]} {
        error "map file $path does not exist" {} {WASTILE map}
    }
    set f [open $path r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    if {[regexp -indices {[^\t\n\r\x20-\x7e]} $text at]} {
        set offset [lindex $at 0]
        binary scan [string index $text $offset] cu byte
        error [format "map %s holds the byte 0x%02x at offset %d, which is not\
            printable ASCII, tab, CR or LF" $path $byte $offset] {} {WASTILE map}
    }

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "map $path is empty" {} {WASTILE map}
    }
    set header [string trimright [lindex $lines 0] \r]
    if {$header ne "# index row col"} {
        error "map $path line 1 is '[lindex $lines 0]', not '# index row col'" \
            {} {WASTILE map}
    }
    set triples {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set trimmed [string trim $line " \t\r"]
        if {![regexp {^([0-9]+)[ \t]+([0-9]+)[ \t]+([0-9]+)$} $trimmed -> i r c]} {
            error "map $path line $lineno is garbled: '$line'; expected\
                'index row col' as three non-negative integers" {} {WASTILE map}
        }
        set i [_decimal $i]
        set r [_decimal $r]
        set c [_decimal $c]
        if {[info exists seen($i)]} {
            error "map $path line $lineno repeats index $i (first on line\
                $seen($i))" {} {WASTILE map}
        }
        if {[info exists tile($r,$c)]} {
            error "map $path line $lineno repeats tile row $r col $c (first on\
                line $tile($r,$c))" {} {WASTILE map}
        }
        set seen($i) $lineno
        set tile($r,$c) $lineno
        lappend triples [list $i $r $c]
    }
    set n [llength $triples]
    if {$n == 0} {
        error "map $path holds no tiles" {} {WASTILE map}
    }
    for {set i 0} {$i < $n} {incr i} {
        if {![info exists seen($i)]} {
            error "map $path has no index $i; indices must run 0 to\
                [expr {$n - 1}] without a gap" {} {WASTILE map}
        }
    }
    return [lsort -integer -index 0 $triples]
}

# SWITCH ROUTING

# Each column holds 16 switch tracks, SWP on track 2k and SWN on 2k+1. The
# lower rows (2r < R) leave at the bottom on pair r, the others at the top on
# pair R-1-r, so no pair number exceeds 7.
proc wastile::switch_route {rows} {
    set R [_count rows $rows]
    set routes {}
    for {set r 0} {$r < $R} {incr r} {
        if {2 * $r < $R} {
            lappend routes [list $r down $r]
        } else {
            lappend routes [list $r up [expr {$R - 1 - $r}]]
        }
    }
    return $routes
}
