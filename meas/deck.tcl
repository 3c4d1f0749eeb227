package provide kragap_deck 1.0
# Running the project's decks under signoff's command mode: files, the environment,
# ngspice, and the cells that signoff did not supply. Used by meas/seeded.tcl and
# model/bench.tcl.

source [file join [file dirname [file normalize [info script]]] kragap_meas.tcl]

namespace eval ::kragap::deck {
    namespace export slurp spit environment ngspice cells applyHeader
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

# name value pairs of one .param line, names in lower case
proc ::kragap::deck::assignments {line} {
    if {![regexp -nocase {^\s*\.param\M\s*(.*)$} $line -> rest]} {
        error "not a .param line: $line"
    }
    regsub {\s+[$;].*$} $rest {} rest
    set pattern {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)}
    set result {}
    while {[regexp $pattern $rest match name value]} {
        lappend result [string tolower $name] $value
        set rest [string range $rest [string length $match] end]
    }
    if {[string trim $rest] ne "" || $result eq {}} {
        error "unparsed .param line: $line"
    }
    return $result
}

# Signoff's header names the corner and the at values (--at or a row's at) in its
# title line. Every other .param in it, vdd aside, is one of the corner's params.
proc ::kragap::deck::headerParams {header corner} {
    set lines [split [string trim $header] \n]
    set title [lindex $lines 0]
    if {![regexp {^\*\s+(\S+)(.*)$} $title -> named rest]} {
        error "signoff's header has no title line naming the corner"
    }
    if {$named ne $corner} {
        error "signoff's header is for corner '$named', not $corner"
    }

    # the title lists the at values as name=value, then the sample if any
    regsub {\s+sample\s+\d+\s*$} $rest {} rest
    set at {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "signoff's header title is not understood at '$word': $title"
        }
        dict set at [string tolower $name] $value
    }

    set params {}
    set temperature 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            set params [dict merge $params [assignments $line]]
        } elseif {[regexp -nocase {^\s*\.temp\s+\S+} $line]} {
            set temperature 1
        }
    }
    if {!$temperature} {
        error "signoff's header sets no temperature"
    }
    if {![dict exists $params vdd]} {
        error "signoff's header sets no vdd"
    }
    dict for {name value} $at {
        if {$name eq "temp"} {
            continue
        }
        if {![dict exists $params $name] || [dict get $params $name] ne $value} {
            error "signoff's header title sets $name=$value, its .param lines do not"
        }
    }
    return [dict create params $params at [dict keys [dict remove $at temp]]]
}

# names read by a deck's expressions and by alterparam
proc ::kragap::deck::usedNames {text} {
    set names {}
    set control 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        }
        set expressions {}
        if {$control} {
            if {[regexp -nocase {^\s*alterparam\s+(?:\S+\s+)?([A-Za-z_]\w*)\s*=} $line -> name]} {
                lappend expressions $name
            }
        } else {
            lappend expressions {*}[regexp -all -inline {\{[^{}]*\}|'[^']*'} $line]
            if {[regexp -nocase {^\s*\.(?:cs)?param\s} $line]} {
                lappend expressions {*}[regexp -all -inline {=\s*[^\s{}']+} $line]
            }
        }
        foreach expression $expressions {
            foreach name [regexp -all -inline {\m[A-Za-z_]\w*} $expression] {
                dict set names [string tolower $name] 1
            }
        }
    }
    return [dict keys $names]
}

# The deck's .param lines give way wherever the header sets the same name, and
# keep their values as defaults for the rest. An at value that neither the deck nor
# the files it includes (context) read fails, because the run would otherwise judge
# the deck's default. The corner's params reach every run and may go unused.
proc ::kragap::deck::applyHeader {deck header corner {context {}}} {
    set parsed [headerParams $header $corner]
    set params [dict get $parsed params]

    set used [usedNames $deck\n$context]
    foreach name [dict get $parsed at] {
        if {$name ne "vdd" && $name ni $used} {
            error "at sets $name=[dict get $params $name], but the deck never uses $name"
        }
    }

    # .param continuations are joined first, and subcircuits keep their own
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $lines] > 0
                && [regexp -nocase {^\s*\.param\M} [lindex $lines end]]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    set result {}
    set depth 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            incr depth -1
        }
        if {$depth > 0 || ![regexp -nocase {^\s*\.param\M} $line]} {
            lappend result $line
            continue
        }
        set kept {}
        set replaced {}
        foreach {name value} [assignments $line] {
            if {[dict exists $params $name]} {
                lappend replaced "$name=[dict get $params $name] (deck $value)"
            } else {
                lappend kept "$name=$value"
            }
        }
        if {$replaced eq {}} {
            lappend result $line
            continue
        }
        lappend result "* from signoff's header: [join $replaced {, }]"
        if {$kept ne {}} {
            lappend result ".param [join $kept]"
        }
    }
    return [join $result \n]
}
