package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas kragap_meas.tcl]
namespace import ::kragap::meas::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# box TC
test box-known {a straight 16.5 mV rise over 165 C about 1.00825 V} -body {
    set temperatures {}; set values {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend temperatures $t
        lappend values [expr {1.0 + 0.0001 * ($t + 40)}]
    }
    near [boxTc $temperatures $values] 99.182 0.01
} -result 1

test box-extremes-both-orders {a bowl with its top at either end gives one figure} -body {
    set temperatures {-40 0 40 80 125}
    set early [boxTc $temperatures {1.010 1.002 1.000 1.003 1.006}]
    set late [boxTc $temperatures {1.006 1.003 1.000 1.002 1.010}]
    list [near $early [expr {0.010 / 1.005 / 165 * 1e6}] 1e-6] [near $late $early 1e-9]
} -result {1 1}

test box-descending {temperatures given from hot to cold} -body {
    near [boxTc {125 27 -40} {1.01 1.0 1.005}] [expr {0.01 / 1.005 / 165 * 1e6}] 1e-6
} -result 1

test box-garbled {a word where a number should be} -body {
    boxTc {-40 27 125} {1.0 abc 1.01}
} -returnCodes error -match glob -result {not a number*}

test box-short {one point has no box} -body {
    boxTc {27} {1.0}
} -returnCodes error -match glob -result {need two*}

# line deviation
test line-known {y = x + x^2 on -1 0 1 sits 2/3 from its line, whose span is 2} -body {
    near [lineDeviation {-1 0 1} {0 0 2}] 33.3333 1e-3
} -result 1

test line-sign {a falling line with the same bend gives the same share} -body {
    near [lineDeviation {-1 0 1} {2 0 0}] 33.3333 1e-3
} -result 1

test line-extremes-both-orders {worst point above or below the line} -body {
    set up [lineDeviation {0 1 2 3 4} {0 1 2.2 3 4}]
    set down [lineDeviation {0 1 2 3 4} {0 1 1.8 3 4}]
    set reversed [lineDeviation {4 3 2 1 0} {4 3 1.8 1 0}]
    list [near $up 4.0 1e-9] [near $down 4.0 1e-9] [near $reversed 4.0 1e-9]
} -result {1 1 1}

test line-straight {a straight line deviates by nothing} -body {
    near [lineDeviation {-40 27 125} {0.387 0.5 0.666}] 0.0 0.5
} -result 1

test line-flat {a flat output has no span} -body {
    lineDeviation {-40 27 125} {0.5 0.5 0.5}
} -returnCodes error -result {flat line has no span}

test line-mismatched {lists of unequal length} -body {
    lineDeviation {-40 27 125} {0.4 0.5}
} -returnCodes error -match glob -result {need two*}

# settling
proc approach {tau final sign step count} {
    set times {}; set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$final * (1 + $sign * exp(-$t / $tau))}]
    }
    list $times $values
}

test settle-known {a 1 us exponential enters the 1% band after ln(100) us} -body {
    lassign [approach 1e-6 1.0 -1 10e-9 2000] times values
    near [settleTime $times $values 0.5e-6 1.0 0.01] [expr {log(100) - 0.5}] 0.002
} -result 1

test settle-from-above {overshoot from above gives the same time} -body {
    lassign [approach 1e-6 1.0 1 10e-9 2000] times values
    near [settleTime $times $values 0.5e-6 1.0 0.01] [expr {log(100) - 0.5}] 0.002
} -result 1

test settle-before-t0 {settled before the supply reached 2.7 V} -body {
    lassign [approach 1e-6 1.0 -1 10e-9 2000] times values
    settleTime $times $values 8e-6 1.0 0.01
} -result 0.0

test settle-flat-zero {an output that never starts fails} -body {
    settleTime {0 1e-5 2e-5 1e-4} {0 0 0 0} 8.2e-6 1.04 0.01
} -returnCodes error -match glob -result {never settled*}

test settle-wrong-plateau {a core stuck at part current fails} -body {
    settleTime {0 1e-5 2e-5 1e-4} {0 0.6 0.6 0.6} 8.2e-6 1.04 0.01
} -returnCodes error -match glob -result {never settled*}

test settle-garbled {a NaN in the record} -body {
    settleTime {0 1e-5 2e-5} {0 nan 1.04} 1e-6 1.04 0.01
} -returnCodes error -match glob -result {not a number*}

# phase margin
proc twoPole {gain pole1 pole2} {
    set frequencies {}; set gains {}; set phases {}
    for {set index 0} {$index <= 200} {incr index} {
        set f [expr {10 ** ($index / 20.0)}]
        set magnitude [expr {$gain / sqrt((1 + ($f / $pole1) ** 2) * (1 + ($f / $pole2) ** 2))}]
        lappend frequencies $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases [expr {-(atan($f / $pole1) + atan($f / $pole2)) * 180 / acos(-1)}]
    }
    list $frequencies $gains $phases
}

test margin-known {gain 1000, poles at 1 kHz and 1 MHz} -body {
    lassign [twoPole 1000.0 1e3 1e6] frequencies gains phases
    # crossing near 786 kHz: 180 - 89.93 - 38.2
    near [phaseMargin $frequencies $gains $phases] 51.8 0.5
} -result 1

test margin-turned {the same loop with its phase unwrapped one turn down} -body {
    lassign [twoPole 1000.0 1e3 1e6] frequencies gains phases
    near [phaseMargin $frequencies $gains [lmap p $phases {expr {$p - 360}}]] 51.8 0.5
} -result 1

test margin-wrong-sign {a loop that starts at 180 degrees is positive feedback} -body {
    lassign [twoPole 1000.0 1e3 1e6] frequencies gains phases
    phaseMargin $frequencies $gains [lmap p $phases {expr {$p + 180}}]
} -returnCodes error -match glob -result {*not a negative feedback loop}

test margin-no-crossing {gain below 0 dB from the start} -body {
    lassign [twoPole 0.5 1e3 1e6] frequencies gains phases
    phaseMargin $frequencies $gains $phases
} -returnCodes error -result {loop gain starts below 0 dB}

test margin-never-falls {gain still above 0 dB at the end of the sweep} -body {
    lassign [twoPole 1e9 1e3 1e6] frequencies gains phases
    phaseMargin [lrange $frequencies 0 100] [lrange $gains 0 100] [lrange $phases 0 100]
} -returnCodes error -result {loop gain never falls to 0 dB}

# the netlist that is simulated
set cases [file join [file dirname [file normalize [info script]]] cases]

test selft-on {two npn13G2 with selft=0 pass and are counted} -body {
    checkSelfHeating [file join $cases netlist_selft_on cells.spice]
} -result 2

test selft-off {one npn13G2 left at the kit's selft=1 fails} -body {
    checkSelfHeating [file join $cases netlist_selft_off cells.spice]
} -returnCodes error -match glob -result {*npn13G2 without selft=0: X2 *}

test selft-none {a netlist with no npn13G2 fails rather than passing} -body {
    checkSelfHeating [file join $cases netlist_no_npn cells.spice]
} -returnCodes error -match glob -result {*holds no npn13G2}

test selft-missing {no netlist fails} -body {
    checkSelfHeating [file join $cases no_such cells.spice]
} -returnCodes error -match glob -result {no netlist*}

cleanupTests

# upper confidence bound on the fraction of samples above a limit
test bound-300 {5 of 300 samples: at most 3.47% with 95% confidence} -body {
    format %.5f [upperBound 5 300 0.95]
} -result 0.03472

test bound-50 {1 of 50 samples: at most 9.14%} -body {
    format %.5f [upperBound 1 50 0.95]
} -result 0.09140

test bound-none {0 of 50 samples still allows 5.8%} -body {
    format %.5f [upperBound 0 50 0.95]
} -result 0.05816

test bound-all {every sample above gives 1} -body {
    upperBound 3 3 0.95
} -result 1.0

test bound-garbled {more samples above than run fails} -body {
    upperBound 4 3 0.95
} -returnCodes error -match glob -result {*no count of samples*}
