package provide kragap_fit 1.0
# Fits of the real-number model's parameters to the block simulations of
# model/bench.tcl, and the comparison of the model with the transistors.
#
# Equations (model/kragap.sv uses the same ones):
#   VT(T)     = k T / q
#   NF(T)     = NF (1 + TNF (T - 27 C))                       kit's VBIC scaling
#   VBE(I, T) = NF(T) VT ln(I / IS(T))                        one group of npn13G2
#   NF(T) ln IS(T) = C0 + XIS ln(T / T0) - (EA q / k)(1/T - 1/T0)
#   R(T)      = R (1 + TC1 (T - 27 C) + TC2 (T - 27 C)^2)     each resistor string

namespace eval ::kragap::fit {
    namespace export number leastSquares lineFit diode diodeVbe resistor resistorAt \
        compare
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero 273.15
    variable nominal 27.0
}

# a finite number, or an error that names it
proc ::kragap::fit::number {value {what value}} {
    if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
        error "not a number '$value' for $what"
    }
    return [expr {double($value)}]
}

proc ::kragap::fit::thermal {celsius} {
    variable boltzmann
    variable charge
    variable zero
    expr {$boltzmann * ($celsius + $zero) / $charge}
}

# least squares: rows is a list of basis-value lists, values the measured ones;
# the normal equations solved by Gaussian elimination with partial pivoting
proc ::kragap::fit::leastSquares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows against [llength $values] values"
    }
    if {[llength $rows] < $count} {
        error "need at least $count points for $count unknowns, got [llength $rows]"
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $count} {
            error "a row of [llength $row] basis values, not $count"
        }
        set value [number $value]
        for {set i 0} {$i < $count} {incr i} {
            set ri [number [lindex $row $i] "basis value"]
            for {set j 0} {$j < $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j]}]
            }
            set a($i,$count) [expr {$a($i,$count) + $ri * $value}]
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$column)) < 1e-300} {
            error "the basis is singular"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$a($i,$column) / $a($column,$column)}]
            for {set j $column} {$j <= $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($column,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$a($i,$count) / $a($i,$i)}]
    }
    return $result
}

# straight line through points: {intercept slope}
proc ::kragap::fit::lineFit {xs ys} {
    leastSquares [lmap x $xs {list 1.0 [number $x]}] $ys
}

# rows {celsius current volts}, three or more currents at each temperature: the
# diode law's dict {NF TNF C0 XIS EA} and the largest residual in volts
proc ::kragap::fit::diode {rows} {
    variable zero
    variable nominal
    set groups [dict create]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a diode row needs temperature, current and voltage: '$row'"
        }
        lassign $row celsius current volts
        dict lappend groups [number $celsius temperature] [list [number $current current] [number $volts voltage]]
    }
    if {[dict size $groups] < 3} {
        error "need three temperatures or more, got [dict size $groups]"
    }
    # at each temperature, VBE against ln I: slope NF(T) VT, and NF(T) ln IS(T)
    set temperatures {}
    set slopes {}
    set scaled {}
    dict for {celsius points} $groups {
        if {[llength $points] < 2} {
            error "one current only at $celsius C"
        }
        set logs {}
        foreach point $points {
            if {[lindex $point 0] <= 0} {
                error "current [lindex $point 0] at $celsius C is not positive"
            }
            lappend logs [expr {log([lindex $point 0])}]
        }
        lassign [lineFit $logs [lmap point $points {lindex $point 1}]] intercept slope
        set emission [expr {$slope / [thermal $celsius]}]
        lappend temperatures $celsius
        lappend slopes $emission
        # VBE = NF VT ln I - NF VT ln IS, so NF ln IS = -intercept / VT
        lappend scaled [expr {-$intercept / [thermal $celsius]}]
    }
    lassign [lineFit [lmap t $temperatures {expr {$t - $nominal}}] $slopes] nf gradient
    set tnf [expr {$gradient / $nf}]
    set t0 [expr {$nominal + $zero}]
    set basis {}
    foreach celsius $temperatures {
        set kelvin [expr {$celsius + $zero}]
        lappend basis [list 1.0 [expr {log($kelvin / $t0)}] [expr {-(1.0 / $kelvin - 1.0 / $t0) / 8.617333262e-5}]]
    }
    lassign [leastSquares $basis $scaled] c0 xis ea
    set fit [dict create NF $nf TNF $tnf C0 $c0 XIS $xis EA $ea]
    set worst 0.0
    dict for {celsius points} $groups {
        foreach point $points {
            lassign $point current volts
            set error [expr {abs([diodeVbe $fit $current $celsius] - $volts)}]
            if {$error > $worst} {
                set worst $error
            }
        }
    }
    dict set fit residual $worst
    return $fit
}

# the diode law of a fit at a current and temperature
proc ::kragap::fit::diodeVbe {fit current celsius} {
    variable zero
    variable nominal
    set kelvin [expr {$celsius + $zero}]
    set t0 [expr {$nominal + $zero}]
    set nf [expr {[dict get $fit NF] * (1 + [dict get $fit TNF] * ($celsius - $nominal))}]
    set scaled [expr {[dict get $fit C0] + [dict get $fit XIS] * log($kelvin / $t0)
        - [dict get $fit EA] * (1.0 / $kelvin - 1.0 / $t0) / 8.617333262e-5}]
    expr {$nf * [thermal $celsius] * log($current) - [thermal $celsius] * $scaled}
}

# {celsius ohms} pairs: dict {R TC1 TC2} about 27 C, and the largest residual in ohms
proc ::kragap::fit::resistor {pairs} {
    variable nominal
    set basis {}
    set values {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "a resistor row needs temperature and resistance: '$pair'"
        }
        set delta [expr {[number [lindex $pair 0] temperature] - $nominal}]
        lappend basis [list 1.0 $delta [expr {$delta * $delta}]]
        lappend values [number [lindex $pair 1] resistance]
    }
    lassign [leastSquares $basis $values] r a b
    set fit [dict create R $r TC1 [expr {$a / $r}] TC2 [expr {$b / $r}]]
    set worst 0.0
    foreach pair $pairs {
        set error [expr {abs([resistorAt $fit [lindex $pair 0]] - [lindex $pair 1])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    dict set fit residual $worst
    return $fit
}

proc ::kragap::fit::resistorAt {fit celsius} {
    variable nominal
    set delta [expr {$celsius - $nominal}]
    expr {[dict get $fit R] * (1 + [dict get $fit TC1] * $delta + [dict get $fit TC2] * $delta * $delta)}
}

# two sweeps {celsius value} on one temperature grid: the largest |a - b| and where
proc ::kragap::fit::compare {first second} {
    if {[llength $first] < 2} {
        error "need two points or more to compare, got [llength $first]"
    }
    if {[llength $first] != [llength $second]} {
        error "[llength $first] points against [llength $second]"
    }
    set worst -1.0
    set where {}
    foreach a $first b $second {
        lassign $a ta va
        lassign $b tb vb
        if {abs([number $ta temperature] - [number $tb temperature]) > 1e-6} {
            error "temperatures $ta and $tb do not match"
        }
        set difference [expr {abs([number $va] - [number $vb])}]
        if {$difference > $worst} {
            set worst $difference
            set where $ta
        }
    }
    list $worst $where
}
