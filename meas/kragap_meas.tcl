package provide kragap_meas 1.0

namespace eval ::kragap::meas {
    namespace export readTable readSweep checkSpan checkLog steppedLog checkNewton checkConducting checkSelfHeating boxTc lineDeviation settleTime stepResponse overshoot upperBound phaseMargin runScript
}

# numeric table written by ngspice wrdata (wr_singlescale, wr_vecnames)
proc ::kragap::meas::readTable {path columns {least 2}} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $rows] == 0 && ![string is double -strict [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != $columns} {
            error "$path: expected $columns columns, got '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || ![regexp {^[-+0-9.eE]+$} $word]} {
                error "$path: not a number '$word' in '$line'"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < $least} {
        error "$path: fewer than $least rows"
    }
    return $rows
}

# a temperature sweep written in pieces: rows in order of the first column, one row a
# temperature (the first kept where the pieces overlap)
proc ::kragap::meas::readSweep {path columns {least 2}} {
    set rows {}
    set seen {}
    foreach row [readTable $path $columns $least] {
        set key [expr {double([lindex $row 0])}]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend rows $row
        }
    }
    return [lsort -real -index 0 $rows]
}

# a sweep whose second piece was never written still gives a box and a line, over
# half the range, so its ends are checked against the range it should cover
proc ::kragap::meas::checkSpan {temperatures from to} {
    if {[lindex $temperatures 0] != $from || [lindex $temperatures end] != $to} {
        error "sweep runs from [lindex $temperatures 0] to [lindex $temperatures end] C, not $from to $to C"
    }
}

# The command line of a summary script: SCRIPT's arguments, as many as USAGE
# names, go to COMMAND; a wrong count exits 2 with the usage, an error exits 1
# with its message; otherwise COMMAND's result is returned.
proc ::kragap::meas::runScript {script usage command} {
    if {[llength $::argv] != [llength $usage]} {
        puts stderr "usage: $script [join $usage]"
        exit 2
    }
    if {[catch {{*}$command {*}$::argv} result]} {
        puts stderr "$script: $result"
        exit 1
    }
    return $result
}

proc ::kragap::meas::ReadText {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# When gmin and source stepping fail, ngspice falls back to a transient operating
# point whose end state need not be the circuit's own, so such a log is refused.
proc ::kragap::meas::checkLog {path} {
    set text [ReadText $path "simulator log"]
    if {[string first "Transient op started" $text] >= 0} {
        error "$path: an operating point fell back to a transient one"
    }
}

# an operating point that needed gmin or source stepping
proc ::kragap::meas::steppedLog {path} {
    set text [ReadText $path "simulator log"]
    return [regexp -nocase {starting (dynamic |true )?gmin stepping|starting source stepping} $text]
}

# A stepped operating point counts only where Newton's method started from it stays
# on it: meas/seeded.tcl writes the largest move of any node into LOG's .newton.dat.
proc ::kragap::meas::checkNewton {path {tolerance 1e-6}} {
    if {![steppedLog $path]} {
        return
    }
    set check [file rootname $path].newton.dat
    set words [regexp -all -inline {\S+} [ReadText $check "Newton check of a stepped operating point,"]]
    lassign $words move node
    if {[llength $words] != 2 || ![string is double -strict $move] || ![regexp {^[-+0-9.eE]+$} $move]} {
        error "$check: not a move and a node: '[join $words]'"
    }
    if {$move > $tolerance} {
        error [format "%s: the operating point was reached by stepping, and Newton's method started from it moved %s by %.3g V" \
            $path $node $move]
    }
}

# every npn13G2 of a netlist about to be simulated carries selft=0, as the schematic
# has it; an extraction that dropped it brings the kit's self-heating back
proc ::kragap::meas::checkSelfHeating {path} {
    set text [ReadText $path netlist]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\snpn13g2(\s|$)} $line]} {
            continue
        }
        if {![regexp -nocase {\sselft=0(\s|$)} $line]} {
            error "$path: npn13G2 without selft=0: [string trim $line]"
        }
        incr count
    }
    if {$count == 0} {
        error "$path holds no npn13G2"
    }
    return $count
}

# VA is the VBE of Q1, near zero in the zero-current state and above 0.4 V in operation
proc ::kragap::meas::checkConducting {values {least 0.2}} {
    if {[llength $values] == 0} {
        error "no VA to check"
    }
    foreach value $values {
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
            error "not a number '$value'"
        }
        if {$value < $least} {
            error [format "VA at %.3g V: the core sits in its zero-current state" $value]
        }
    }
}

proc ::kragap::meas::Column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc ::kragap::meas::CheckPairs {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "need two equal lists of at least two values"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
            error "not a number '$value'"
        }
    }
}

# box-method TC in ppm/C, referred to the middle of the box
proc ::kragap::meas::boxTc {temperatures values} {
    CheckPairs $temperatures $values
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    set middle [expr {($high + $low) / 2.0}]
    if {$span <= 0 || $middle <= 0} {
        error "box TC needs a temperature span and a positive value"
    }
    return [expr {($high - $low) / ($middle * $span) * 1e6}]
}

# Largest distance from the least-squares line, in % of that line's span over
# the range. Least squares, because the converter corrects offset and gain
# with one straight line fitted to all its points, not through the ends.
proc ::kragap::meas::lineDeviation {xs ys} {
    CheckPairs $xs $ys
    set count [llength $xs]
    set sumX 0.0; set sumY 0.0; set sumXX 0.0; set sumXY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
        set sumXX [expr {$sumXX + $x * $x}]
        set sumXY [expr {$sumXY + $x * $y}]
    }
    set denominator [expr {$count * $sumXX - $sumX * $sumX}]
    if {$denominator == 0} {
        error "line fit needs two distinct x values"
    }
    set slope [expr {($count * $sumXY - $sumX * $sumY) / $denominator}]
    set offset [expr {($sumY - $slope * $sumX) / $count}]
    set span [expr {abs($slope) * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
    if {$span == 0} {
        error "flat line has no span"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set worst [tcl::mathfunc::max $worst [expr {abs($y - ($offset + $slope * $x))}]]
    }
    return [expr {$worst / $span * 100.0}]
}

# Settling time in us from t0: the last moment the value lies outside
# tolerance (a fraction) of final. A record that ends outside the band never
# settled, which is an error and never a short time.
proc ::kragap::meas::settleTime {times values t0 final tolerance} {
    CheckPairs $times $values
    if {$final <= 0 || $tolerance <= 0} {
        error "settling needs a positive final value and tolerance"
    }
    set band [expr {$final * $tolerance}]
    if {abs([lindex $values end] - $final) > $band} {
        error [format "never settled: the record ends at %.4g, %.3g%% from %.4g" \
            [lindex $values end] [expr {([lindex $values end] / $final - 1) * 100}] $final]
    }
    if {[lindex $times end] <= $t0} {
        error "the record ends before t0"
    }
    set last $t0
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            # crossing into the band, between this point and the next
            set t1 [lindex $times $index]; set v1 [lindex $values $index]
            set t2 [lindex $times $index+1]; set v2 [lindex $values $index+1]
            set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
            set last [expr {$t1 + ($t2 - $t1) * ($edge - $v1) / ($v2 - $v1)}]
            break
        }
    }
    return [expr {max(0.0, $last - $t0) * 1e6}]
}

# Response to supply edges that start at the times in edges: the largest
# deviation from reference over the record, and for each edge the time from its
# start to the last moment outside band (absolute) before the next edge. A
# segment that ends outside the band never recovered, which is an error.
proc ::kragap::meas::stepResponse {times values reference edges band} {
    CheckPairs $times $values
    if {$band <= 0} {
        error "recovery needs a positive band"
    }
    if {[llength $edges] == 0 || [lsort -real $edges] ne $edges} {
        error "edges must be given in order"
    }
    if {[lindex $edges 0] <= [lindex $times 0] || [lindex $edges end] >= [lindex $times end]} {
        error "an edge lies outside the record"
    }
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value - $reference))}]
    }

    set recoveries {}
    foreach start $edges end [concat [lrange $edges 1 end] [list [lindex $times end]]] {
        set last $start
        set inside {}
        foreach time $times value $values {
            if {$time < $start || $time > $end} {
                continue
            }
            if {abs($value - $reference) > $band} {
                set last $time
                set inside 0
            } else {
                set inside 1
            }
        }
        if {$inside eq ""} {
            error "no sample between [expr {$start * 1e6}] and [expr {$end * 1e6}] us"
        }
        if {!$inside} {
            error [format "never recovered: %.4g from the reference at %.4g us" \
                [expr {[lindex $values [lsearch -real -sorted -bisect $times $end]] - $reference}] [expr {$end * 1e6}]]
        }
        lappend recoveries [expr {($last - $start) * 1e6}]
    }
    return [list $peak $recoveries]
}

# Overshoot of values above final in percent of final, 0 where it never exceeds it
proc ::kragap::meas::overshoot {values final} {
    CheckPairs $values $values
    if {$final <= 0} {
        error "overshoot needs a positive final value"
    }
    set highest [lindex $values 0]
    foreach value $values {
        set highest [expr {max($highest, $value)}]
    }
    return [expr {max(0.0, ($highest - $final) / $final * 100.0)}]
}

# One-sided upper confidence bound on a fraction, over of count (Clopper and
# Pearson): the largest p at which over or fewer would still be seen with a
# probability of 1 - confidence
proc ::kragap::meas::upperBound {over count confidence} {
    if {![string is integer -strict $over] || ![string is integer -strict $count] || $over < 0 || $count < 1 || $over > $count} {
        error "'$over of $count' is no count of samples"
    }
    if {$confidence <= 0 || $confidence >= 1} {
        error "confidence $confidence is not between 0 and 1"
    }
    if {$over == $count} {
        return 1.0
    }
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set p [expr {($low + $high) / 2}]
        set term [expr {$count * log(1 - $p)}]
        set cumulative [expr {exp($term)}]
        for {set k 1} {$k <= $over} {incr k} {
            set term [expr {$term + log(double($count - $k + 1) / $k) + log($p) - log(1 - $p)}]
            set cumulative [expr {$cumulative + exp($term)}]
        }
        if {$cumulative > 1 - $confidence} {
            set low $p
        } else {
            set high $p
        }
    }
    return $low
}

# Phase margin in degrees at the first downward 0 dB crossing of the loop
# gain, interpolated in log frequency. Phases in degrees, unwrapped.
proc ::kragap::meas::phaseMargin {frequencies gainsDb phases} {
    CheckPairs $frequencies $gainsDb
    CheckPairs $frequencies $phases
    if {[lindex $gainsDb 0] <= 0} {
        error "loop gain starts below 0 dB"
    }

    # a loop of the wrong sign starts near 180 degrees, and is refused
    set start [lindex $phases 0]
    set turns [expr {round($start / 360.0)}]
    if {abs($start - 360.0 * $turns) > 30} {
        error [format "loop gain starts at %.1f degrees: not a negative feedback loop" $start]
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set g2 [lindex $gainsDb $index]
        if {$g2 <= 0} {
            set g1 [lindex $gainsDb $index-1]
            set share [expr {double($g1) / ($g1 - $g2)}]
            set p1 [lindex $phases $index-1]
            set p2 [lindex $phases $index]
            set phase [expr {$p1 + ($p2 - $p1) * $share}]
            set phase [expr {$phase - 360.0 * $turns}]
            return [expr {180.0 + $phase}]
        }
    }
    error "loop gain never falls to 0 dB"
}
