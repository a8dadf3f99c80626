drc off

# A package that does not load must fail the build, not leave Magic at its prompt.
set status 0
if {[catch {
    source [file join [file dirname [info script]] wastile wastile.tcl]
    if {[info exists ::env(WASTILE_LEAVES)]} {
        wastile::leaves $::env(WASTILE_LEAVES)
    } elseif {[info exists ::env(WASTILE_STRIP)]} {
        wastile::strip {*}$::env(WASTILE_STRIP)
    } elseif {[info exists ::env(WASTILE_DAC8)]} {
        wastile::dac8 {*}$::env(WASTILE_DAC8)
    } elseif {[info exists ::env(WASTILE_BIAS)]} {
        wastile::bias_check {*}$::env(WASTILE_BIAS)
    } else {
        wastile::array {*}$::env(WASTILE_ARRAY)
    }
} message]} {
    puts stderr "wastile: $message"
    set status 1
}
quit $status -noprompt
