package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc crossings {folder} {
    set code [catch {exec tclsh [file join $::root meas crossings.tcl] [file join $::cases $folder] \
        [file join $::cases $folder sweep.toml] [file join $::cases $folder limits.toml] 2>@1} output]
    list $code [string trim $output]
}

test crossings-known {a miss above a max, a near miss inside a window and above a min} -body {
    crossings crossings_known
} -result {0 {| corner | vref | vref_tc | psrr_1k |
|---|---|---|---|
| tt | 1.042 | 9.6 | 57.4 |
| sf_cold | 1.141 near | 61.2 miss | 48 near |}}

test crossings-gap {a run that gave no figure reads "no value" and fails the table} -body {
    crossings crossings_gap
} -result {1 {| corner | vref | vref_tc | psrr_1k |
|---|---|---|---|
| tt | 1.042 | 9.6 | 57.4 |
| sf_cold | 1.141 near | no value | 48 near |
crossings.tcl: 1 cells have no value
child process exited abnormally}}

test crossings-garbled {a figure that is not a number fails} -body {
    lindex [crossings crossings_garbled] 0
} -result 1

test crossings-missing {no values.csv fails} -body {
    lindex [crossings crossings_missing] 0
} -result 1

cleanupTests
