#!/usr/bin/env tclsh
# figures from the tables that a bench wrote into SIGNOFF_DIR (or the current folder)

set here [file dirname [file normalize [info script]]]
source [file join $here kragap_meas.tcl]
namespace import ::kragap::meas::*

proc folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc table {name columns {least 2}} {
    return [readTable [file join [folder] $name] $columns $least]
}

proc sweep {name columns {least 2}} {
    return [readSweep [file join [folder] $name] $columns $least]
}

proc column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

proc operating {} {
    lassign [lindex [table op.dat 3 1] 0] vref vtemp va
    checkConducting $va
    puts [format "vref_v = %.6f" $vref]
    puts [format "vtemp_v = %.6f" $vtemp]
}

proc temperature {} {
    set rows [sweep temp.dat 4]
    set temperatures [column $rows 0]
    checkSpan $temperatures -40 125
    checkConducting [column $rows 3]
    puts [format "vref_tc_ppm = %.4f" [boxTc $temperatures [column $rows 1]]]
    puts [format "vtemp_nonlin_pct = %.5f" [lineDeviation $temperatures [column $rows 2]]]
}

proc line {} {
    lassign [lindex [table line.dat 4 1] 0] low high vaLow vaHigh
    checkConducting [list $vaLow $vaHigh]
    puts [format "vref_line_mv_v = %.5f" [expr {abs($high - $low) / 0.9 * 1000}]]
}

proc rejection {} {
    lassign [lindex [table psrr.dat 3 1] 0] at1k at100k va
    checkConducting $va
    puts [format "psrr_1k_db = %.3f" $at1k]
    puts [format "psrr_100k_db = %.3f" $at100k]
}

proc current {} {
    lassign [lindex [table idd.dat 2 1] 0] idd va
    checkConducting $va
    puts [format "idd_ua = %.3f" $idd]
}

proc settling {} {
    lassign [lindex [table settle_ref.dat 5 1] 0] start ramp supply final va
    checkConducting $va
    if {$supply < 2.7} {
        error "supply of $supply V never reaches 2.7 V"
    }
    # t0 from the source's own ramp: at 2.7 V the pin may never quite reach it
    set t0 [expr {$start + $ramp * 2.7 / $supply}]
    set rows [table settle.dat 2]
    set times [column $rows 0]
    if {[catch {settleTime $times [column $rows 1] $t0 $final 0.01} settle]} {
        if {![string match "never settled*" $settle]} {
            error $settle
        }

        # An output still outside the band when the record ends settles no sooner
        # than that, so the record's length past t0 is printed as a bound that
        # fails every settle row. A record shorter than those rows' 50 us cannot
        # show a miss, so it is refused.
        set length [expr {([lindex $times end] - $t0) * 1e6}]
        if {$length < 50} {
            error [format "%s, and the record runs only %.3g us past t0" $settle $length]
        }
        set settle $length
    }
    puts [format "settle_us = %.4f" $settle]
}

proc loops {} {
    checkConducting [lindex [table loop_va.dat 1 1] 0]
    foreach {file figure} {loop_core.dat core_pm_deg loop_vref.dat vref_buf_pm_deg loop_vtemp.dat vtemp_buf_pm_deg} {
        set rows [table $file 3]
        puts [format "%s = %.3f" $figure [phaseMargin [column $rows 0] [column $rows 1] [column $rows 2]]]
    }
}

set commands {op operating temp temperature line line psrr rejection idd current startup settling loop loops}
if {[llength $argv] != 1 || ![dict exists $commands [lindex $argv 0]]} {
    puts stderr "usage: post.tcl [join [dict keys $commands] |]"
    exit 2
}
if {[catch {
    checkLog [file join [folder] run.log]
    [dict get $commands [lindex $argv 0]]
} message]} {
    puts stderr "post.tcl [lindex $argv 0]: $message"
    exit 1
}
