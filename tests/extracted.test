package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# LVS merges series resistors and compares their length to 1%, so one unit more or
# less in a string passes it; these cases count the units of the extracted core
proc devices {path} {
    if {![file readable $path]} {
        error "no netlist $path: run make extracted"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
        lappend result [list [lindex $plain end] [lrange $plain 0 end-1]]
    }
    return $result
}

# units of each model along the string from one net to another
proc string_units {devices from to} {
    set links [dict create]
    foreach device $devices {
        lassign $device model nodes
        if {$model ni {rppd rhigh}} {
            continue
        }
        lassign $nodes a b
        if {$a eq $b} {
            continue
        }
        dict lappend links $a [list $b $model]
        dict lappend links $b [list $a $model]
    }
    set units [dict create]
    set seen [list $from]
    set node $from
    while {$node ne $to} {
        set next ""
        foreach link [expr {[dict exists $links $node] ? [dict get $links $node] : {}}] {
            lassign $link other model
            if {$other ni $seen} {
                set next $other
                break
            }
        }
        if {$next eq ""} {
            error "no string from $from reaches $to"
        }
        dict incr units $model
        lappend seen $next
        set node $next
    }
    return [lsort -stride 2 $units]
}

proc npn_units {devices} {
    set units [dict create]
    foreach device $devices {
        lassign $device model nodes
        if {$model eq "npn13g2" && [lindex $nodes 0] eq [lindex $nodes 1] && [lindex $nodes 0] ne "vss"} {
            dict incr units [lindex $nodes 0]
        }
    }
    return [lsort -stride 2 $units]
}

set schematic [file join $root build netlist kragap_core.spice]
set extracted [file join $root build extracted kragap_core_selft.spice]

foreach {name from to} {r1 vb qb2 r2 vrefi qb3 r3 vtempi vss} {
    test extracted-$name "units from $from to $to as on the schematic" -body {
        set drawn [string_units [devices $extracted] $from $to]
        set drawn [expr {$drawn eq [string_units [devices $schematic] $from $to] ? "equal" : $drawn}]
    } -result equal
}

test extracted-npn {npn units on VA, QB2 and QB3 as on the schematic} -body {
    set drawn [npn_units [devices $extracted]]
    expr {$drawn eq [npn_units [devices $schematic]] ? "equal" : $drawn}
} -result equal

test extracted-npn-known {the schematic holds 24, 192 and 24 units} -body {
    npn_units [devices $schematic]
} -result {qb2 192 qb3 24 va 24}

test extracted-string-known {the schematic's R3 is 161 rppd units and one rhigh} -body {
    string_units [devices $schematic] vtempi vss
} -result {rhigh 1 rppd 161}

cleanupTests
