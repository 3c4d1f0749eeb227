#!/usr/bin/env tclsh
# Runs one bench deck for signoff's command mode: first a power-up transient of the
# reference at the same corner and sample, whose end state on the blocks' own nets
# becomes the deck's node sets, then the deck itself, then its post. From those node
# sets the closed loop's operating point converges by Newton's method; from zero it
# does not, and gmin or source stepping alone fails at some corners and samples
# (doc/failures.rst). Where the deck's operating point still falls back to a
# transient one, the deck is run again with the next settings below, at most four
# times.
# The node sets and settings only guide the solver: the figures rest on the deck's
# own operating point, and post.tcl refuses a log in which it fell back to a
# transient or whose core carries no current.
#   seeded.tcl BENCH [POST]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here deck.tcl]
namespace import ::kragap::deck::*

# tried in turn: whether the deck takes the seed's node sets, and solver settings;
# the first is the fixture's own
set attempts {
    {1 {}}
    {1 {.options pivrel=0.05}}
    {1 {.options pivrel=0.2}}
    {1 {.options pivrel=0.1 rshunt=1e13}}
}

# node voltages at the last point of an ascii raw file, device-internal nodes left out
proc lastPoint {raw} {
    set lines [split [slurp $raw] \n]
    set count [lindex [lsearch -inline -regexp $lines {^No\. Variables:}] end]
    set start [lsearch -exact $lines "Variables:"]
    set values [lsearch -exact $lines "Values:"]
    if {![string is integer -strict $count] || $start < 0 || $values < 0} {
        error "$raw is no ascii raw file"
    }
    set names {}
    set types {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [regexp -all -inline {\S+} [lindex $lines $start+$index]] number name type
        lappend names $name
        lappend types $type
    }

    # each point is its index followed by one value a variable
    set words {}
    foreach line [lrange $lines $values+1 end] {
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    if {[llength $words] < $count + 1 || [llength $words] % ($count + 1) != 0} {
        error "$raw holds no complete point"
    }
    set last [lrange $words end-[expr {$count - 1}] end]

    set result {}
    foreach name $names type $types value $last {
        if {$type ne "voltage"} {
            continue
        }
        regexp {^v\((.+)\)$} $name -> name
        if {[string first "#" $name] >= 0 || $name in {vdd supply}} {
            continue
        }

        # The core's inner nets and the kit's device nodes are left to Newton. A node
        # set on the open emitter of a dummy npn unit stalls it, and every node set
        # costs time in each iteration.
        set path [split $name .]
        if {[llength $path] > 3 || ([llength $path] == 3 && [lindex $path 1] eq "xcore")} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$raw: not a number '$value' for $name"
        }
        lappend result $name $value
    }
    return $result
}

set bench [lindex $argv 0]
set post [lindex $argv 1]
if {$bench eq "" || ![file readable [file join $root benches $bench.sp]]} {
    puts stderr "usage: seeded.tcl BENCH \[POST\]"
    exit 2
}

if {[catch {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    cd $folder
    ::kragap::meas::checkSelfHeating $netlist
    set fixture [file join $root benches kragap_fixture.spice]
    set top [file join $root spice kragap.spice]
    set fixtureText [string map [list "../spice/kragap.spice" $top] [slurp $fixture]]

    # the bench deck with signoff's header and cells and the seed's node sets
    set deck {}
    foreach line [split [slurp [file join $root benches $bench.sp]] \n] {
        switch -regexp -matchvar match -- $line {
            {^\.include kit_tt\.spice$} {lappend deck ".include $header"}
            {^\.include kragap_cells\.spice$} {lappend deck [cells $netlist]}
            {^\.include kragap_fixture\.spice$} {lappend deck $fixtureText}
            {^\.include kragap_nodeset\.spice$} {lappend deck ".include seed_nodeset.spice"}
            {^\.param tstart=} {lappend deck ".param tstart=[environment SIGNOFF_TEMP]"}
            default {lappend deck $line}
        }
    }

    # Signoff's header holds the corner's vdd and params and every at value, and a
    # deck's own .param after it would override it without a word. The deck's line
    # gives way, and an at value that nothing in the deck reads fails the run before
    # the seed's minute is spent.
    set deckText [join $deck \n]
    set context {}
    foreach {match path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $deckText] {
        if {$path ni [list $header seed_nodeset.spice]} {
            append context [slurp $path] \n
        }
    }
    set deck [split [applyHeader $deckText [slurp $header] [environment SIGNOFF_CORNER] $context] \n]
    if {[lsearch -exact $deck ".control"] < 0} {
        error "benches/$bench.sp has no .control section"
    }

    # power-up from 0 V, 60 us with the supply ramped in 10 us
    spit seed.sp [join [list "kragap power-up for the operating point's node sets" \
        ".include $header" [cells $netlist] $fixtureText \
        "vsupply supply 0 pwl(0 0 10u \{vdd\})" \
        ".options method=gear reltol=1e-4 interp" \
        ".control" "set num_threads=1" "tran 2u 60u" "set filetype=ascii" "write seed.raw" \
        ".endc" ".end"] \n]\n
    ngspice seed.sp seed.log
    set nodesets {}
    set seeded [lastPoint seed.raw]
    foreach {node value} $seeded {
        lappend nodesets ".nodeset v($node)=$value"
    }
    if {[llength $nodesets] < 20} {
        error "seed.raw gave [llength $nodesets] node sets"
    }

    # The loop deck splits PG, VREF and VTEMP at its probes. Without a node set on
    # the far side of each probe, the operating point at tt falls back to a
    # transient one, so that side starts where the seed left the node.
    if {$bench eq "loop"} {
        foreach {split node} {xdut.pg_drive xdut.pg xdut.vref_sense vref xdut.vtemp_sense vtemp} {
            if {![dict exists $seeded $node]} {
                error "seed.raw has no $node for the probe side $split"
            }
            lappend nodesets ".nodeset v($split)=[dict get $seeded $node]"
        }
    }
    spit seed_nodeset.spice [join $nodesets \n]\n

    foreach attempt $attempts {
        lassign $attempt seededNodes settings
        set lines $deck
        if {!$seededNodes} {
            set lines [lsearch -all -inline -not -exact $lines ".include seed_nodeset.spice"]
        }
        set control [lsearch -exact $lines ".control"]
        spit run.sp [join [linsert $lines $control $settings] \n]\n
        if {![catch {ngspice run.sp run.log} message]} {
            break
        }
        if {[string first "fell back" $message] < 0 || $attempt eq [lindex $attempts end]} {
            error $message
        }
        file rename -force run.log run_[llength [glob -nocomplain run_*.log]].log
    }

    if {$post ne ""} {
        puts -nonewline [exec tclsh [file join $here post.tcl] $post 2>@1]
    }
} message]} {
    puts stderr "seeded.tcl $bench: $message"
    exit 1
}
