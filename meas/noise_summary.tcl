#!/usr/bin/env tclsh
# Table of the noise bench's figures at each corner, read from the figures that the
# post printed into each corner folder of signoff sim.
#   noise_summary.tcl FOLDER CORNER,CORNER... RUN

set here [file dirname [file normalize [info script]]]
source [file join $here kragap_meas.tcl]

set figures {
    vref_noise_1k_nv vref_noise_01_10_uv vref_noise_10_100k_uv
    vtemp_noise_1k_nv vtemp_noise_01_10_uv vtemp_noise_10_100k_uv
}

proc corner {folder corner} {
    set log [file join $folder $corner command.log]
    if {![file readable $log]} {
        error "$corner: no command.log in [file join $folder $corner]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(?:seeded|post)\.tcl [^:]*: (.+)$} $line -> reason]} {
            error "$corner: $reason"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $::figures} {
            if {[dict exists $values $name]} {
                error "$corner: $name printed twice"
            }
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value] || $value <= 0} {
                error "$corner: $name is '$value', not a positive number"
            }
            dict set values $name $value
        }
    }
    foreach name $::figures {
        if {![dict exists $values $name]} {
            error "$corner: no $name"
        }
    }
    return $values
}

proc summary {folder corners run} {
    set corners [split $corners ,]
    if {[llength $corners] == 0 || "" in $corners} {
        error "no corner or an empty one in '[join $corners ,]'"
    }
    set lines [list "kragap output noise, each output loaded with 20 kOhm and 5 pF" "run: $run" "" \
        "| corner | output | density at 1 kHz (nV/sqrt(Hz)) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |" \
        "|---|---|---|---|---|"]
    foreach name $corners {
        set values [corner $folder $name]
        foreach output {vref vtemp} label {VREF VTEMP} {
            lappend lines [format "| %s | %s | %.1f | %.3f | %.2f |" $name $label \
                [dict get $values ${output}_noise_1k_nv] [dict get $values ${output}_noise_01_10_uv] \
                [dict get $values ${output}_noise_10_100k_uv]]
        }
    }
    puts [join $lines \n]
}

::kragap::meas::runScript noise_summary.tcl {FOLDER CORNER,CORNER... RUN} summary
