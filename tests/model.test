package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
namespace import ::kragap::fit::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# diode rows from a known law: NF 1.02, TNF 1.5e-4, C0 -36.6, XIS 3.0, EA 1.0
proc knownDiode {} {
    set law [dict create NF 1.02 TNF 1.5e-4 C0 -36.6 XIS 3.0 EA 1.0]
    set rows {}
    foreach celsius {-40 -7 27 60 93 125} {
        foreach current {4e-6 5e-6 6e-6} {
            lappend rows [list $celsius $current [diodeVbe $law $current $celsius]]
        }
    }
    return $rows
}

# least squares
test fit-line-known {a line through exact points} -body {
    lassign [lineFit {1 2 3 4} {3 5 7 9}] intercept slope
    list [near $intercept 1.0 1e-12] [near $slope 2.0 1e-12]
} -result {1 1}

test fit-line-order {points in reverse order give the same line} -body {
    lassign [lineFit {4 3 2 1} {9 7 5 3}] intercept slope
    list [near $intercept 1.0 1e-12] [near $slope 2.0 1e-12]
} -result {1 1}

test fit-line-garbled {a word among the values fails} -body {
    lineFit {1 2 3} {1 abc 3}
} -returnCodes error -match glob -result {not a number*}

test fit-line-short {one point has no line} -body {
    lineFit {1} {1}
} -returnCodes error -match glob -result {need at least 2 points*}

test fit-line-singular {one abscissa repeated has no slope} -body {
    lineFit {2 2 2} {1 2 3}
} -returnCodes error -result {the basis is singular}

# the diode law
test fit-diode-known {the law's parameters come back from its own values} -body {
    set fit [diode [knownDiode]]
    list [near [dict get $fit NF] 1.02 1e-9] [near [dict get $fit TNF] 1.5e-4 1e-9] \
        [near [dict get $fit XIS] 3.0 1e-6] [near [dict get $fit EA] 1.0 1e-7] \
        [near [dict get $fit residual] 0.0 1e-9]
} -result {1 1 1 1 1}

test fit-diode-order {rows in any order give the same fit} -body {
    set forward [diode [knownDiode]]
    set backward [diode [lreverse [knownDiode]]]
    near [dict get $forward EA] [dict get $backward EA] 1e-9
} -result 1

test fit-diode-one-current {one current a temperature has no slope} -body {
    diode {{-40 5e-6 0.8} {27 5e-6 0.7} {125 5e-6 0.5}}
} -returnCodes error -match glob -result {one current only*}

test fit-diode-two-temperatures {two temperatures cannot give IS(T)} -body {
    diode {{-40 4e-6 0.80} {-40 5e-6 0.81} {125 4e-6 0.50} {125 5e-6 0.51}}
} -returnCodes error -match glob -result {need three temperatures*}

test fit-diode-garbled {a nan voltage fails} -body {
    set rows [knownDiode]
    lset rows 4 2 nan
    diode $rows
} -returnCodes error -match glob -result {not a number 'nan'*}

test fit-diode-negative-current {a reversed current fails} -body {
    set rows [knownDiode]
    lset rows 0 1 -4e-6
    diode $rows
} -returnCodes error -match glob -result {current -4e-6 at*}

test fit-diode-missing {no rows fails} -body {
    diode {}
} -returnCodes error -match glob -result {need three temperatures*}

# resistor strings
test fit-resistor-known {a quadratic resistance about 27 C} -body {
    set pairs {}
    foreach celsius {-40 0 27 60 125} {
        set delta [expr {$celsius - 27.0}]
        lappend pairs [list $celsius [expr {11000 * (1 + 1e-4 * $delta + 2e-7 * $delta * $delta)}]]
    }
    set fit [resistor $pairs]
    list [near [dict get $fit R] 11000 1e-6] [near [dict get $fit TC1] 1e-4 1e-12] \
        [near [dict get $fit TC2] 2e-7 1e-13]
} -result {1 1 1}

test fit-resistor-garbled {a word for a resistance fails} -body {
    resistor {{-40 100} {27 x} {125 110}}
} -returnCodes error -match glob -result {not a number 'x'*}

test fit-resistor-short {two points have no quadratic} -body {
    resistor {{-40 100} {125 110}}
} -returnCodes error -match glob -result {need at least 3 points*}

# the comparison of the model with the transistors
test compare-known {the largest difference and its temperature} -body {
    compare {{-40 1.0400} {27 1.0420} {125 1.0410}} {{-40 1.0410} {27 1.0421} {125 1.0405}}
} -result {0.0009999999999998899 -40}

test compare-both-orders {the model above or below the transistors gives one figure} -body {
    set model {{-40 1.0400} {27 1.0420} {125 1.0410}}
    set transistors {{-40 1.0410} {27 1.0421} {125 1.0405}}
    list [lindex [compare $model $transistors] 0] [lindex [compare $transistors $model] 0]
} -result {0.0009999999999998899 0.0009999999999998899}

test compare-grid {points at other temperatures are not compared} -body {
    compare {{-40 1.04} {27 1.04}} {{-40 1.04} {28 1.04}}
} -returnCodes error -result {temperatures 27 and 28 do not match}

test compare-count {a sweep cut short fails} -body {
    compare {{-40 1.04} {27 1.04} {125 1.04}} {{-40 1.04} {27 1.04}}
} -returnCodes error -result {3 points against 2}

test compare-garbled {a nan in the transistors' sweep fails} -body {
    compare {{-40 1.04} {27 1.04}} {{-40 1.04} {27 nan}}
} -returnCodes error -match glob -result {not a number 'nan'*}

test compare-missing {nothing to compare fails} -body {
    compare {} {}
} -returnCodes error -match glob -result {need two points*}

# the converter's codes from the model's record
source [file join $root model ratio.tcl]

proc record {rows} {
    set path [makeFile {} model_record.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

test ratio-known {a straight ratio at 3.3 V and one 0.256 LSB higher at 3.6 V} -body {
    set rows {}
    foreach celsius {-40 27 125} {
        set vtemp [expr {0.5 + 0.001 * ($celsius - 27)}]
        lappend rows "$celsius 3.30 1.0 $vtemp 5e-6"
        lappend rows "$celsius 3.60 1.0 [expr {$vtemp + 0.001}] 5e-6"
    }
    lassign [ratioRecord [record $rows] 3.3] lines summary
    list [llength $lines] [near [dict get $summary line] 0.0 1e-9] [near [dict get $summary shift] 0.256 1e-9] \
        [near [dict get $summary slope] 0.256 1e-9]
} -result {6 1 1 1}

test ratio-bow-both-orders {a bow above or below the line gives one size} -body {
    set up {}
    set down {}
    foreach celsius {-40 27 125} bow {0 0.01 0} {
        lappend up "$celsius 3.30 1.0 [expr {0.5 + $bow}] 5e-6"
        lappend down "$celsius 3.30 1.0 [expr {0.5 - $bow}] 5e-6"
    }
    set high [dict get [lindex [ratioRecord [record $up] 3.3] 1] line]
    set low [dict get [lindex [ratioRecord [record [lreverse $down]] 3.3] 1] line]
    near [expr {abs($high)}] [expr {abs($low)}] 1e-9
} -result 1

test ratio-garbled {a nan VREF fails} -body {
    ratioRecord [record {"-40 3.30 nan 0.4 5e-6" "125 3.30 1.0 0.6 5e-6"}] 3.3
} -returnCodes error -match glob -result {*not a number 'nan'*}

test ratio-no-nominal {a record without the nominal supply fails} -body {
    ratioRecord [record {"-40 3.60 1.0 0.4 5e-6" "125 3.60 1.0 0.6 5e-6"}] 3.3
} -returnCodes error -result {no record at the nominal supply 3.3 V}

test ratio-missing {no record fails} -body {
    ratioRecord [file join [temporaryDirectory] no_such_model.dat] 3.3
} -returnCodes error -match glob -result {no table*}

# the bench itself outside signoff's command mode
test bench-no-environment {without signoff's folder and netlist the bench fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root model bench.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

cleanupTests
