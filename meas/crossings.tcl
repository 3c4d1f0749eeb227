#!/usr/bin/env tclsh
# The crossing sweep as one table: a line a corner, a column a row of the
# specification, from signoff's values.csv of that run and the rows' limits. A figure that
# misses its limit is marked "miss", one within 10% of it (of the window, for a
# row with two limits) "near".
#   crossings.tcl SPECFOLDER CONFIG...

set here [file dirname [file normalize [info script]]]
package require csv

proc slurp {path} {
    if {![file readable $path]} {
        error "no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# min and max of every [[spec]] in the configuration files given
proc limits {files} {
    set result [dict create]
    foreach file $files {
        set name ""
        set inside 0
        foreach line [split [slurp $file] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                set inside [expr {$line eq {[[spec]]}}]
                set name ""
            } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set result $name {"" ""}
            } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*([-0-9.eE+]+)} $line -> key value]} {
                set index [expr {$key eq "max"}]
                dict set result $name [lreplace [dict get $result $name] $index $index $value]
            }
        }
    }
    return $result
}

# near: within 10% of a one-sided limit, or of the window of a two-sided one
proc verdict {value low high} {
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return miss
    }
    if {$low ne "" && $high ne ""} {
        set room [expr {0.1 * ($high - $low)}]
    } elseif {$low ne ""} {
        set room [expr {0.1 * abs($low)}]
    } else {
        set room [expr {0.1 * abs($high)}]
    }
    if {($low ne "" && $value < $low + $room) || ($high ne "" && $value > $high - $room)} {
        return near
    }
    return ""
}

set folder [lindex $argv 0]
if {[llength $argv] < 2} {
    puts stderr "usage: crossings.tcl SPECFOLDER CONFIG..."
    exit 2
}
if {[catch {
    set values [dict create]
    set rows {}
    set corners {}
    foreach line [lrange [split [string trim [slurp [file join $folder values.csv]]] \n] 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "values.csv: not a number '$value' for $row at $where"
        }
        if {$row ni $rows} {
            lappend rows $row
        }
        if {$where ni $corners} {
            lappend corners $where
        }
        dict set values $row $where $value
    }
    set bounds [limits [lrange $argv 1 end]]

    puts "| corner | [join $rows { | }] |"
    puts "|[string repeat ---| [expr {[llength $rows] + 1}]]"
    foreach corner $corners {
        set cells {}
        foreach row $rows {
            if {![dict exists $bounds $row]} {
                error "no limits for row $row"
            }
            lassign [dict get $bounds $row] low high
            if {![dict exists $values $row $corner]} {
                lappend cells ""
                continue
            }
            set value [dict get $values $row $corner]
            lappend cells [string trim "[format %.4g $value] [verdict $value $low $high]"]
        }
        puts "| $corner | [join $cells { | }] |"
    }
} message]} {
    puts stderr "crossings.tcl: $message"
    exit 1
}
