#!/usr/bin/env tclsh
# The converter's view of the model: it reads VTEMP against VREF, so its 8-bit code is
# 256 VTEMP / VREF. From the model's record (model.dat of model/bench.tcl:
# temperature, supply, VREF, VTEMP, current), this writes the code against
# temperature at each supply, its deviation in LSB from the straight line fitted at
# the nominal supply, and a summary: the code's span, the worst deviation from the
# line at the nominal supply, and the worst shift at any supply from the nominal one.
#   ratio.tcl MODEL.DAT NOMINAL_VDD OUT_FOLDER

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] meas kragap_meas.tcl]
source [file join $here fit.tcl]

proc ratioRecord {path nominal} {
    set bySupply [dict create]
    foreach row [::kragap::meas::readTable $path 5 2] {
        lassign $row celsius vdd vref vtemp
        if {$vref <= 0} {
            error "VREF of $vref V at $celsius C and $vdd V"
        }
        dict lappend bySupply [format %.2f $vdd] [list $celsius [expr {256.0 * $vtemp / $vref}]]
    }
    set key [format %.2f $nominal]
    if {![dict exists $bySupply $key]} {
        error "no record at the nominal supply $nominal V"
    }
    set reference [lsort -real -index 0 [dict get $bySupply $key]]
    lassign [::kragap::fit::lineFit [lmap p $reference {lindex $p 0}] [lmap p $reference {lindex $p 1}]] intercept slope

    set lines {}
    set summary [dict create span [list [lindex $reference 0 1] [lindex $reference end 1]] slope $slope]
    set worstLine 0.0
    set worstShift 0.0
    dict for {vdd points} $bySupply {
        set points [lsort -real -index 0 $points]
        if {[llength $points] != [llength $reference]} {
            error "[llength $points] points at $vdd V against [llength $reference] at $key V"
        }
        foreach point $points base $reference {
            lassign $point celsius code
            set deviation [expr {$code - ($intercept + $slope * $celsius)}]
            set shift [expr {$code - [lindex $base 1]}]
            lappend lines [format "%.1f %s %.5f %.5f %.5f" $celsius $vdd $code $deviation $shift]
            if {$vdd eq $key && abs($deviation) > abs($worstLine)} {
                set worstLine $deviation
            }
            if {abs($shift) > abs($worstShift)} {
                set worstShift $shift
            }
        }
    }
    dict set summary line $worstLine
    dict set summary shift $worstShift
    dict set summary supplies [dict keys $bySupply]
    list $lines $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: ratio.tcl MODEL.DAT NOMINAL_VDD OUT_FOLDER"
        exit 2
    }
    lassign $argv path nominal folder
    if {[catch {
        lassign [ratioRecord $path $nominal] lines summary
        file mkdir $folder
        set channel [open [file join $folder ratio.dat] w]
        puts $channel "# temperature/C supply/V code/LSB deviation_from_line/LSB shift_from_nominal_supply/LSB"
        puts $channel [join $lines \n]
        close $channel
        lassign [dict get $summary span] first last
        set text [list \
            "record: $path (model/kragap.sv, parameters fitted by model/bench.tcl)" \
            [format "code at -40 C and 125 C at %s V: %.3f and %.3f LSB, %.4f LSB/C" $nominal $first $last [dict get $summary slope]] \
            [format "largest deviation from the straight line at %s V: %.4f LSB" $nominal [dict get $summary line]] \
            [format "largest shift from the %s V code over %s V: %.4f LSB" $nominal [join [dict get $summary supplies] {, }] [dict get $summary shift]]]
        set channel [open [file join $folder summary.txt] w]
        puts $channel [join $text \n]
        close $channel
        puts [join $text \n]
    } message]} {
        puts stderr "ratio.tcl: $message"
        exit 1
    }
}
