#!/usr/bin/env tclsh
# Signoff's extraction of kragap_core with selft=0 added to every npn13G2, as the
# schematic has it. The extraction keeps only nx, so the kit's default selft=1
# would come back, and self-heating stalls the solver at zero current and in the cold.
#   selft.tcl EXTRACTED OUT

lassign $argv source target
if {[llength $argv] != 2 || ![file readable $source]} {
    puts stderr "usage: selft.tcl EXTRACTED OUT (no readable $source)"
    exit 2
}
set channel [open $source r]
set text [read $channel]
close $channel

set lines {}
set count 0
foreach line [split $text \n] {
    if {[regexp -nocase {^x\S*\s.*\snpn13g2(\s|$)} $line]} {
        if {[regexp -nocase {\sselft=} $line]} {
            puts stderr "selft.tcl: $source already sets selft: $line"
            exit 1
        }
        regsub -nocase {\snpn13g2(\s|$)} $line { npn13G2 selft=0\1} line
        incr count
    }
    lappend lines $line
}
if {$count == 0} {
    puts stderr "selft.tcl: no npn13G2 in $source"
    exit 1
}
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "selft.tcl: selft=0 on $count npn13G2 instances"
