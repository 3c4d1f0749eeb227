#!/usr/bin/env tclsh
# model bench under signoff's command mode: block runs, fits, the model in Icarus,
# then the transistors' own sweep at the same corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas deck.tcl]
source [file join $here fit.tcl]
namespace import ::kragap::deck::* ::kragap::fit::*

# block temperatures: the sweeps' grid, -40 to 125 C in 11 C steps
set grid {}
for {set celsius -40} {$celsius <= 125} {incr celsius 11} {
    lappend grid [expr {double($celsius)}]
}

# a block deck with signoff's header and cells in place of the hand-run includes
proc blockDeck {name header netlist} {
    set deck {}
    foreach line [split [slurp [file join $::here blocks $name.sp]] \n] {
        switch -regexp -- $line {
            {^\.include kit_tt\.spice$} {lappend deck ".include $header"}
            {^\.include kragap_cells\.spice$} {lappend deck [cells $netlist]}
            {^\.param vdd=} {lappend deck ".param vdd=[environment SIGNOFF_VDD]"}
            default {lappend deck $line}
        }
    }
    spit $name.sp [join $deck \n]\n
    ngspice $name.sp $name.log
    if {![regexp -line {^wrdata \S+ (.*)$} [slurp $name.sp] -> vectors]} {
        error "$name.sp writes no table"
    }
    return [::kragap::meas::readTable $name.dat [expr {[llength $vectors] + 1}] 3]
}

# the rows of a block table at each temperature of the grid, the scale column dropped
proc byTemperature {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [expr {round([lindex $row 1])}] [lrange $row 1 end]
    }
    foreach celsius $::grid {
        if {![dict exists $groups [expr {round($celsius)}]]} {
            error "no block result at $celsius C"
        }
    }
    return $groups
}

# levels.spice: B sources that give each level against temperature
proc writeLevels {levels} {
    set lines {}
    dict for {node values} $levels {
        set points {}
        foreach celsius $::grid value $values {
            lappend points $celsius [format %.9g $value]
        }
        lappend lines "b$node $node 0 v = pwl(temper, [join $points {, }])"
        lappend lines "r$node $node 0 1meg"
    }
    spit levels.spice [join $lines \n]\n
}

proc quadraticFit {pairs} {
    set fit [resistor $pairs]
    set r [dict get $fit R]
    list $r [expr {[dict get $fit TC1] * $r}] [expr {[dict get $fit TC2] * $r}] [dict get $fit residual]
}

proc quadraticAt {coefficients celsius} {
    lassign $coefficients a0 a1 a2
    set delta [expr {$celsius - 27.0}]
    expr {$a0 + $a1 * $delta + $a2 * $delta * $delta}
}

# the model's equations at one temperature, for the block levels (model/kragap.sv)
proc loopLevels {params celsius} {
    set vt [expr {8.617333262e-5 * ($celsius + 273.15)}]
    set nf [expr {[dict get $params NF] * (1 + [dict get $params TNF] * ($celsius - 27.0))}]
    set r1 [resistorAt [dict get $params r1] $celsius]
    set r2 [resistorAt [dict get $params r2] $celsius]
    set r3 [resistorAt [dict get $params r3] $celsius]
    set current [expr {$nf * $vt * log([dict get $params N]) / $r1}]
    set va [diodeVbe [dict get $params diode] $current $celsius]
    list $current $va [expr {$va + $current * $r2}] [expr {$current * $r3}]
}

# a bench of the whole reference in a folder of its own; returns that folder
proc wholeReference {bench post} {
    set folder [file join [pwd] $bench]
    file mkdir $folder
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root meas seeded.tcl] $bench $post 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$code} {
        error "the $bench bench failed: $output"
    }
    return $folder
}

if {[catch {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set supply [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    cd $folder
    set report {}

    # 1. core ports: celsius, current in uA, VA, VB, VREFI, VTEMPI
    set groups [byTemperature [blockDeck core_ports $header $netlist]]
    set diodeRows {}
    set lnN {}
    set r1 {}
    set r2 {}
    set r3 {}
    dict for {celsius points} $groups {
        set currents [lmap p $points {expr {[lindex $p 1] * 1e-6}}]
        foreach p $points current $currents {
            lappend diodeRows [list $celsius $current [lindex $p 2]]
        }
        # VB - VA = I R1 - NF(T) VT ln N; VREFI - VA = I R2; VTEMPI = I R3
        lassign [lineFit $currents [lmap p $points {expr {[lindex $p 3] - [lindex $p 2]}}]] c1 slope1
        lassign [lineFit $currents [lmap p $points {expr {[lindex $p 4] - [lindex $p 2]}}]] c2 slope2
        lassign [lineFit $currents [lmap p $points {lindex $p 5}]] c3 slope3
        lappend lnN [list $celsius $c1]
        lappend r1 [list $celsius $slope1]
        lappend r2 [list $celsius $slope2]
        lappend r3 [list $celsius $slope3]
    }
    set diode [diode $diodeRows]
    set logs {}
    foreach pair $lnN {
        lassign $pair celsius intercept
        set nf [expr {[dict get $diode NF] * (1 + [dict get $diode TNF] * ($celsius - 27.0))}]
        lappend logs [expr {-$intercept / ($nf * 8.617333262e-5 * ($celsius + 273.15))}]
    }
    set params [dict create diode $diode N [expr {exp([tcl::mathop::+ {*}$logs] / [llength $logs])}] \
        NF [dict get $diode NF] TNF [dict get $diode TNF] \
        r1 [resistor $r1] r2 [resistor $r2] r3 [resistor $r3]]
    lappend report "diode: $diode" "N: [dict get $params N] (ln N from [join [lmap x $logs {format %.5f $x}] { }])"
    foreach name {r1 r2 r3} {
        lappend report "$name: [dict get $params $name]"
    }

    # 2. mirror at the first fit's levels, PG started at 2.2 V
    set levels [dict create lva {} lvrefi {} lvtempi {} lcurrent {} lpg {}]
    foreach celsius $grid {
        lassign [loopLevels $params $celsius] current va vrefi vtempi
        dict lappend levels lva $va
        dict lappend levels lvrefi $vrefi
        dict lappend levels lvtempi $vtempi
        dict lappend levels lcurrent [expr {$current * 1e6}]
        dict lappend levels lpg 2.2
    }
    writeLevels $levels
    set ratios [dict create rb {} rr {} rt {} rbias {}]
    set gates {}
    dict for {celsius row} [byTemperature [blockDeck mirror $header $netlist]] {
        lassign [lindex $row 0] t ia ib iref itemp ibias pg
        if {$ia <= 0} {
            error "mirror: no current in the VA branch at $celsius C"
        }
        dict lappend ratios rb [list $celsius [expr {$ib / $ia}]]
        dict lappend ratios rr [list $celsius [expr {$iref / $ia}]]
        dict lappend ratios rt [list $celsius [expr {$itemp / $ia}]]
        dict lappend ratios rbias [list $celsius [expr {$ibias / $ia}]]
        lappend gates $pg
    }
    dict for {name pairs} $ratios {
        dict set params $name [quadraticFit $pairs]
        lappend report "$name: [dict get $params $name]"
    }

    # 3. amplifier and followers at the levels, PG from the mirror run
    dict set levels lpg $gates
    dict set levels lbias [lmap celsius $grid {quadraticAt [dict get $params rbias] $celsius}]
    writeLevels $levels
    set offsets [dict create vos {} bref {} btemp {}]
    set gains {}
    dict for {celsius row} [byTemperature [blockDeck amplifiers $header $netlist]] {
        lassign [lindex $row 0] t offset offset2 pg bref btemp
        dict lappend offsets vos [list $celsius $offset]
        dict lappend offsets bref [list $celsius $bref]
        dict lappend offsets btemp [list $celsius $btemp]
        if {$offset2 == $offset} {
            error "amplifiers: no gain to read at $celsius C"
        }
        lappend gains [expr {0.05 / ($offset2 - $offset)}]
    }
    dict for {name pairs} $offsets {
        dict set params $name [quadraticFit $pairs]
        lappend report "$name: [dict get $params $name]"
    }
    lappend report "error amplifier gain: [join [lmap g $gains {format %.4g $g}] { }]"

    # 4. line regulation: VREF and VTEMP at 2.7 V and at 3.6 V
    set line [wholeReference line line]
    lassign [lindex [::kragap::meas::readTable [file join $line line.dat] 6 1] 0] low high vaLow vaHigh tempLow tempHigh
    dict set params SREF [expr {($high - $low) / 0.9}]
    dict set params STEMP [expr {($tempHigh - $tempLow) / 0.9}]
    lappend report "line: SREF [dict get $params SREF] STEMP [dict get $params STEMP]"

    # 5. the model in Icarus
    set names {}
    foreach line [split [slurp [file join $here kragap.sv]] \n] {
        if {[regexp {^\s*parameter real (.*?),?\s*(//.*)?$} $line -> declared]} {
            foreach item [split $declared ,] {
                lappend names [lindex [split [string trim $item] =] 0]
            }
        }
    }
    set names [lmap name $names {string trim $name}]
    set values [dict create NF [dict get $params NF] TNF [dict get $params TNF] \
        C0 [dict get $diode C0] XIS [dict get $diode XIS] EA [dict get $diode EA] N [dict get $params N] \
        VDD0 $supply SREF [dict get $params SREF] STEMP [dict get $params STEMP]]
    foreach {prefix key} {R1 r1 R2 r2 R3 r3} {
        dict set values $prefix [dict get $params $key R]
        dict set values ${prefix}_TC1 [dict get $params $key TC1]
        dict set values ${prefix}_TC2 [dict get $params $key TC2]
    }
    foreach {prefix key} {RB rb RR rr RT rt VOS vos BREF bref BTEMP btemp} {
        foreach index {0 1 2} {
            dict set values $prefix$index [lindex [dict get $params $key] $index]
        }
    }
    if {[lsort $names] ne [lsort [dict keys $values]]} {
        error "model parameters [lsort $names] against fitted [lsort [dict keys $values]]"
    }
    # Icarus: the model needs only real ports and $ln, and Verilator would add a C++
    # build of its own for a few lines of arithmetic
    spit model_params.svh [join [lmap name $names {format "defparam dut.%s = %.12g;" $name [dict get $values $name]}] \n]\n
    if {[catch {exec iverilog -g2012 -I [pwd] -o model.vvp [file join $here kragap.sv] [file join $here kragap_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n model.vvp +out=model.dat > model.log 2>@1} message]} {
        error "vvp: $message"
    }
    set model {}
    foreach row [::kragap::meas::readTable model.dat 5 2] {
        lassign $row celsius vdd vref vtemp
        if {abs($vdd - $supply) < 1e-6 && abs($celsius - round($celsius)) < 1e-6} {
            lappend model [list [expr {round($celsius)}] $vref $vtemp]
        }
    }

    # 6. the transistors' sweep at the same corner
    set sweep [::kragap::meas::readSweep [file join [wholeReference temp temp] temp.dat] 4]
    ::kragap::meas::checkSpan [lmap r $sweep {lindex $r 0}] -40 125
    ::kragap::meas::checkConducting [lmap r $sweep {lindex $r 3}]
    set transistors [lmap r $sweep {list [expr {round([lindex $r 0])}] [lindex $r 1] [lindex $r 2]}]
    if {[llength $model] != [llength $transistors]} {
        error "[llength $model] model points against [llength $transistors] transistor points"
    }
    lassign [compare [lmap r $model {lrange $r 0 1}] [lmap r $transistors {lrange $r 0 1}]] vrefError vrefAt
    lassign [compare [lmap r $model {lreplace $r 1 1}] [lmap r $transistors {lreplace $r 1 1}]] vtempError vtempAt
    lappend report "largest VREF difference at $vrefAt C, VTEMP at $vtempAt C"
    spit model_fit.txt [join $report \n]\n

    set at27 [lsearch -inline -index 0 -integer $model 27]
    puts [format "vref_error_mv = %.4f" [expr {$vrefError * 1000}]]
    puts [format "vtemp_error_mv = %.4f" [expr {$vtempError * 1000}]]
    puts [format "vref_27_v = %.6f" [lindex $at27 1]]
    puts [format "vref_tc_ppm = %.4f" [::kragap::meas::boxTc [lmap r $model {lindex $r 0}] [lmap r $model {lindex $r 1}]]]
} message]} {
    puts stderr "model/bench.tcl: $message"
    exit 1
}
