set r2_units 152
set r3_units 161
set rhigh_length 7.5
if {![info exists gds_path]} {
    set gds_path build/layout/kragap_core.gds
}

# shapes
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc shape {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
}

# npn array
proc npn_array {x0 y0} {
    # rows from the top, D dummy, 1 Q1, 2 Q2, 3 Q3
    set map {
        DDDDDDDDDDDDDDDDDD
        D2322223222232222D
        D2221222212222122D
        D3222232222322223D
        D2212222122221222D
        D2222322223222212D
        D2122221222212222D
        D2223222232222322D
        D1222212222122221D
        D2232222322223222D
        D2222122221222212D
        D2122223222232222D
        D2221222212222122D
        D3222232222322223D
        D2212222122221222D
        D2222322223222232D
        DDDDDDDDDDDDDDDDDD
    }
    set rows [llength $map]
    set columns [string length [lindex $map 0]]

    # the substrate rings of neighbouring units coincide at this pitch
    set pitch_x 5.80
    set pitch_y 6.21

    # e1 e2 e3 are the emitter returns of Q1 Q2 Q3, joined to vss only at its terminal;
    # dummy emitters stay open, because a dummy with every terminal on vss keeps
    # ngspice's Newton iteration from converging
    set base_net {D VSS 1 VA 2 QB2 3 QB3}
    set emitter_net {D VSS 1 e1 2 e2 3 e3}
    set track {VA -1.23 e1 -0.82 e2 -0.41 e3 0 VSS 0.41 QB2 0.82 QB3 1.23}
    set terminal_gap {VA 7 QB2 8 VSS 9 QB3 10}

    if {[cellname list exists npn13G2] eq "0"} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    }

    # units
    set lowest {}
    for {set j 0} {$j < $rows} {incr j} {
        set row [lindex $map [expr {$rows - 1 - $j}]]
        set cy [expr {$y0 + 3.33 + $j * $pitch_y}]
        for {set i 0} {$i < $columns} {incr i} {
            set kind [string index $row $i]
            set cx [expr {$x0 + 3.35 + $i * $pitch_x}]
            getcell npn13G2 child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]

            # base strap to collector, then up to the strip on metal2
            rect metal1 [expr {$cx - 0.925}] [expr {$cy - 1.25}] [expr {$cx - 0.625}] [expr {$cy + 1.75}]
            cut via1 [expr {$cx - 0.775}] [expr {$cy + 1.595}]
            rect metal2 [expr {$cx - 1.38}] [expr {$cy + 1.45}] [expr {$cx + 1.38}] [expr {$cy + 1.74}]

            set base [dict get $base_net $kind]
            set emitter [dict get $emitter_net $kind]
            cut via2 [expr {$cx + [dict get $track $base]}] [expr {$cy + 1.595}]
            set nets [list $base]
            if {$kind ne "D"} {
                cut via2 [expr {$cx + [dict get $track $emitter]}] $cy
                lappend nets $emitter
            }
            foreach net $nets {
                if {![dict exists $lowest "$i $net"]} {
                    dict set lowest "$i $net" $cy
                }
            }
        }
    }

    # substrate ties
    # The kit cell's ring has no cuts, so cuts on the shared rings turn them into the ties.
    set left [expr {$x0 + 0.45}]
    set right [expr {$left + $columns * $pitch_x}]
    set bottom [expr {$y0 + 0.45}]
    set top [expr {$bottom + $rows * $pitch_y}]
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$bottom + $k * $pitch_y}]
        rect metal1 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
        for {set m 0} {$m <= 2 * $columns} {incr m} {
            cut psc [expr {$left + $m * $pitch_x / 2}] $y 0.08
        }
    }
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
        for {set m 1} {$m < 2 * $rows} {incr m 2} {
            cut psc $x [expr {$bottom + $m * $pitch_y / 2}] 0.08
        }
    }
    for {set i 0} {$i < $columns} {incr i} {
        cut via1 [expr {$left + ($i + 0.25) * $pitch_x}] $top
    }

    # collection bars above the top ring, vss bar over the top tie line
    set bar_y {}
    set extent {}
    foreach net {VSS e1 e2 e3 VA QB2 QB3} {
        dict set bar_y $net [expr {$top + 0.51 * [dict size $bar_y]}]
        dict set extent $net [list $right $left]
    }
    dict set extent VSS [list [expr {$left - 0.15}] [expr {$right + 0.15}]]

    # trunks on metal3, one per column and net
    dict for {key y1} $lowest {
        lassign $key i net
        set x [expr {$x0 + 3.35 + $i * $pitch_x + [dict get $track $net]}]
        set y [dict get $bar_y $net]
        rect metal3 [expr {$x - 0.1}] [expr {$y1 - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        cut via2 $x $y
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x - 0.1)}] [expr {max($high, $x + 0.1)}]]
    }

    # terminals on the top edge
    set edge [expr {$top + 3.6}]
    set terminals {}
    dict for {name gap} $terminal_gap {
        set x [expr {$left + $gap * $pitch_x}]
        set nets $name
        if {$name eq "VSS"} {
            set nets {VSS e1 e2 e3}
        }
        set y1 [expr {[dict get $bar_y [lindex $nets 0]] - 0.15}]
        set terminal [shape metal3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $edge]
        rect {*}$terminal
        foreach net $nets {
            set y [dict get $bar_y $net]
            cut via2 [expr {$x - 0.3}] $y
            cut via2 [expr {$x + 0.3}] $y
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x - 0.6)}] [expr {max($high, $x + 0.6)}]]
        }
        dict set terminals $name [list $terminal]
    }

    dict for {net span} $extent {
        set y [dict get $bar_y $net]
        rect metal2 [lindex $span 0] [expr {$y - 0.15}] [lindex $span 1] [expr {$y + 0.15}]
    }
    return $terminals
}

# resistor array

# metal3 line from a head pad to y, with its via stack
proc res_riser {x pad y} {
    rect metal2 [expr {$x - 0.25}] [expr {$pad - 0.25}] [expr {$x + 0.25}] [expr {$pad + 0.25}]
    rect metal3 [expr {$x - 0.5}] [expr {min($pad, $y) - 0.25}] [expr {$x + 0.5}] [expr {max($pad, $y) + 0.25}]
    cut via1 $x $pad
    cut via2 $x $pad
}

# head pad to a channel track: metal1 from a pad at the channel, metal3 from one inside the array
proc res_drop {x pad track inside} {
    if {$inside} {
        res_riser $x $pad $track
        cut via2 $x $track
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {min($pad, $track) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($pad, $track) + 0.15}]
        cut via1 $x $track
    }
}

proc res_track {xa xb y} {
    rect metal2 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.15}]
}

proc res_array {x0 y0 n2 n3 high_length} {
    set pitch 2.34
    set rowpitch 5.2
    set rows 10
    set pad 2.28
    set highpad [expr {$high_length / 2.0 + 0.28}]
    set unit [magic::gencell_makecell sg13g2::rppd w 2 l 4 bar 0 guard 0 vias 0]
    set high [magic::gencell_makecell sg13g2::rhigh w 1 l $high_length bar 0 guard 0 vias 0]

    # columns of each string
    # A string fills its first column from the top and its last from the bottom, with
    # full columns between. R3 takes the centre column, so it gets an odd number of them.
    foreach name {R1 R2 R3} count [list 20 $n2 $n3] parity {0 0 1} {
        set full [expr {($count - 1) / 10}]
        if {$full % 2 != $parity} {incr full -1}
        set rest [expr {$count - 10 * $full}]
        dict set first $name [expr {($rest + 1) / 2}]
        dict set last $name [expr {$rest / 2}]
        dict set width $name [expr {$full + 2}]
    }
    set columns [expr {[dict get $width R1] + [dict get $width R2] + [dict get $width R3]}]
    set centre [expr {($columns - 1) / 2}]

    # column order, mirrored about the centre
    # R1 sits at 1/sqrt(3) of the half width, where two columns see the same mean
    # of a quadratic gradient as the whole array.
    set owner [lrepeat $columns R3]
    set outer [expr {round(0.577 * $centre)}]
    set slots [expr {$centre - 1}]
    set share [expr {double([dict get $width R2]) / 2 / $slots}]
    set k 0
    for {set d 1} {$d <= $centre} {incr d} {
        if {$d == $outer} {
            set name R1
        } elseif {floor(($k + 1) * $share + 0.5) > floor($k * $share + 0.5)} {
            set name R2
            incr k
        } else {
            set name R3
            incr k
        }
        lset owner [expr {$centre - $d}] $name
        lset owner [expr {$centre + $d}] $name
    }

    # grid
    set xleft [expr {$x0 + 2.8}]
    set xhigh [expr {$xleft + ($columns + 1) * $pitch + 3.0}]
    set x1 [expr {$xhigh + 2.6}]
    set bottom [expr {$y0 + 3.85}]
    set ybase [expr {$bottom + $pad}]
    set top [expr {$ybase + ($rows - 1) * $rowpitch + $pad}]
    set y1 [expr {$top + 3.25}]
    foreach name {R1 R2 R3 RH} index {0 1 2 3} {
        dict set lower $name [expr {$bottom - 0.65 - 0.6 * $index}]
        dict set upper $name [expr {$top + 0.65 + 0.6 * $index}]
    }

    # units, dummy columns at both ends
    for {set c -1} {$c <= $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            getcell $unit child 0 0 parent [format %.3fum [expr {$xleft + ($c + 1) * $pitch}]] \
                [format %.3fum [expr {$ybase + $r * $rowpitch}]]
        }
    }
    getcell $high child 0 0 parent [format %.3fum $xhigh] [format %.3fum [expr {$bottom + $highpad}]]

    # path of each string through its columns
    set used [dict create]
    foreach name {R1 R2 R3} {
        set path {}
        set cols [lsearch -all $owner $name]
        foreach c $cols {
            if {$c == [lindex $cols 0]} {
                set dir down
                set span [list [expr {$rows - [dict get $first $name]}] [expr {$rows - 1}]]
            } elseif {$c == [lindex $cols end]} {
                set dir [expr {$dir eq "down" ? "up" : "down"}]
                set span [list 0 [expr {[dict get $last $name] - 1}]]
            } else {
                set dir [expr {$dir eq "down" ? "up" : "down"}]
                set span [list 0 [expr {$rows - 1}]]
            }
            set order {}
            for {set r [lindex $span 0]} {$r <= [lindex $span 1]} {incr r} {
                lappend order $r
                dict set used $c,$r 1
            }
            if {$dir eq "down"} {set order [lreverse $order]}
            foreach r $order {lappend path [list $c $r $dir]}
        }
        dict set paths $name $path
    }

    # head pads and straps
    dict for {name path} $paths {
        set previous {}
        foreach step $path {
            lassign $step c r dir
            set x [expr {$xleft + ($c + 1) * $pitch}]
            set y [expr {$ybase + $r * $rowpitch}]
            rect metal1 [expr {$x - 0.98}] [expr {$y + 2.15}] [expr {$x + 0.98}] [expr {$y + 2.41}]
            rect metal1 [expr {$x - 0.98}] [expr {$y - 2.41}] [expr {$x + 0.98}] [expr {$y - 2.15}]
            if {$previous ne {}} {
                lassign $previous pc pr pdir
                if {$pc == $c && abs($pr - $r) == 1} {
                    set yl [expr {$ybase + min($pr, $r) * $rowpitch}]
                    rect metal1 [expr {$x - 0.98}] [expr {$yl + 2.15}] [expr {$x + 0.98}] \
                        [expr {$yl + $rowpitch - 2.15}]
                } else {
                    # jump between columns in the channel that the last unit points to
                    set px [expr {$xleft + ($pc + 1) * $pitch}]
                    if {$pdir eq "up"} {
                        set track [dict get $upper $name]
                        set from [expr {$ybase + $pr * $rowpitch + $pad}]
                        set to [expr {$ybase + $r * $rowpitch + $pad}]
                        res_drop $px $from $track [expr {$pr != $rows - 1}]
                        res_drop $x $to $track [expr {$r != $rows - 1}]
                    } else {
                        set track [dict get $lower $name]
                        set from [expr {$ybase + $pr * $rowpitch - $pad}]
                        set to [expr {$ybase + $r * $rowpitch - $pad}]
                        res_drop $px $from $track [expr {$pr != 0}]
                        res_drop $x $to $track [expr {$r != 0}]
                    }
                    res_track $px $x $track
                }
            }
            set previous $step
        }
    }

    # substrate ring
    foreach {ax ay bx by} [list $x0 $y0 $x1 [expr {$y0 + 0.6}] $x0 [expr {$y1 - 0.6}] $x1 $y1 \
                               $x0 $y0 [expr {$x0 + 0.6}] $y1 [expr {$x1 - 0.6}] $y0 $x1 $y1] {
        rect psd $ax $ay $bx $by
        rect metal1 $ax $ay $bx $by
        rect psc [expr {$ax + 0.15}] [expr {$ay + 0.15}] [expr {$bx - 0.15}] [expr {$by - 0.15}]
    }

    # dummies, each run shorted by metal1 and tied to the ring at its end
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$xleft + ($c + 1) * $pitch}]
        set start -1
        for {set r 0} {$r <= $rows} {incr r} {
            set dummy [expr {$r < $rows && ![dict exists $used $c,$r]}]
            if {$dummy && $start < 0} {set start $r}
            if {!$dummy && $start >= 0} {
                set ya [expr {$start == 0 ? $y0 + 0.3 : $ybase + $start * $rowpitch - 2.41}]
                set yb [expr {$r == $rows ? $y1 - 0.3 : $ybase + ($r - 1) * $rowpitch + 2.41}]
                rect metal1 [expr {$x - 0.98}] $ya [expr {$x + 0.98}] $yb
                set start -1
            }
        }
    }

    # terminals
    set terminals [dict create]
    foreach name {R1 R2 R3} net {VB VREFI VTEMPI} {
        lassign [lindex [dict get $paths $name] 0] c r
        set x [expr {$xleft + ($c + 1) * $pitch}]
        res_riser $x [expr {$ybase + $r * $rowpitch + $pad}] [expr {$y1 - 0.25}]
        dict set terminals $net [list [shape metal3 [expr {$x - 0.5}] [expr {$y1 - 1}] [expr {$x + 0.5}] $y1]]
    }
    foreach name {R1 R2 R3} net {QB2 QB3 RH} {
        lassign [lindex [dict get $paths $name] end] c r dir
        set x [expr {$xleft + ($c + 1) * $pitch}]
        set y [expr {$ybase + $r * $rowpitch + ($dir eq "up" ? $pad : -$pad)}]
        if {$net ne "RH"} {
            res_riser $x $y [expr {$y0 + 0.25}]
            dict set terminals $net [list [shape metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1}]]]
        } else {
            set track [dict get $lower RH]
            res_drop $x $y $track [expr {$dir eq "up" || $r != 0}]
            res_drop $xhigh $bottom $track 0
            res_track $x $xhigh $track
        }
    }

    # rhigh to the ring
    set y [expr {$bottom + 2 * $highpad}]
    rect metal1 [expr {$xhigh - 0.47}] [expr {$y - 0.13}] [expr {$x1 - 0.3}] [expr {$y + 0.13}]
    rect metal1 [expr {$xhigh - 0.47}] [expr {$bottom - 0.13}] [expr {$xhigh + 0.47}] [expr {$bottom + 0.13}]

    # vss on the bottom ring at the centre column
    set x [expr {$xleft + ($centre + 1) * $pitch}]
    res_riser $x [expr {$y0 + 0.3}] [expr {$y0 + 0.3}]
    set terminal [shape metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y0 + 1}]]
    rect {*}$terminal
    dict set terminals VSS [list $terminal]
    return $terminals
}

# pmos row
proc pmos_row {x0 y0} {
    set devices {DUMMY MP1 MP2 MP3 MP4 MPB MPB MP4 MP3 MP2 MP1 DUMMY}
    set drains {MP1 VA MP2 VB MP3 VREFI MP4 VTEMPI MPB IPTAT}
    set tracks {VA 1 VB 2 VREFI 3 VTEMPI 4 IPTAT 5}
    set stubs {VA -9 VB -6 VREFI -3 PG 0 VTEMPI 3 IPTAT 6}

    # halves 0.21 um of Activ apart (a half is 30.3 by 5.24 um, Activ inset 0.62)
    set pitch 29.27
    set cell 30.3
    set fingers {7.96 22.34}

    set left [expr {$x0 + 1.6}]
    set right [expr {$left + 11 * $pitch + $cell}]
    set x1 [expr {$right + 1.6}]
    set middle [expr {($x0 + $x1) / 2.0}]
    set base [expr {$y0 + 4.5}]
    set y1 [expr {$base + 8.07}]
    foreach {net rank} $tracks {
        dict set track $net [expr {$base - 0.7 * $rank}]
    }
    set places {}

    # Gates are contacted at the top only (botc 0). With both contacts the gate strips pass
    # 0.2 um from the drain and source strips, too close to bring those out on Metal1 or Metal2.
    for {set index 0} {$index < 12} {incr index} {
        set device [lindex $devices $index]
        set x [expr {$left + $index * $pitch}]
        box values {*}[lmap value [list $x $base $x $base] {format %.3fum $value}]
        magic::gencell sg13g2::sg13_hv_pmos ${device}_$index w 4 l 14 nf 2 botc 0

        foreach source {0.67 29.43} {
            rect metal2 [expr {$x + $source}] $base [expr {$x + $source + 0.2}] [expr {$base + 0.7}]
        }
        if {$device eq "DUMMY"} {
            rect metal2 [expr {$x + 15.05}] $base [expr {$x + 15.25}] [expr {$base + 0.7}]
            foreach finger $fingers {
                rect metal1 [expr {$x + $finger - 0.15}] [expr {$base + 4.8}] \
                    [expr {$x + $finger + 0.15}] [expr {$base + 6.5}]
            }
            continue
        }
        set net [dict get $drains $device]
        set y [dict get $track $net]
        # every drop runs to the lowest track, so each half carries the same metal1
        rect metal1 [expr {$x + 15.0}] [expr {$base - 3.5}] [expr {$x + 15.3}] [expr {$base + 0.75}]
        rect via1 [expr {$x + 15.05}] [expr {$y + 0.05}] [expr {$x + 15.25}] [expr {$y + 0.25}]
        dict lappend places $net $x
        foreach finger $fingers {
            rect metal2 [expr {$x + $finger - 0.15}] [expr {$base + 4.9}] \
                [expr {$x + $finger + 0.15}] [expr {$base + 5.3}]
        }
    }

    # drain tracks
    dict for {net spots} $places {
        set y [dict get $track $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$spots] + 15.0}] $y \
            [expr {[tcl::mathfunc::max {*}$spots] + 15.3}] [expr {$y + 0.3}]
    }

    # gate bus
    rect metal2 [expr {$left + $pitch + 1.07}] [expr {$base + 5.25}] \
        [expr {$left + 10 * $pitch + 29.23}] [expr {$base + 5.55}]

    # source track, end straps and ntap strip
    rect metal2 [expr {$x0 + 1.0}] $base [expr {$right + 0.6}] [expr {$base + 0.3}]
    foreach strap [list [expr {$x0 + 1.0}] [expr {$right + 0.3}]] {
        rect metal2 $strap $base [expr {$strap + 0.3}] [expr {$base + 6.5}]
        rect via1 [expr {$strap + 0.05}] [expr {$base + 6.25}] [expr {$strap + 0.25}] [expr {$base + 6.45}]
    }
    # The ntap sits 0.97 um clear of the devices' ThickGateOx. Magic writes that layer cell by
    # cell and bridges no gap between cells, and TGO.e refuses gaps under 0.86 um.
    rect nwell $left $base $right [expr {$base + 7.19}]
    rect metal1 [expr {$x0 + 1.0}] [expr {$base + 6.2}] [expr {$right + 0.6}] [expr {$base + 6.5}]
    tap hvnsd hvnsc [expr {$left + 0.69}] [expr {$base + 6.2}] [expr {$right - 0.69}] [expr {$base + 6.5}]

    # substrate ring
    lassign [list [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]] west south east north
    tap psd psc $west $south $east [expr {$south + 0.3}]
    tap psd psc $west [expr {$north - 0.3}] $east $north
    tap psd psc $west $south [expr {$west + 0.3}] $north
    tap psd psc [expr {$east - 0.3}] $south $east $north

    # terminals
    set terminals {}
    dict for {net offset} $stubs {
        set x [expr {$middle + $offset}]
        if {$net eq "PG"} {
            set y [expr {$base + 5.25}]
        } else {
            set y [dict get $track $net]
        }
        rect via2 [expr {$x - 0.45}] [expr {$y + 0.05}] [expr {$x + 0.45}] [expr {$y + 0.25}]
        dict set terminals $net [list [shape metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$y + 0.3}]]]
    }

    rect metal2 [expr {$middle - 0.5}] [expr {$base + 6.1}] [expr {$middle + 0.5}] [expr {$base + 6.6}]
    foreach layer {via1 via2} {
        rect $layer [expr {$middle - 0.45}] [expr {$base + 6.25}] [expr {$middle + 0.45}] [expr {$base + 6.45}]
    }
    dict set terminals VDD [list [shape metal3 [expr {$middle - 0.5}] [expr {$base + 6.1}] [expr {$middle + 0.5}] $y1]]

    rect metal2 [expr {$x0 + 2.0}] [expr {$y0 + 0.1}] [expr {$x0 + 3.0}] [expr {$y0 + 0.4}]
    foreach layer {via1 via2} {
        rect $layer [expr {$x0 + 2.05}] [expr {$y0 + 0.15}] [expr {$x0 + 2.95}] [expr {$y0 + 0.35}]
    }
    dict set terminals VSS [list [shape metal3 [expr {$x0 + 2.0}] $y0 [expr {$x0 + 3.0}] [expr {$y0 + 1.0}]]]

    dict for {net shapes} $terminals {
        rect {*}[lindex $shapes 0]
    }
    return $terminals
}

# routing
proc centre {terminals net} {
    lassign [lindex [dict get $terminals $net] 0] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc vertical {x ya yb} {
    rect metal3 [expr {$x - 0.18}] [expr {min($ya, $yb) - 0.18}] [expr {$x + 0.18}] [expr {max($ya, $yb) + 0.18}]
}

proc horizontal {y xa xb} {
    rect metal4 [expr {min($xa, $xb) - 0.18}] [expr {$y - 0.18}] [expr {max($xa, $xb) + 0.18}] [expr {$y + 0.18}]
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

drc off
load kragap_core

# floorplan
# The arrays are aligned on the pmos row centre through the vss star point, so the star
# joins the resistor array's vss on one straight metal3 line. The vss terminal lies 52.65 um
# into the npn array and 44.92 um into the resistor array (35 unit columns).
set axis 177.735
set npn [npn_array [expr {$axis - 52.65}] 0]
set npn_top [lindex [dict get $npn VA] 0 4]
set gap [dict create]
foreach net {VA QB2 QB3 VSS} {
    dict set gap $net [expr {$npn_top + 1.0 + [dict size $gap]}]
}

set res_left [expr {$axis - 44.92}]
set res_y [expr {$npn_top + 5.0}]
set res [res_array $res_left $res_y $r2_units $r3_units $rhigh_length]
set res_top [lindex [dict get $res VB] 0 4]
set channel [dict create]
foreach net {VTEMPI VREFI VB VA IPTAT PG} {
    dict set channel $net [expr {$res_top + 1.5 + 2.8 * [dict size $channel]}]
}

set pmos_y [expr {[dict get $channel PG] + 1.5}]
set pmos [pmos_row 0 $pmos_y]
set pmos_top [lindex [dict get $pmos VDD] 0 4]

# npn to resistor array
vertical $axis $npn_top $res_y
foreach net {QB2 QB3} {
    set y [dict get $gap $net]
    set from [centre $npn $net]
    set to [centre $res $net]
    vertical $from $npn_top $y
    vertical $to $y $res_y
    horizontal $y $from $to
    cut via3 $from $y
    cut via3 $to $y
}

# va up the left side of the resistor array
set va_x [expr {$res_left - 2.0}]
set y [dict get $gap VA]
vertical [centre $npn VA] $npn_top $y
vertical $va_x $y [dict get $channel VA]
horizontal $y [centre $npn VA] $va_x
cut via3 [centre $npn VA] $y
cut via3 $va_x $y
cut via3 $va_x [dict get $channel VA]

# channel under the pmos row, every track out to the left edge
dict for {net y} $channel {
    set x [centre $pmos $net]
    vertical $x $y $pmos_y
    horizontal $y 0.18 $x
    cut via3 $x $y
    if {[dict exists $res $net]} {
        set x [centre $res $net]
        vertical $x $res_top $y
        cut via3 $x $y
    }
    pin $net metal4 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
}

# vss from the star point to the left edge and the pmos row
set y [dict get $gap VSS]
set x [centre $pmos VSS]
horizontal $y 0.18 $axis
vertical $x $y $pmos_y
cut via3 $axis $y
cut via3 $x $y
pin VSS metal4 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]

pin VDD metal3 [expr {$axis - 1.0}] [expr {$pmos_top - 2.0}] [expr {$axis + 1.0}] $pmos_top

select top cell
puts "kragap_core box [box values]"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
