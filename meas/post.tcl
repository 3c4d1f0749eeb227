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

# The sweep's first point, solved alone as the sweep solves it (first.log), must
# converge by Newton's method: a sweep that starts from a stepped point drifts from
# the circuit's own solutions. A later point near 125 C may need stepping; the
# sweep's hot end is held against the point solved alone.
proc temperature {} {
    set first [file join [folder] first.log]
    checkLog $first
    if {[steppedLog $first]} {
        error "the sweep's first point needed gmin or source stepping"
    }
    set rows [sweep temp.dat 4]
    checkConducting [column $rows 3]

    # the sweep itself runs from -40 C to 110 C at least; a point solved alone
    # beyond its end closes it to 125 C
    if {[lindex $rows 0 0] != -40 || [lindex $rows end 0] < 110} {
        error "sweep runs from [lindex $rows 0 0] to [lindex $rows end 0] C, not -40 to 125 C"
    }
    set rows [checkAlone $rows [table temp_alone.dat 4 1]]
    set temperatures [column $rows 0]
    checkSpan $temperatures -40 125
    puts [format "vref_tc_ppm = %.4f" [boxTc $temperatures [column $rows 1]]]
    puts [format "vtemp_nonlin_pct = %.5f" [lineDeviation $temperatures [column $rows 2]]]
}

# An AC or noise bench linearises at its stepped operating point itself, which can
# sit microvolts from the point that Newton's method holds (doc/failures.rst); the
# larger of the two moves of the check is printed, not judged.
proc linearisedAt {log} {
    if {![steppedLog $log]} {
        return
    }
    set largest 0.0
    foreach name {stepped newton} {
        set path [file rootname $log].$name.dat
        set words [regexp -all -inline {\S+} [::kragap::meas::ReadText $path "Newton check of a stepped operating point,"]]
        lassign $words move node
        if {[llength $words] != 2 || ![string is double -strict $move] || ![regexp {^[-+0-9.eE]+$} $move]} {
            error "$path: not a move and a node: '[join $words]'"
        }
        set largest [expr {max($largest, $move)}]
    }
    puts [format "stepped_move_uv = %.4f" [expr {$largest * 1e6}]]
}

# Points of the sweep solved again alone must agree with it within 0.1 mV, in
# VREF and in VTEMP. A point solved alone beyond the sweep's end (a sweep stopped
# short of 125 C) closes the range instead; the rows are returned with it.
proc checkAlone {rows alone} {
    foreach point $alone {
        lassign $point temperature vref vtemp va
        set log [file join [folder] alone_$temperature.log]
        checkLog $log
        checkNewton $log
        checkConducting $va
        set index [lsearch -exact -real -index 0 $rows $temperature]
        if {$index < 0 && $temperature > [lindex $rows end 0]} {
            lappend rows $point
            continue
        }
        if {$index < 0} {
            error "the sweep has no point at $temperature C to compare"
        }
        foreach name {VREF VTEMP} swept [lrange [lindex $rows $index] 1 2] solved [list $vref $vtemp] {
            if {abs($swept - $solved) > 1e-4} {
                error [format "%s at %g C: %.6f V in the sweep, %.6f V solved alone" $name $temperature $swept $solved]
            }
        }
    }
    return $rows
}

proc line {} {
    lassign [lindex [table line.dat 6 1] 0] low high vaLow vaHigh tempLow tempHigh
    checkConducting [list $vaLow $vaHigh]
    puts [format "vref_line_mv_v = %.5f" [expr {abs($high - $low) / 0.9 * 1000}]]
    puts [format "vtemp_line_mv_v = %.5f" [expr {abs($tempHigh - $tempLow) / 0.9 * 1000}]]
}

proc rejection {} {
    lassign [lindex [table psrr.dat 5 1] 0] at1k at100k va vtemp1k vtemp100k
    checkConducting $va
    puts [format "psrr_1k_db = %.3f" $at1k]
    puts [format "psrr_100k_db = %.3f" $at100k]
    puts [format "vtemp_psrr_1k_db = %.3f" $vtemp1k]
    puts [format "vtemp_psrr_100k_db = %.3f" $vtemp100k]
}

proc current {} {
    lassign [lindex [table idd.dat 2 1] 0] idd va
    checkConducting $va
    puts [format "idd_ua = %.3f" $idd]
}

proc settling {} {
    lassign [lindex [table settle_ref.dat 6 1] 0] start ramp supply final va vtempFinal
    checkConducting $va
    if {$supply < 2.7} {
        error "supply of $supply V never reaches 2.7 V"
    }
    # t0 from the source's own ramp: at 2.7 V the pin may never quite reach it
    set t0 [expr {$start + $ramp * 2.7 / $supply}]
    set rows [table settle.dat 3]
    set times [column $rows 0]

    # also from the start of the ramp, with the supply at that moment: the lowest
    # VDD at which VREF holds within 1%
    if {[catch {settleTime $times [column $rows 1] $start $final 0.01} fromStart]} {
        set fromStart [expr {([lindex $times end] - $start) * 1e6}]
    }
    set validSupply [expr {$supply * min(1.0, $fromStart * 1e-6 / $ramp)}]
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
    puts [format "settle_start_us = %.4f" $fromStart]
    puts [format "valid_vdd_v = %.4f" $validSupply]
    puts [format "overshoot_pct = %.3f" [overshoot [column $rows 1] $final]]

    # VTEMP's rise above its own final value, in mV
    set vtemps [column $rows 2]
    set highest [tcl::mathfunc::max {*}$vtemps]
    puts [format "vtemp_over_mv = %.3f" [expr {max(0.0, $highest - $vtempFinal) * 1e3}]]
}

# the brown-out: settling as on a ramp, and the largest current that the part drives
# back into the supply
proc brownout {} {
    settling
    set currents [column [table backflow.dat 2] 1]
    puts [format "backflow_ma = %.4f" [expr {max(0.0, [tcl::mathfunc::max {*}$currents]) * 1e3}]]
}

# supply steps: peak deviation from the operating point, and the recovery to
# within 1 mV of it after each edge
proc supplyStep {} {
    lassign [lindex [table step_ref.dat 4 1] 0] rise fall reference va
    checkConducting $va
    set rows [table step.dat 2]
    lassign [stepResponse [column $rows 0] [column $rows 1] $reference [list $rise $fall] 1e-3] peak recoveries
    puts [format "step_peak_mv = %.4f" [expr {$peak * 1e3}]]
    puts [format "step_recovery_us = %.4f" [tcl::mathfunc::max {*}$recoveries]]
}

# density at one frequency, interpolated on log scales between the table's points
proc densityAt {frequencies densities frequency} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f2 [lindex $frequencies $index]
        if {$f2 >= $frequency} {
            set f1 [lindex $frequencies $index-1]
            set d1 [lindex $densities $index-1]
            set d2 [lindex $densities $index]
            set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($d1) + (log($d2) - log($d1)) * $share)}]
        }
    }
    error "no noise density at $frequency Hz"
}

# rms noise over a band: the trapezoid rule on the power density, band edges interpolated
proc bandNoise {frequencies densities low high} {
    set points [list [list $low [densityAt $frequencies $densities $low]]]
    foreach frequency $frequencies density $densities {
        if {$frequency > $low && $frequency < $high} {
            lappend points [list $frequency $density]
        }
    }
    lappend points [list $high [densityAt $frequencies $densities $high]]
    set power 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f1 d1
        lassign $second f2 d2
        set power [expr {$power + ($f2 - $f1) * ($d1 * $d1 + $d2 * $d2) / 2.0}]
    }
    return [expr {sqrt($power)}]
}

proc noise {} {
    checkConducting [lindex [table noise_va.dat 1 1] 0]
    set figures {}
    foreach {file output} {noise_vref.dat vref noise_vtemp.dat vtemp} {
        set rows [table $file 2]
        set frequencies [column $rows 0]
        set densities [column $rows 1]

        # grid points of the deck's sweep may come out a few ulp off 0.1 Hz and 100 kHz
        if {[lindex $frequencies 0] > 0.1 * (1 + 1e-6) || [lindex $frequencies end] < 1e5 * (1 - 1e-6)} {
            error "$file runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 0.1 Hz to 100 kHz"
        }
        lset frequencies 0 [expr {min([lindex $frequencies 0], 0.1)}]
        lset frequencies end [expr {max([lindex $frequencies end], 1e5)}]
        foreach previous [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
            if {$next <= $previous} {
                error "$file: frequency $next Hz does not follow $previous Hz"
            }
        }
        foreach density $densities {
            if {$density <= 0} {
                error "$file: noise density $density is not positive"
            }
        }

        lappend figures [format "%s_noise_1k_nv = %.2f" $output [expr {[densityAt $frequencies $densities 1e3] * 1e9}]]
        lappend figures [format "%s_noise_01_10_uv = %.4f" $output [expr {[bandNoise $frequencies $densities 0.1 10] * 1e6}]]
        lappend figures [format "%s_noise_10_100k_uv = %.4f" $output [expr {[bandNoise $frequencies $densities 10 1e5] * 1e6}]]
    }
    puts [join $figures \n]
}

proc loops {} {
    checkConducting [lindex [table loop_va.dat 1 1] 0]
    foreach {file figure} {loop_core.dat core_pm_deg loop_vref.dat vref_buf_pm_deg loop_vtemp.dat vtemp_buf_pm_deg} {
        set rows [table $file 3]
        puts [format "%s = %.3f" $figure [phaseMargin [column $rows 0] [column $rows 1] [column $rows 2]]]
    }
}

set commands {op operating temp temperature line line psrr rejection idd current startup settling brownout brownout step supplyStep loop loops noise noise}
if {[llength $argv] != 1 || ![dict exists $commands [lindex $argv 0]]} {
    puts stderr "usage: post.tcl [join [dict keys $commands] |]"
    exit 2
}
if {[catch {
    set log [file join [folder] run.log]
    checkLog $log
    switch -- [lindex $argv 0] {
        temp {}
        psrr - loop - noise {
            linearisedAt $log
        }
        default {
            checkNewton $log
        }
    }
    [dict get $commands [lindex $argv 0]]
} message]} {
    puts stderr "post.tcl [lindex $argv 0]: $message"
    exit 1
}
