package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]

set ports {
    kragap_core {vdd vss pg va vb vrefi vtempi iptat}
    kragap_ota {vdd vss inp inm out nb pb}
    kragap_buf {vdd vss inp inm out nb pb reservoir}
    kragap_buf_temp {vdd vss inp inm out nb pb}
    kragap_bias {vdd vss iptat nb pb}
    kragap_startup {vdd vss pg nb}
}
set kitDevices {sg13_hv_nmos sg13_hv_pmos npn13g2 rppd rhigh cap_cmim cparasitic}

proc cell {name} {
    ::kragap::spice::subckt [file join $::root build netlist $name.spice] $name
}

foreach {name expected} $ports {
    test ports-$name "$name has the block table's ports in order" -body {
        ::kragap::spice::ports [cell $name]
    } -result $expected

    test devices-$name "$name holds kit devices only, none multiplied" -body {
        set odd {}
        foreach element [::kragap::spice::elements [cell $name]] {
            lassign $element instance model nodes parameters
            if {$model ni $::kitDevices} {
                lappend odd "$instance is $model"
            }
            foreach parameter $parameters {
                if {[regexp {^m=(.*)$} $parameter -> count] && $count ne "1"} {
                    lappend odd "$instance has m=$count"
                }
            }
        }
        set odd
    } -result {}
}

# separate npn13G2 instances draw their own mismatch; dummies sit on VSS
test core-npn-units {Q1, Q2 and Q3 are 24, 192 and 24 single-emitter instances} -body {
    set groups [dict create]
    foreach element [::kragap::spice::elements [cell kragap_core]] {
        lassign $element instance model nodes parameters
        if {$model ne "npn13g2"} {
            continue
        }
        if {"nx=1" ni $parameters} {
            return "$instance is not Nx=1"
        }
        lassign $nodes collector base emitter
        if {$collector eq "vss"} {
            continue
        }
        if {$collector ne $base || $emitter ne "vss"} {
            return "$instance is not a diode to VSS"
        }
        dict incr groups $collector
    }
    list [dict get $groups va] [lsort -integer [dict values $groups]]
} -result {24 {24 24 192}}

test core-resistor-units {every rppd of the core is the one unit segment} -body {
    set sizes {}
    foreach element [::kragap::spice::elements [cell kragap_core]] {
        lassign $element instance model nodes parameters
        if {$model eq "rppd"} {
            lappend sizes [lsearch -all -inline -regexp $parameters {^(w|l|b)=}]
        }
    }
    list [expr {[llength $sizes] >= 20}] [llength [lsort -unique $sizes]]
} -result {1 1}

cleanupTests
