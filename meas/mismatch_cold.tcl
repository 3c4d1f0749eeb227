#!/usr/bin/env tclsh
# Summary of the fixed-seed mismatch run of the temperature bench at slow, 2.7 V,
# over -40 to 125 C: VREF at -40, 27 and 125 C and the box TC of every sample,
# read from the sample folders of signoff sim.
#   mismatch_cold.tcl FOLDER COUNT

set here [file dirname [file normalize [info script]]]
source [file join $here kragap_meas.tcl]
namespace import ::kragap::meas::*

proc summary {folder count} {
    set rows {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set place [file join $folder slow_cold_sample_$seed]
        checkLog [file join $place run.log]
        set table [readSweep [file join $place temp.dat] 4]
        set temperatures [lmap row $table {lindex $row 0}]
        set vref [lmap row $table {lindex $row 1}]
        if {[catch {checkSpan $temperatures -40 125} message]} {
            error "seed $seed: $message"
        }
        checkConducting [lmap row $table {lindex $row 3}]
        set at27 [lindex $vref [lsearch -real -exact $temperatures 27]]
        if {![string is double -strict $at27]} {
            error "seed $seed: no VREF at 27 C"
        }
        lappend rows [list $seed [lindex $vref 0] $at27 [lindex $vref end] [boxTc $temperatures $vref]]
    }
    puts [format "%6s %10s %10s %10s %10s" seed "-40 C" "27 C" "125 C" "TC ppm/C"]
    foreach row $rows {
        puts [format "%6d %10.5f %10.5f %10.5f %10.2f" {*}$row]
    }
    foreach index {1 2 3 4} label {"VREF at -40 C" "VREF at 27 C" "VREF at 125 C" "box TC"} {
        set values [lmap row $rows {lindex $row $index}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set square 0.0
        foreach value $values {
            set square [expr {$square + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($square / ([llength $values] - 1))}]
        puts [format "%-14s mean %.5g  sigma %.4g  from %.5g to %.5g" $label $mean $sigma \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    set over [llength [lsearch -all -inline -real -exact [lmap row $rows {expr {[lindex $row 4] > 60}}] 1]]
    puts "samples above 60 ppm/C: $over of $count"
}

if {[llength $argv] != 2} {
    puts stderr "usage: mismatch_cold.tcl FOLDER COUNT"
    exit 2
}
if {[catch {summary {*}$argv} message]} {
    puts stderr "mismatch_cold.tcl: $message"
    exit 1
}
