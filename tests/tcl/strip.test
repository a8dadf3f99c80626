package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
set cases [file join $repo tests cases rowcell]
foreach part {order leaf tiler netlist rowcell strip} {
    source [file join $repo tcl wastile $part.tcl]
}

# MAGIC STUBS
set magic_calls 0
foreach command {box paint load select erase getcell label port save gds cellname} {
    proc ::$command {args} {
        incr ::magic_calls
    }
}

proc plan_of {root cell groups} {
    lassign [wastile::leaf_devices $root $cell] ports devices
    return [wastile::row_plan $cell $ports $devices $groups]
}

proc routes_of {root cell groups} {
    lassign [wastile::leaf_devices $root $cell] ports devices
    set plan [wastile::row_plan $cell $ports $devices $groups]
    return [wastile::row_routes $cell $ports $devices $plan]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# LEAF NETLISTS
test strip-1.1 {an inverter is read with sizes in nm} {
    lassign [wastile::leaf_devices $cases case_inverter] ports devices
    list $ports [dict get $devices XP w] [dict get $devices XP l] [dict get $devices XN type]
} {{A Y VDD VSS} 840 500 n}
test strip-1.2 {a device line with a missing terminal is refused} {
    string match {*is not a device of the form*} [error_of {wastile::leaf_devices $cases case_garbled}]
} 1
test strip-1.3 {a high-threshold device is refused} {
    error_of {wastile::leaf_devices $cases case_high_threshold_fet}
} {leaf netlist of case_high_threshold_fet: device XP is a sky130_fd_pr__pfet_01v8_hvt; the strip uses the 1.8 V lvt and standard fets only}
test strip-1.3a {standard and lvt devices are drawn on their own layers} {
    lassign [wastile::leaf_devices $cases case_standard_fet] ports devices
    list [dict get $devices XP layer] [dict get $devices XN layer]
} {pfet nfetlvt}
test strip-1.3b {the switch latch is drawn of lvt devices only} {
    lassign [wastile::leaf_devices $repo wastile_latch] ports devices
    lsort -unique [lmap name [dict keys $devices] {dict get $devices $name layer}]
} {nfetlvt pfetlvt}
test strip-1.4 {a missing leaf netlist is refused} {
    string match {*is missing} [error_of {wastile::leaf_devices $cases case_none}]
} 1

# PLACEMENT
test strip-2.1 {a nand shares its p contact between the fingers and hides the series node} {
    set plan [plan_of $cases case_nand {{{XPA XNA} {XPB XNB}}}]
    lsort [dict get $plan contacts]
} {{n 0 Y} {n 2 n1} {n 4 VSS} {p 0 Y} {p 2 VDD} {p 4 Y}}
test strip-2.2 {gate columns sit between the contact columns} {
    lsort [dict get [plan_of $cases case_nand {{{XPA XNA} {XPB XNB}}}] gates]
} {{n 1 XNA} {n 3 XNB} {p 1 XPA} {p 3 XPB}}
test strip-2.3 {a second group starts two columns after the first ends} {
    set plan [plan_of $cases case_nand {{{XPA XNA}} {{XPB XNB}}}]
    list [dict get $plan last] [lsort [dict get $plan diffusions]]
} {6 {{n 0 2 840} {n 4 6 840} {p 0 2 840} {p 4 6 840}}}
test strip-2.4 {a device left out is refused} {
    error_of {plan_of $cases case_nand {{{XPA XNA} {- XNB}}}}
} {cell case_nand: devices XPB are in the netlist but not placed}
test strip-2.5 {a device placed twice is refused} {
    error_of {plan_of $cases case_nand {{{XPA XNA} {XPB XNB}} {{XPA -}}}}
} {cell case_nand: a device is placed twice}
test strip-2.6 {a device in the wrong row is refused} {
    error_of {plan_of $cases case_nand {{{XNA XPA} {XPB XNB}}}}
} {cell case_nand: device XNA is placed in the p row}
test strip-2.7 {fingers of unequal width on one diffusion are refused} {
    error_of {plan_of $cases case_mixed_widths {{{XP1 XN1} {XP2 XN2}}}}
} {cell case_mixed_widths: devices XP1, XP2 share a diffusion but differ in width}
test strip-2.8 {devices that share no net cannot share a diffusion} {
    set devices {X1 {drain a source b} X2 {drain c source d}}
    error_of {wastile::orient_segment cell $devices {X1 X2}}
} {cell cell: devices X1, X2 do not share a diffusion in this order}
test strip-2.8b {a segment is turned round when its first device meets the second by its drain} {
    set devices {X1 {drain a source b} X2 {drain a source c}}
    wastile::orient_segment cell $devices {X1 X2}
} {b a c}
test strip-2.9 {a device that the netlist lacks is refused} {
    error_of {plan_of $cases case_inverter {{{XP XN} {XQ -}}}}
} {cell case_inverter: device XQ is placed but not in the netlist}

# ROUTING
test strip-3.1 {a nand's output is reached in columns 0 and 4 and its series node gets no track} {
    lassign [routes_of $cases case_nand {{{XPA XNA} {XPB XNB}}}] contacts gates points order
    list [lsort $order] [lsort -unique [dict get $points Y]] [dict exists $contacts n,2]
} {{A B Y} {0 4} 0}
test strip-3.1b {an n-row net sits below the p-row net of its contact column} {
    lassign [routes_of $repo wastile_cell_logic [dict get $wastile::strip_leaves wastile_cell_logic]] \
        contacts gates points order
    list [dict get $contacts p,6] [dict get $contacts n,6] [expr {[lsearch $order ONB] < [lsearch $order m]}]
} {m ONB 1}
test strip-3.1c {a series node split over two groups is refused rather than left open} {
    error_of {routes_of $cases case_nand {{{XPA XNA}} {{XPB XNB}}}}
} {cell case_nand: net n1 has two terminals but does not join the devices beside column 2}
test strip-3.2 {columns that need opposite track orders are refused} {
    error_of {routes_of $cases case_crossed_columns {{{XP1 XN1}} {{XP2 XN2}}}}
} {cell case_crossed_columns: no order of tracks puts every n-row net below the p-row net of its column}
test strip-3.3 {a gate tied to a rail inside a leaf is refused} {
    error_of {routes_of $cases case_tied_gate {{{XPA XNA} {XPB XNB}}}}
} {cell case_tied_gate: gate of XPB is tied to VSS; tie it at the level above}
test strip-3.4 {every leaf of the strip is placed and routed within the row's tracks} {
    set counts {}
    dict for {cell groups} $wastile::strip_leaves {
        lassign [routes_of $repo $cell $groups] contacts gates points order
        lappend counts $cell [expr {[llength $order] <= [dict get $wastile::row tracks]}]
    }
    set counts
} {wastile_clock_buffer 1 wastile_latch 1 wastile_flop 1 wastile_cell_logic 1 wastile_decoder 1 wastile_delay 1}
test strip-3.5 {pins keep two columns apart} {
    set first [wastile::pin_column cell A {2 6} 10 {}]
    set second [wastile::pin_column cell B {2 6} 10 [list $first]]
    list $first $second
} {4 2}
test strip-3.6 {a cell too narrow for another pin is refused} {
    error_of {wastile::pin_column cell C {0 2} 2 {0 2}}
} {cell cell: no free column for the pin of C}

# CONNECTIVITY
# Cell i of the matrix is on when T[r+1] or (T[r] and C[c]); with the nets
# the strip wires to each cell's logic this must equal m > i for every m.
proc net_value {net m} {
    switch -- $net {
        VDD {return 1}
        VSS {return 0}
        T1 {return [expr {$m >= 4}]}
        T2 {return [expr {$m >= 8}]}
        T3 {return [expr {$m >= 12}]}
        C0 {return [expr {$m % 4 > 0}]}
        C1 {return [expr {$m % 4 > 1}]}
        C2 {return [expr {$m % 4 > 2}]}
    }
    error "net $net has no value"
}
test strip-4.1 {the logic inputs of the 15 unary cells give m > i for all 16 values of m} {
    set wrong {}
    foreach instance [wastile::strip_instances] {
        lassign $instance label cell connections
        if {![regexp {^Xlogic([0-9]+)$} $label -> i]} {
            continue
        }
        for {set m 0} {$m < 16} {incr m} {
            set ta [net_value [dict get $connections TA] $m]
            set tb [net_value [dict get $connections TB] $m]
            set c [net_value [dict get $connections C] $m]
            if {($ta || ($tb && $c)) != ($m > $i)} {
                lappend wrong "$i:$m"
            }
        }
    }
    set wrong
} {}
test strip-4.2 {each latch drives its own pair from its own logic or delay} {
    set pairs {}
    foreach instance [wastile::strip_instances] {
        lassign $instance label cell connections
        if {[regexp {^Xlatch([0-9]+)$} $label -> i]} {
            lappend pairs [expr {[dict get $connections D] eq "ON$i" && [dict get $connections DB] eq "ONB$i"
                && [dict get $connections SWP] eq "SWP\[$i\]" && [dict get $connections SWN] eq "SWN\[$i\]"}]
        }
    }
    list [llength $pairs] [lsort -unique $pairs]
} {19 1}
test strip-4.3 {the registered binary bits reach latches 15 to 18 in order} {
    set inputs {}
    foreach instance [wastile::strip_instances] {
        lassign $instance label cell connections
        if {$cell eq "wastile_delay"} {
            lappend inputs [dict get $connections A] [dict get $connections Y]
        }
    }
    join $inputs
} {Q0 ON15 Q1 ON16 Q2 ON17 Q3 ON18}
test strip-4.3b {each input bit passes its own register, clocked by CKB, and the decoders take the registered bits} {
    set found {}
    foreach instance [wastile::strip_instances] {
        lassign $instance label cell connections
        if {$cell eq "wastile_flop"} {
            lappend found "$label:[dict get $connections D]>[dict get $connections Q]/[dict get $connections CKB]"
        } elseif {$cell eq "wastile_decoder"} {
            lappend found "$label:[dict get $connections A][dict get $connections B]"
        }
    }
    join [lsort $found]
} {Xcolumn:Q5Q4 Xreg0:D[0]>Q0/CKB Xreg1:D[1]>Q1/CKB Xreg2:D[2]>Q2/CKB Xreg3:D[3]>Q3/CKB Xreg4:D[4]>Q4/CKB Xreg5:D[5]>Q5/CKB Xreg6:D[6]>Q6/CKB Xreg7:D[7]>Q7/CKB Xrow:Q7Q6}
test strip-4.4 {the strip's ports} {
    set ports [wastile::strip_ports]
    join [list [llength $ports] [join [lrange $ports 0 8]] [lindex $ports 9] [lindex $ports 28] [lrange $ports end-1 end]] |
} {49|D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] CLK|SWP[0]|SWN[0]|VDD VSS}
test strip-4.5 {the strip netlist holds every instance with the leaf's port order} {
    set folder [makeDirectory strip_netlist]
    set path [file join $folder strip.spice]
    wastile::write_strip_netlist $path dac8_strip [wastile::strip_ports] [wastile::strip_instances] $repo
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^Xlatch[0-9]+ } $text] [regexp -all -line {^Xlogic[0-9]+ } $text] \
        [regexp -all -line {^Xdelay[0-9]+ } $text] [regexp -all -line {^Xreg[0-9]+ } $text] \
        [regexp -line {^Xlogic12 .*$} $text line] $line
} {19 15 4 8 1 {Xlogic12 VSS T3 C0 ON12 ONB12 VDD VSS wastile_cell_logic}}

# REFUSALS
test strip-5.1 {the kit nokit is refused before anything is drawn} {
    set ::magic_calls 0
    set build [makeDirectory refused_strip]
    file delete -force $build
    set failed [catch {wastile::strip -kit nokit -build $build -root $repo} message]
    list $failed $::magic_calls [file exists $build] $message
} {1 0 0 {kit nokit is not supported; the strip is drawn for sky130 only}}
test strip-5.2 {an unknown option is refused} {
    error_of {wastile::strip -rows 4}
} {option -rows is unknown; use -name -build -root -kit}

cleanupTests
