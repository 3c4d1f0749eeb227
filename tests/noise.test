package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc summary {folder corners} {
    set code [catch {exec tclsh [file join $::root meas noise_summary.tcl] [file join $::cases $folder] \
        $corners "test run" 2>@1} output]
    list $code [string trim [string map {"child process exited abnormally" ""} $output]]
}

test noise-summary-known {two corners, one printed in reverse order, each figure in its column} -body {
    summary noise_summary_known tt,slow_cold
} -result {0 {kragap output noise, each output loaded with 20 kOhm and 5 pF
run: test run

| corner | output | density at 1 kHz (nV/sqrt(Hz)) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | VREF | 461.1 | 37.108 | 99.68 |
| tt | VTEMP | 520.8 | 41.839 | 112.56 |
| slow_cold | VREF | 10.0 | 0.032 | 3.16 |
| slow_cold | VTEMP | 20.0 | 0.063 | 6.32 |}}

test noise-summary-crashed {a corner whose run failed fails with the runner's message} -body {
    summary noise_summary_bad tt,crashed
} -result {1 {noise_summary.tcl: crashed: ngspice failed on run.sp: timestep too small}}

test noise-summary-garbled {a figure that is not a number fails} -body {
    summary noise_summary_bad garbled
} -result {1 {noise_summary.tcl: garbled: vtemp_noise_01_10_uv is 'nan', not a positive number}}

test noise-summary-twice {a figure printed twice fails} -body {
    summary noise_summary_bad twice
} -result {1 {noise_summary.tcl: twice: vref_noise_1k_nv printed twice}}

test noise-summary-short {a missing figure fails} -body {
    summary noise_summary_bad short
} -result {1 {noise_summary.tcl: short: no vtemp_noise_10_100k_uv}}

test noise-summary-missing-corner {a corner that never ran fails} -body {
    lassign [summary noise_summary_known tt,fast_hot] code output
    list $code [string match {*fast_hot: no command.log*} $output]
} -result {1 1}

test noise-summary-no-corner {an empty corner list fails} -body {
    lindex [summary noise_summary_known ""] 0
} -result 1

cleanupTests
