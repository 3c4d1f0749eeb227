#!/usr/bin/env tclsh
# Summary of a fixed-seed mismatch run of the temperature bench at slow_cold, read
# from the sample folders of signoff sim. A sample that failed is listed with its
# reason and counted, and makes the script exit 1 once both files are written.
#   mismatch_summary.tcl FOLDER COUNT OUTPUT RUN

set here [file dirname [file normalize [info script]]]
source [file join $here kragap_meas.tcl]
namespace import ::kragap::meas::*

set corner slow_cold
set temperatures {-40 27 125}
set limit 60

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# value of a column at one temperature of the sweep
proc at {rows temperature index} {
    foreach row $rows {
        if {abs([lindex $row 0] - $temperature) < 1e-6} {
            return [lindex $row $index]
        }
    }
    error "no point at $temperature C"
}

# figures of one sample, or an error that becomes its reason
proc sample {place} {
    if {![file isdirectory $place]} {
        error "no run folder"
    }

    # the runner's own message says more than a missing table
    set log [file join $place command.log]
    if {[file readable $log]} {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^(?:seeded|post)\.tcl [^:]*: (.+)$} $line -> reason]} {
                error $reason
            }
        }
    }

    checkLog [file join $place run.log]
    set rows [readSweep [file join $place temp.dat] 4]
    set sweep [lmap row $rows {lindex $row 0}]
    checkSpan $sweep -40 125
    checkConducting [lmap row $rows {lindex $row 3}]
    set vref [lmap temperature $::temperatures {at $rows $temperature 1}]
    set vtemp [lmap temperature $::temperatures {at $rows $temperature 2}]
    set tc [boxTc $sweep [lmap row $rows {lindex $row 1}]]
    return [list vref $vref vtemp $vtemp tc $tc points [llength $rows]]
}

# mean, sigma (n - 1), least and greatest
proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc summary {folder count output run} {
    if {![string is integer -strict $count] || $count < 2} {
        error "sample count '$count' is not a whole number of at least 2"
    }
    if {![file isdirectory $folder]} {
        error "no sample folder $folder"
    }

    set good {}
    set failed {}
    set csv [list "seed,vref_m40,vref_27,vref_125,box_tc_ppm,vtemp_m40,vtemp_27,vtemp_125,status"]
    for {set seed 1} {$seed <= $count} {incr seed} {
        set place [file join $folder ${::corner}_sample_$seed]
        if {[catch {sample $place} result]} {
            set reason [string map [list $place/ "" , ";" \n " "] $result]
            lappend failed [list $seed $reason]
            lappend csv "$seed,,,,,,,,failed: $reason"
            continue
        }
        dict set good $seed $result
        set row [list $seed {*}[lmap value [dict get $result vref] {format %.6f $value}] \
            [format %.4f [dict get $result tc]] \
            {*}[lmap value [dict get $result vtemp] {format %.6f $value}] ok]
        lappend csv [join $row ,]
    }
    if {[dict size $good] < 2} {
        error "[dict size $good] of $count samples ok: no spread to give"
    }

    set points [lsort -integer -unique [lmap {seed result} $good {dict get $result points}]]
    if {$points eq "3"} {
        set span "-40, 27 and 125 C"
        set box "over -40, 27 and 125 C only (three operating points a sample)"
    } else {
        set span "-40 to 125 C"
        set box "over the whole sweep from -40 to 125 C ([join $points " to "] points a sample)"
    }
    set lines [list "kragap mismatch at slow_cold: ss, worst-case resistors, capacitors and bipolars, 2.7 V" \
        "run: $run" \
        "box TC $box" \
        "samples: $count asked, [dict size $good] ok, [llength $failed] failed" \
        "" \
        "| figure | temperature | mean | sigma | least | greatest | unit |" \
        "|---|---|---|---|---|---|---|"]
    foreach {name key scale unit} {VREF vref 1e3 mV VTEMP vtemp 1e3 mV} {
        foreach temperature $::temperatures index {0 1 2} {
            set values [lmap {seed result} $good {expr {[lindex [dict get $result $key] $index] * $scale}}]
            lappend lines [format "| %s | %d C | %.2f | %.3f | %.2f | %.2f | %s |" \
                $name $temperature {*}[statistics $values] $unit]
        }
    }
    set tcs [lmap {seed result} $good {dict get $result tc}]
    lassign [statistics $tcs] mean sigma
    lappend lines [format "| box TC | %s | %.2f | %.3f | %.2f | %.2f | ppm/C |" $span {*}[statistics $tcs]]
    set over [llength [lmap tc $tcs {if {$tc <= $::limit} continue; set tc}]]
    lappend lines "" \
        [format "box TC mean + 3 sigma: %.2f ppm/C" [expr {$mean + 3 * $sigma}]] \
        [format "samples above %d ppm/C: %d of %d (%.2f%%, at most %.2f%% with 95%% confidence)" $::limit $over \
            [dict size $good] [expr {100.0 * $over / [dict size $good]}] [expr {100 * [upperBound $over [dict size $good] 0.95]}]]

    if {[llength $failed] > 0} {
        lappend lines "" "| failed seed | reason |" "|---|---|"
        foreach entry $failed {
            lappend lines "| [lindex $entry 0] | [lindex $entry 1] |"
        }
    }

    file mkdir $output
    set channel [open [file join $output samples.csv] w]
    puts $channel [join $csv \n]
    close $channel
    set channel [open [file join $output summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    return [llength $failed]
}

set failures [runScript mismatch_summary.tcl {FOLDER COUNT OUTPUT RUN} summary]
if {$failures > 0} {
    puts stderr "mismatch_summary.tcl: failed samples: $failures"
    exit 1
}
