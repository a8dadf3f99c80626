package require Tcl 8.6

set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $repo tcl wastile order.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh read_map.tcl MAP"
    exit 2
}
# one line, "accepted: i r c, i r c, ..." or "refused: message"; any other error exits 1
if {[catch {wastile::read_map [lindex $argv 0]} result options]} {
    if {[dict get $options -errorcode] ne {WASTILE map}} {
        puts stderr "read_map crashed: $result"
        exit 1
    }
    puts "refused: $result"
} else {
    puts "accepted: [join [lmap triple $result {join $triple { }}] {, }]"
}
