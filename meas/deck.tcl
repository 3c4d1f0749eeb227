package provide kragap_deck 1.0
# Running the project's decks under signoff's command mode: files, the environment,
# ngspice, and the cells that signoff did not supply. Used by meas/seeded.tcl and
# model/bench.tcl.

source [file join [file dirname [file normalize [info script]]] kragap_meas.tcl]

namespace eval ::kragap::deck {
    namespace export slurp spit environment ngspice cells
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::kragap::deck::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::kragap::deck::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::kragap::deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the bench runs under signoff's command mode"
    }
    return $::env($name)
}

proc ::kragap::deck::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0]"
    }
    ::kragap::meas::checkLog $log
}

# cells that signoff did not supply come from the schematic netlists
proc ::kragap::deck::cells {netlist} {
    variable root
    set lines [list ".include $netlist"]
    set text [string tolower [slurp $netlist]]
    foreach cell {kragap_core kragap_bias kragap_startup kragap_ota kragap_buf kragap_buf_temp} {
        if {![regexp -line "^\\.subckt $cell\\s" $text]} {
            lappend lines ".include [file join $root build netlist $cell.spice]"
        }
    }
    return [join $lines \n]
}
