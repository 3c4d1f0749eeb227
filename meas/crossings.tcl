#!/usr/bin/env tclsh
# The crossing sweep as one table: a line a corner, a column a row of the
# specification, from signoff's values.csv of that run and the rows' limits. A figure that
# misses its limit is marked "miss", one within 10% of it (of the window, for a
# row with two limits) "near". Every row and corner of the sweep's configuration
# gets a cell; one without a figure reads "no value" and fails the table.
#   crossings.tcl SPECFOLDER SWEEPCONFIG CONFIG...

set here [file dirname [file normalize [info script]]]
package require csv

source [file join $here kragap_meas.tcl]

proc slurp {path} {
    ::kragap::meas::ReadText $path file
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

# names of every [[spec]] and [[corner]] of a configuration
proc names {file} {
    set result [dict create spec {} corner {}]
    set kind ""
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> block]} {
            set kind $block
        } elseif {[string index $line 0] eq "\["} {
            set kind ""
        } elseif {$kind in {spec corner} && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            dict lappend result $kind $value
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
if {[llength $argv] < 3} {
    puts stderr "usage: crossings.tcl SPECFOLDER SWEEPCONFIG CONFIG..."
    exit 2
}
if {[catch {
    set values [dict create]
    foreach line [lrange [split [string trim [slurp [file join $folder values.csv]]] \n] 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "values.csv: not a number '$value' for $row at $where"
        }
        dict set values $row $where $value
    }
    set sweep [names [lindex $argv 1]]
    set rows [dict get $sweep spec]
    set corners [dict get $sweep corner]
    if {[llength $rows] == 0 || [llength $corners] == 0} {
        error "[lindex $argv 1] names no \[\[spec\]\] or no \[\[corner\]\]"
    }
    set bounds [limits [lrange $argv 2 end]]
    set gaps 0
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
                lappend cells "no value"
                incr gaps
                continue
            }
            set value [dict get $values $row $corner]
            lappend cells [string trim "[format %.4g $value] [verdict $value $low $high]"]
        }
        puts "| $corner | [join $cells { | }] |"
    }
    if {$gaps > 0} {
        error "$gaps cells have no value"
    }
} message]} {
    puts stderr "crossings.tcl: $message"
    exit 1
}
