package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set paramCases [file join $root tests cases params]
source [file join $root meas deck.tcl]

proc caseText {name} {
    ::kragap::deck::slurp [file join $::paramCases $name]
}

# the value that ngspice takes for a parameter: the last .param that sets it, the
# header being included first
proc effective {header deck name} {
    set value {}
    foreach line [split $header\n$deck \n] {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            set assignments [::kragap::deck::assignments $line]
            if {[dict exists $assignments $name]} {
                set value [dict get $assignments $name]
            }
        }
    }
    return $value
}

proc applyCase {header deck corner} {
    ::kragap::deck::applyHeader [caseText $deck] [caseText $header] $corner
}

# parameters that signoff sets
test params-header-wins {tramp set by at is taken from the header, not the deck's 10 us} -body {
    set deck [applyCase header_tramp.spice startup_fast.sp tt]
    list [effective [caseText header_tramp.spice] $deck tramp] [effective [caseText header_tramp.spice] $deck vdd]
} -result {7u 3.3}

test params-deck-default {tramp that the header does not set keeps the deck's value} -body {
    set deck [applyCase header_corner.spice startup_fast.sp slow_cold]
    list [effective [caseText header_corner.spice] $deck tramp] [effective [caseText header_corner.spice] $deck vdd]
} -result {10u 2.7}

test params-vdd-always {vdd comes from the header on every deck, with or without at} -body {
    set deck [applyCase header_sample.spice op.sp slow_cold]
    list [effective [caseText header_sample.spice] $deck vdd] [regexp -line {^\.param vdd=} $deck]
} -result {2.7 0}

test params-rest-untouched {the deck's other lines pass unchanged} -body {
    set deck [applyCase header_tramp.spice startup_fast.sp tt]
    set before [lsearch -all -inline -not -regexp [split [caseText startup_fast.sp] \n] {^\.param }]
    set after [lsearch -all -inline -not -regexp [split $deck \n] {^\.param |^\* from signoff's header}]
    expr {$before eq $after}
} -result 1

test params-shared-line {one assignment of a shared .param line gives way, the others stay} -body {
    set deck ".param tramp=10u tedge=20n\nvsupply supply 0 pwl(0 0 {tramp} {vdd} {tramp + tedge} 0)"
    set deck [::kragap::deck::applyHeader $deck [caseText header_tramp.spice] tt]
    lmap name {tramp tedge} {effective [caseText header_tramp.spice] $deck $name}
} -result {7u 20n}

test params-case {an upper-case .PARAM gives way as well} -body {
    set deck ".PARAM TRAMP=10u\nvsupply supply 0 pwl(0 0 {tramp} {vdd})"
    set deck [::kragap::deck::applyHeader $deck [caseText header_tramp.spice] tt]
    effective [caseText header_tramp.spice] $deck tramp
} -result 7u

test params-subcircuit {a subcircuit's own .param is left alone} -body {
    set deck ".subckt load a b\n.param tramp=1u\nr1 a b {tramp}\n.ends\nv1 n 0 pwl(0 0 {tramp} {vdd})"
    set deck [::kragap::deck::applyHeader $deck [caseText header_tramp.spice] tt]
    regexp -line {^\.param tramp=1u$} $deck
} -result 1

test params-continued {a .param continued on a + line gives way as well} -body {
    set deck ".param tedge=20n\n+ tramp=10u\nvsupply supply 0 pwl(0 0 {tramp} {vdd} {tramp + tedge} 0)"
    set deck [::kragap::deck::applyHeader $deck [caseText header_tramp.spice] tt]
    lmap name {tramp tedge} {effective [caseText header_tramp.spice] $deck $name}
} -result {7u 20n}

test params-benches {every bench in benches/ reads under a corner's header} -body {
    set failed {}
    foreach path [lsort [glob [file join $root benches *.sp]]] {
        if {[catch {::kragap::deck::applyHeader [::kragap::deck::slurp $path] [caseText header_corner.spice] slow_cold} message]} {
            lappend failed [file tail $path] $message
        }
    }
    set failed
} -result {}

# at values that the deck never reads
test params-unused-at {cload set by at on a deck that never reads it fails} -body {
    applyCase header_at_vddd.spice op.sp tt
} -returnCodes error -result {at sets cload=2p, but the deck never uses cload}

test params-unused-tramp {tramp set by at on the operating-point deck fails} -body {
    applyCase header_tramp.spice op.sp tt
} -returnCodes error -result {at sets tramp=7u, but the deck never uses tramp}

test params-used-in-include {an at value read only by an included file passes} -body {
    set deck [::kragap::deck::applyHeader [caseText op.sp] [caseText header_tramp.spice] tt \
        "vramp ramp 0 pwl(0 0 {tramp} 1)"]
    effective [caseText header_tramp.spice] $deck vdd
} -result 3.3

test params-corner-unused {the corner's vddd passes on a deck that does not use it} -body {
    set deck [applyCase header_corner.spice op.sp slow_cold]
    list [effective [caseText header_corner.spice] $deck vddd] [regexp {vddd} $deck]
} -result {1.08 0}

test params-corner-unused-kept {apart from vdd, the corner's params leave the deck as it was} -body {
    set deck [applyCase header_corner.spice brownout.sp slow_cold]
    set before [lsearch -all -inline -not -regexp [split [caseText brownout.sp] \n] {^\.param vdd=}]
    set after [lsearch -all -inline -not -regexp [split $deck \n] {^\* from signoff's header: vdd=}]
    expr {$before eq $after}
} -result 1

test params-at-corner-param {vddd named by at is an at value and must be read} -body {
    set header [regsub -line {^\.param cload=.*$} [caseText header_at_vddd.spice] {}]
    set header [string map {" cload=2p" {}} $header]
    ::kragap::deck::applyHeader [caseText op.sp] $header tt
} -returnCodes error -result {at sets vddd=1.5, but the deck never uses vddd}

# headers that can't be read
test params-garbled-header {a .param line without a value fails} -body {
    applyCase header_garbled.spice startup_fast.sp tt
} -returnCodes error -result {unparsed .param line: .param vdd}

test params-missing-header {an empty header fails} -body {
    ::kragap::deck::applyHeader [caseText op.sp] "" tt
} -returnCodes error -result {signoff's header has no title line naming the corner}

test params-header-no-vdd {a header without vdd fails} -body {
    applyCase header_no_vdd.spice op.sp slow_cold
} -returnCodes error -result {signoff's header sets no vdd}

test params-header-other-corner {a header of another corner fails} -body {
    applyCase header_tramp.spice startup_fast.sp slow_cold
} -returnCodes error -result {signoff's header is for corner 'tt', not slow_cold}

test params-header-title-mismatch {a title whose at value has no .param line fails} -body {
    set header [regsub -line {^\.param tramp=.*$} [caseText header_tramp.spice] {}]
    ::kragap::deck::applyHeader [caseText startup_fast.sp] $header tt
} -returnCodes error -result {signoff's header title sets tramp=7u, its .param lines do not}

cleanupTests
