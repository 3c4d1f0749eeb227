package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases layout_rules]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $scratch
set env(PYTHONDONTWRITEBYTECODE) 1

# exit status and output of a python script
proc python {script args} {
    set status 0
    if {[catch {exec $::python [file join $::root $script] {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $error 2]
    }
    return [list $status $output]
}

proc build {name} {
    set gds [file join $::scratch $name.gds]
    lassign [python tests/case_to_gds.py [file join $::cases $name.txt] $gds] status output
    if {$status != 0} {
        error "case $name: $output"
    }
    return $gds
}

# exit status, violation count and worst distance of one rule
proc check {name rule} {
    lassign [python layout/layout_rules.py [build $name] kragap_core] status output
    if {![regexp -line "^$rule: (\\d+) violations(?: \\(worst (\[0-9.\]+) um\\))?" $output -> count worst]} {
        error "no $rule line in:\n$output"
    }
    set verdict [expr {$status == 0 ? "PASS" : "FAIL"}]
    if {![regexp -line "^layout rules: $verdict$" $output]} {
        error "exit status $status disagrees with:\n$output"
    }
    return [list $status $count $worst]
}

test lu_b-1 {n+ area 21 um from the tie} -body {
    check lu_b_fail lu_b
} -result {1 1 21.000}

test lu_b-2 {n+ area 19 um from the tie} -body {
    check lu_b_pass lu_b
} -result {0 0 19.000}

test lu_b-3 {n+ strip partly out of reach} -body {
    check lu_b_partial lu_b
} -result {1 1 21.000}

test lu_b-4 {p+ activ without a contact is no tie} -body {
    check lu_b_no_contact lu_b
} -result {1 1 {}}

test m1_e-1 {0.21 um beside a wide metal1 line} -body {
    check m1_fail m1_e
} -result {1 1 0.210}

test m1_e-2 {0.23 um beside a wide metal1 line} -body {
    check m1_pass m1_e
} -result {0 0 {}}

test m2_e-1 {0.23 um beside a wide metal2 line} -body {
    check m2_fail m2_e
} -result {1 1 0.230}

test m2_e-2 {0.25 um beside a wide metal2 line} -body {
    check m2_pass m2_e
} -result {0 0 {}}

test m3_f-1 {0.55 um beside a 10 um metal3 plate} -body {
    check m3_f_fail m3_f
} -result {1 1 0.550}

test m3_f-2 {0.65 um beside a 10 um metal3 plate} -body {
    check m3_f_pass m3_f
} -result {0 0 {}}

test tm2_br-1 {4.5 um beside a wide topmetal2 line} -body {
    check tm2_fail tm2_br
} -result {1 1 4.500}

test tm2_br-2 {5.5 um beside a wide topmetal2 line} -body {
    check tm2_pass tm2_br
} -result {0 0 {}}

test error-1 {missing gds} -body {
    lassign [python layout/layout_rules.py [file join $scratch missing.gds]] status output
    list $status [regexp {PASS} $output]
} -result {2 0}

test error-2 {garbled case file} -body {
    lassign [python tests/case_to_gds.py [file join $cases garbled.txt] [file join $scratch garbled.gds]] status output
    list $status [file exists [file join $scratch garbled.gds]]
} -result {1 0}

test error-3 {file that is no gds} -body {
    set gds [file join $scratch garbage.gds]
    set channel [open $gds w]
    puts $channel "not a stream file"
    close $channel
    lindex [python layout/layout_rules.py $gds] 0
} -result 2

test error-4 {missing top cell} -body {
    lindex [python layout/layout_rules.py [build m2_pass] no_such_cell] 0
} -result 2

test error-5 {empty top cell} -body {
    set case [file join $scratch empty.txt]
    set channel [open $case w]
    puts $channel "# no rectangles"
    close $channel
    set gds [file join $scratch empty.gds]
    python tests/case_to_gds.py $case $gds
    lindex [python layout/layout_rules.py $gds] 0
} -result 2

test error-6 {layer map that cannot be read} -setup {
    set gds [build m2_pass]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch no_kit]
} -body {
    lindex [python layout/layout_rules.py $gds] 0
} -cleanup {
    set env(PDK_ROOT) $saved
} -result 2

file delete -force $scratch
cleanupTests
