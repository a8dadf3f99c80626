package provide wastile 0.1

set dir [file dirname [info script]]
foreach part {order leaf tiler sites bias netlist rowcell strip mirror dac8} {
    source [file join $dir $part.tcl]
}
unset part dir
