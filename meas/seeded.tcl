#!/usr/bin/env tclsh
# Runs one bench deck for signoff's command mode: first a power-up transient of the
# reference at the same corner and sample, whose end state on the blocks' own nets
# becomes the deck's node sets, then the deck itself, then its post. From those node
# sets the closed loop's operating point converges by Newton's method; from zero it
# does not, and gmin or source stepping alone fails at some corners and samples
# (doc/failures.rst). Where the deck's operating point still falls back to a
# transient one, the deck is run again with the next settings below, at most five
# times.
# The node sets and settings only guide the solver: the figures rest on the deck's
# own operating point, and post.tcl refuses a log in which it fell back to a
# transient or whose core carries no current.
#   seeded.tcl BENCH [POST]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here deck.tcl]
namespace import ::kragap::deck::*

# Tried in turn: whether the deck takes the seed's node sets, and solver settings;
# the first is the fixture's own. Of the 50 temperature sweeps at slow_cold, 11 fell
# back with the first; the larger shunt took 9 of them and the two pivot settings
# one, so the shunt comes second. The last raises the junction gmin to 1e-11 S,
# which shifts VTEMP by about 0.15 mV at -40 C (doc/failures.rst): one sample's
# temperature sweep at slow_cold fell back with every other setting.
set attempts {
    {1 {}}
    {1 {.options pivrel=0.1 rshunt=1e13}}
    {1 {.options pivrel=0.05}}
    {1 {.options pivrel=0.2}}
    {1 {.options gmin=1e-11}}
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

proc sweepStart {} {
    global sweepLimit
    return [expr {min([environment SIGNOFF_TEMP], $sweepLimit)}]
}

# a bench deck with signoff's header and cells and the given node sets; a deck's own
# .param gives way to the header's, and an at value that nothing in the deck reads
# fails the run before a seed's minute is spent
proc benchDeck {bench header netlist fixtureText nodesetFile} {
    global root
    set deck {}
    foreach line [split [slurp [file join $root benches $bench.sp]] \n] {
        switch -regexp -matchvar match -- $line {
            {^\.include kit_tt\.spice$} {lappend deck ".include $header"}
            {^\.include kragap_cells\.spice$} {lappend deck [cells $netlist]}
            {^\.include kragap_fixture\.spice$} {lappend deck $fixtureText}
            {^\.include kragap_nodeset\.spice$} {lappend deck ".include $nodesetFile"}
            {^\.param tstart=} {lappend deck ".param tstart=[sweepStart]"}
            default {lappend deck $line}
        }
    }
    set deckText [join $deck \n]
    set context {}
    foreach {match path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $deckText] {
        if {$path ni [list $header $nodesetFile]} {
            append context [slurp $path] \n
        }
    }
    set deck [split [applyHeader $deckText [slurp $header] [environment SIGNOFF_CORNER] $context] \n]
    if {[lsearch -exact $deck ".control"] < 0} {
        error "benches/$bench.sp has no .control section"
    }
    return $deck
}

# The supply at which a deck solves its operating point: the DC value of its
# vsupply, or vdd where the source gives none, with the deck's own .param lines
# that the value may name.
proc deckSupply {deck} {
    set line [lsearch -inline -regexp $deck {^vsupply\s}]
    set supply "\{vdd\}"
    if {[regexp {^vsupply\s+\S+\s+\S+\s+(?:dc\s+)?(\{[^\}]+\}|[-+0-9.eE]+[a-zA-Z]*)(\s|$)} $line -> value]} {
        set supply $value
    }
    return [list $supply [lsearch -all -inline -regexp $deck {^\.param\s}]]
}

# power-up from 0 V, 60 us with the supply ramped in 10 us to the deck's operating
# supply; its end state on the blocks' own nets, as node voltages. The fixture's
# .param lines give way to the header's and the deck's, and RESERVOIR keeps the
# deck's mode, but VREF gets at most 5 pF: a reservoir would take milliseconds to
# charge, and the operating point does not depend on it.
proc seed {name header netlist fixtureText supply params} {
    set fixed {}
    foreach line [split [slurp $header] \n] {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            lappend fixed {*}[dict keys [::kragap::deck::assignments $line]]
        }
    }
    set fixtureLines {}
    foreach line [split $fixtureText \n] {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            set kept {}
            foreach {param value} [::kragap::deck::assignments $line] {
                if {$param ni $fixed} {
                    lappend kept "$param=$value"
                }
            }
            set line [expr {$kept eq {} ? "" : ".param [join $kept]"}]
        }
        if {[regexp {^cload_ref\s} $line]} {
            set line "cload_ref vref 0 \{min(cref, 5p)\}"
        }
        lappend fixtureLines $line
    }
    spit $name.sp [join [list "kragap power-up for the operating point's node sets" \
        ".include $header" [cells $netlist] {*}$fixtureLines {*}$params \
        "vsupply supply 0 pwl(0 0 10u $supply)" \
        ".options method=gear reltol=1e-4 interp" \
        ".control" "set num_threads=1" "tran 2u 60u" "set filetype=ascii" "write $name.raw" \
        ".endc" ".end"] \n]\n
    ngspice $name.sp $name.log
    set seeded [lastPoint $name.raw]
    if {[dict size $seeded] < 20} {
        error "$name.raw gave [dict size $seeded] node sets"
    }
    return $seeded
}

proc nodesetLines {seeded} {
    set lines {}
    foreach {node value} $seeded {
        lappend lines ".nodeset v($node)=$value"
    }
    return $lines
}

# the deck run with each setting in turn until its operating point holds; the
# setting that held is returned
proc runAttempts {deck name} {
    global attempts
    foreach attempt $attempts {
        lassign $attempt seededNodes settings
        set lines $deck
        if {!$seededNodes} {
            set lines [lsearch -all -inline -not -regexp $lines {^\.include \S*nodeset\S*$}]
        }
        set control [lsearch -exact $lines ".control"]
        spit $name.sp [join [linsert $lines $control $settings] \n]\n
        if {![catch {ngspice $name.sp $name.log} message]} {
            return $settings
        }
        if {[string first "fell back" $message] < 0 || $attempt eq [lindex $attempts end]} {
            error $message
        }
        file rename -force $name.log ${name}_[llength [glob -nocomplain ${name}_*.log]].log
    }
}

# signoff's header with its .temp line replaced
proc headerAt {header temperature name} {
    set headerText [slurp $header]
    if {[regsub -all -line {^\.temp\s+\S+\s*$} $headerText ".temp $temperature" headerText] != 1} {
        error "$header holds no single .temp line"
    }
    spit $name $headerText
    return $name
}

# A stepped operating point counts only where Newton's method, started from every
# node voltage of it (device-internal nodes too), stays on it. ngspice takes no node
# set on an internal node, so the check deck is the bench's circuit at its supply's
# DC value with a three-point DC sweep of a source that drives only a resistor: its
# first point is the bench's operating point, and each later one the same circuit
# solved by Newton's method from the point before. At 125 C the first Newton solve
# moves VTEMP by 3 to 7 uV from the stepped point and the next one stays within
# nanovolts, while a DC sweep in temperature from 100 C lands on the stepped point
# (doc/failures.rst): the kit's npn13G2 leaves the solution open by microvolts
# there. So the second point is the operating point that counts, judged by the
# third, and the first point's move goes beside it.
set judged {vref vtemp xdut.va xdut.vb}

proc checkDeck {deck name} {
    global judged
    set control [lsearch -exact $deck ".control"]
    lassign [deckSupply $deck] supply
    set lines {}
    foreach line [lrange $deck 0 $control-1] {
        if {[regexp {^vsupply\s} $line]} {
            set line "vsupply supply 0 dc $supply"
        }
        lappend lines $line
    }
    set vectors [lmap node $judged {string cat v( $node )}]
    lappend lines "vnewton newton 0 0" "rnewton newton 0 1k" \
        ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=12" \
        "dc vnewton 0 2n 1n" "wrdata $name.check.dat [join $vectors]" ".endc" ".end"
    return $lines
}

# the largest move of a judged node from one point to another, with the node
proc largestMove {from to} {
    global judged
    set largest 0.0
    set where ""
    foreach node $judged base $from value $to {
        set move [expr {abs($value - $base)}]
        if {$move >= $largest} {
            set largest $move
            set where v($node)
        }
    }
    return "$largest $where"
}

# The check's points: the move from the second point to the third goes to
# NAME.newton.dat for post.tcl to judge, the move from the first to the second to
# NAME.stepped.dat, and the second point is returned. Where a later point needed
# stepping too, Newton's method did not converge from the point before, and the
# check fails.
proc checkResult {name log} {
    global judged
    if {[regexp -all -nocase {stepping completed} [slurp $log]] > 1} {
        error "$log: Newton's method did not converge from the stepped operating point"
    }
    set rows [::kragap::meas::readTable $name.check.dat [expr {[llength $judged] + 1}] 3]
    if {[llength $rows] != 3} {
        error "$name.check.dat: [llength $rows] points, not 3"
    }
    lassign [lmap row $rows {lrange $row 1 end}] stepped counted next
    spit $name.stepped.dat "[largestMove $stepped $counted]\n"
    spit $name.newton.dat "[largestMove $counted $next]\n"
    return $counted
}

# A deck's operating point checked, after the deck itself needed stepping. The
# check deck's extra source changes the matrix, so its operating point can fall back
# where the deck's did not, and it takes the solver settings in turn as well.
proc newtonCheck {deck name} {
    runAttempts [checkDeck $deck $name] $name.newton
    return [checkResult $name $name.newton.log]
}

# Temperatures at which a sweep's points are solved again alone, each from its own
# power-up at that temperature, for post.tcl to compare with the sweep; the one the
# sweep starts from is left out. The sweep starts at the corner's temperature or at
# 100 C, whichever is lower: at 120 and 125 C Newton's method fails on the kit's
# npn13G2, and a sweep that starts from a stepped point drifts from the circuit's
# own solutions (doc/failures.rst).
set alone {temp {-40 125} temp_points {-40 125}}
set sweepLimit 100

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

    # a sweep's node sets come from a power-up at the temperature it starts from
    set seedHeader $header
    if {[dict exists $alone $bench] && [sweepStart] != [environment SIGNOFF_TEMP]} {
        set seedHeader [headerAt $header [sweepStart] seed.header.spice]
    }
    set deck [benchDeck $bench $header $netlist $fixtureText seed_nodeset.spice]
    set seeded [seed seed $seedHeader $netlist $fixtureText {*}[deckSupply $deck]]
    set nodesets [nodesetLines $seeded]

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
    set settings [runAttempts $deck run]
    if {[dict exists $alone $bench]} {
        # the sweep's first point alone, as the sweep solves it: where it needed
        # stepping, post.tcl refuses the sweep
        set first [benchDeck $bench $seedHeader $netlist $fixtureText seed_nodeset.spice]
        set first [lrange $first 0 [lsearch -exact $first ".control"]-1]
        spit first.sp [join [list {*}$first $settings ".control" "set num_threads=1" "op" ".endc" ".end"] \n]\n
        ngspice first.sp first.log
    } elseif {[::kragap::meas::steppedLog run.log]} {
        # Where a bench reads values of its operating point, they are taken from the
        # point that counts. A transient from the stepped point (idd, line) settles
        # there in its first steps; an AC bench linearises at the stepped point, and
        # its move stays in run.stepped.dat.
        lassign [newtonCheck $deck run] vref vtemp va
        switch -- $bench {
            op {
                spit op.dat "$vref $vtemp $va\n"
            }
            startup_fast - startup_slow - brownout {
                set reference [string trim [slurp settle_ref.dat]]
                spit settle_ref.dat "[lrange $reference 0 2] $vref $va $vtemp\n"
            }
            supply_step {
                set reference [string trim [slurp step_ref.dat]]
                spit step_ref.dat "[lrange $reference 0 1] $vref $va\n"
            }
        }
    }

    # the op deck at each of those temperatures, with the header's .temp replaced
    if {[dict exists $alone $bench]} {
        set points {}
        foreach temperature [dict get $alone $bench] {
            if {$temperature == [sweepStart]} {
                continue
            }
            set name alone_$temperature
            headerAt $header $temperature $name.header.spice
            # the op deck's circuit as the check deck above, so that a stepped
            # point needs no second run
            set opDeck [benchDeck op $name.header.spice $netlist $fixtureText $name.nodeset.spice]
            set seededAlone [seed ${name}_seed $name.header.spice $netlist $fixtureText {*}[deckSupply $opDeck]]
            spit $name.nodeset.spice [join [nodesetLines $seededAlone] \n]\n
            runAttempts [checkDeck $opDeck $name] $name
            lassign [checkResult $name $name.log] vref vtemp va
            lappend points "$temperature $vref $vtemp $va"
        }
        spit temp_alone.dat [join $points \n]\n
    }

    if {$post ne ""} {
        puts -nonewline [exec tclsh [file join $here post.tcl] $post 2>@1]
    }
} message]} {
    puts stderr "seeded.tcl $bench: $message"
    exit 1
}
