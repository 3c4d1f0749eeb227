package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mismatch_test_[pid]]

# exit code, printed summary, and samples.csv where one was written
proc summary {folder count} {
    set output [file join $::scratch $folder]
    file delete -force $output
    set code [catch {exec tclsh [file join $::root meas mismatch_summary.tcl] [file join $::cases $folder] \
        $count $output "test run" 2>@1} text]
    set csv {}
    if {[file readable [file join $output samples.csv]]} {
        set channel [open [file join $output samples.csv] r]
        set csv [split [string trim [read $channel]] \n]
        close $channel
    }
    list $code [string trim $text] $csv
}

proc lines {text pattern} {
    lsearch -all -inline -glob [split $text \n] $pattern
}

test mismatch-known {three samples: 10, 15 and 20 mV of VREF sigma, the 80 C point sets one box} -body {
    lassign [summary mismatch_known 3] code text
    list $code [lines $text "| *"] [lines $text "box TC mean*"] [lines $text "samples*"]
} -result {0 {{| figure | temperature | mean | sigma | least | greatest | unit |} {| VREF | -40 C | 1020.00 | 20.000 | 1000.00 | 1040.00 | mV |} {| VREF | 27 C | 1020.00 | 10.000 | 1010.00 | 1030.00 | mV |} {| VREF | 125 C | 1020.00 | 15.000 | 1005.00 | 1035.00 | mV |} {| VTEMP | -40 C | 400.00 | 10.000 | 390.00 | 410.00 | mV |} {| VTEMP | 27 C | 505.00 | 5.000 | 500.00 | 510.00 | mV |} {| VTEMP | 125 C | 670.00 | 10.000 | 660.00 | 680.00 | mV |} {| box TC | -40 to 125 C | 45.60 | 35.024 | 5.94 | 72.29 | ppm/C |}} {{box TC mean + 3 sigma: 150.67 ppm/C}} {{samples: 3 asked, 3 ok, 0 failed} {samples above 60 ppm/C: 1 of 3 (33.33%, at most 86.46% with 95% confidence)}}}

test mismatch-points {without the 80 C point the box spans three temperatures and says so} -body {
    lassign [summary mismatch_points 2] code text
    list $code [lines $text "box TC*"] [lines $text "| box TC *"] [lines $text "samples above*"]
} -result {0 {{box TC over -40, 27 and 125 C only (three operating points a sample)} {box TC mean + 3 sigma: 158.08 ppm/C}} {{| box TC | -40, 27 and 125 C | 30.15 | 42.642 | 0.00 | 60.30 | ppm/C |}} {{samples above 60 ppm/C: 1 of 2 (50.00%, at most 97.47% with 95% confidence)}}}

test mismatch-known-csv {one row a seed, in volts and ppm/C} -body {
    lindex [summary mismatch_known 3] 2
} -result {seed,vref_m40,vref_27,vref_125,box_tc_ppm,vtemp_m40,vtemp_27,vtemp_125,status 1,1.000000,1.010000,1.005000,72.2935,0.390000,0.500000,0.660000,ok 2,1.020000,1.020000,1.020000,5.9389,0.400000,0.505000,0.670000,ok 3,1.040000,1.030000,1.035000,58.5566,0.410000,0.510000,0.680000,ok}

test mismatch-both-orders {the same samples under reversed seeds give the same spread} -body {
    lassign [summary mismatch_known 3] code known csvKnown
    lassign [summary mismatch_reversed 3] code reversed csvReversed
    list $code [expr {$known eq $reversed}] [string range [lindex $csvReversed 1] 2 end] [string range [lindex $csvKnown 3] 2 end]
} -result {0 1 1.040000,1.030000,1.035000,58.5566,0.410000,0.510000,0.680000,ok 1.040000,1.030000,1.035000,58.5566,0.410000,0.510000,0.680000,ok}

test mismatch-failures {garbled, fallen back, crashed, missing and cut samples are listed with their seeds} -body {
    lassign [summary mismatch_failures 7] code text csv
    list $code [lines $text "samples:*"] [lines $text "| ? | *"] [lmap row $csv {lindex [split $row ,] end}]
} -result {1 {{samples: 7 asked, 2 ok, 5 failed}} {{| 2 | temp.dat: not a number 'nan' in ' 8.000000000e+01  nan  6.000000000e-01  6.600000000e-01' |} {| 3 | run.log: an operating point fell back to a transient one |} {| 4 | ngspice failed on run.sp: timestep too small |} {| 5 | no run folder |} {| 6 | sweep runs from -4.000000000e+01 to 2.700000000e+01 C; not -40 to 125 C |}} {status ok {failed: temp.dat: not a number 'nan' in ' 8.000000000e+01  nan  6.000000000e-01  6.600000000e-01'} {failed: run.log: an operating point fell back to a transient one} {failed: ngspice failed on run.sp: timestep too small} {failed: no run folder} {failed: sweep runs from -4.000000000e+01 to 2.700000000e+01 C; not -40 to 125 C} ok}}

test mismatch-count-past-end {seeds beyond the run's last folder count as failed} -body {
    lassign [summary mismatch_known 4] code text
    list $code [lines $text "samples:*"] [lines $text "| 4 | *"]
} -result {1 {{samples: 4 asked, 3 ok, 1 failed}} {{| 4 | no run folder |}}}

test mismatch-single {one good sample has no spread, and nothing is written} -body {
    lassign [summary mismatch_single 2] code text csv
    list $code [string match {*1 of 2 samples ok*} $text] $csv
} -result {1 1 {}}

test mismatch-missing {a run folder that does not exist fails} -body {
    lassign [summary mismatch_none 3] code text csv
    list $code [string match {*no sample folder*} $text] $csv
} -result {1 1 {}}

test mismatch-bad-count {a sample count that is not a number fails} -body {
    lindex [summary mismatch_known three] 0
} -result 1

file delete -force $scratch
cleanupTests
