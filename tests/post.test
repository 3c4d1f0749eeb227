package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# post.tcl as signoff runs it: output and exit code
proc post {command folder} {
    set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    set code [catch {exec tclsh [file join $::root meas post.tcl] $command 2>@1} output options]
    unset ::env(SIGNOFF_DIR)
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string trim $output]
}

test post-temp-known {three-point sweep: 10 mV box about 1.005 V, bent VTEMP} -body {
    lassign [post temp temp_known] code output
    list $code $output
} -result {0 {vref_tc_ppm = 60.3045
vtemp_nonlin_pct = 0.08876}}

test post-temp-pieces {the bench's two sweeps out from 27 C give the same figures as one} -body {
    lassign [post temp temp_pieces] code output
    list $code $output
} -result {0 {vref_tc_ppm = 60.3045
vtemp_nonlin_pct = 0.08876}}

test post-temp-half {a sweep that stops at 27 C fails rather than judging half the range} -body {
    lassign [post temp temp_half] code output
    list $code [string match {*not -40 to 125 C*} $output]
} -result {1 1}

test post-temp-garbled {a nan in the sweep fails} -body {
    lassign [post temp temp_garbled] code output
    list $code [string match {*not a number*} $output]
} -result {1 1}

test post-temp-missing {no sweep written fails} -body {
    lassign [post temp temp_missing] code output
    list $code [string match {*no table*} $output]
} -result {1 1}

test post-settle-at-2v7 {the supply ends exactly at 2.7 V, so t0 is the end of the ramp} -body {
    lassign [post startup settle_ends_at_2v7] code output
    list $code $output
} -result {0 {settle_us = 12.8000
settle_start_us = 1012.8000
valid_vdd_v = 2.7000
overshoot_pct = 0.000
vtemp_over_mv = 0.000}}

test post-settle-early {VREF within 1% at 0.598 ms of a 1 ms ramp to 3.3 V: 0 us after 2.7 V, valid from 1.974 V} -body {
    lassign [post startup settle_early] code output
    list $code $output
} -result {0 {settle_us = 0.0000
settle_start_us = 598.0741
valid_vdd_v = 1.9736
overshoot_pct = 0.000
vtemp_over_mv = 0.000}}

test post-settle-flat-zero {a reference that never starts reads as long as its record, past every settle row} -body {
    lassign [post startup settle_flat_zero] code output
    list $code $output
} -result {0 {settle_us = 141.8182
settle_start_us = 150.0000
valid_vdd_v = 3.3000
overshoot_pct = 0.000
vtemp_over_mv = 0.000}}

test post-settle-plateau {a core stuck at 0.6 V reads as long as its record} -body {
    lassign [post startup settle_plateau] code output
    list $code $output
} -result {0 {settle_us = 141.8182
settle_start_us = 150.0000
valid_vdd_v = 3.3000
overshoot_pct = 0.000
vtemp_over_mv = 0.000}}

test post-settle-short {an unsettled record that ends 31.8 us past t0 cannot show a miss, so it fails} -body {
    lassign [post startup settle_short] code output
    list $code [string match {*never settled*runs only 31.8 us past t0*} $output]
} -result {1 1}

test post-loop-known {three loops, one unwrapped a turn up} -body {
    lassign [post loop loop_known] code output
    list $code $output
} -result {0 {core_pm_deg = 60.000
vref_buf_pm_deg = 45.000
vtemp_buf_pm_deg = 35.000}}

test post-op-known {operating point of a conducting core} -body {
    lassign [post op op_known] code output
    list $code $output
} -result {0 {vref_v = 1.041200
vtemp_v = 0.503100}}

test post-op-zero-current {a core with VA near 0 V sits in its zero-current state} -body {
    lassign [post op op_zero_current] code output
    list $code [string match {*zero-current state*} $output]
} -result {1 1}

test post-op-fallback {an operating point that fell back to a transient one is refused} -body {
    lassign [post op op_fallback] code output
    list $code [string match {*fell back to a transient one*} $output]
} -result {1 1}

test post-op-stepped-held {a stepped operating point that Newton's method holds within 1 uV counts} -body {
    lassign [post op op_stepped_held] code output
    list $code $output
} -result {0 {vref_v = 1.041200
vtemp_v = 0.503100}}

test post-op-stepped-moved {a stepped operating point that Newton's method leaves by 32 uV is refused} -body {
    lassign [post op op_stepped_moved] code output
    list $code [string match {*reached by stepping*moved v(xdut.pg) by 3.2e-05 V*} $output]
} -result {1 1}

test post-op-stepped-unchecked {a stepped operating point with no Newton check fails} -body {
    lassign [post op op_stepped_unchecked] code output
    list $code [string match {*no Newton check*} $output]
} -result {1 1}

test post-temp-stepped-start {a sweep whose first point needed stepping is refused} -body {
    lassign [post temp temp_stepped_start] code output
    list $code [string match {*first point needed gmin or source stepping*} $output]
} -result {1 1}

test post-temp-stepped-later {a sweep stepped near its hot end, its first point by Newton's method, gives its figures} -body {
    lassign [post temp temp_stepped_later] code output
    list $code $output
} -result {0 {vref_tc_ppm = 60.3045
vtemp_nonlin_pct = 0.08876}}

test post-temp-first-missing {a sweep whose first point was not solved alone fails} -body {
    lassign [post temp temp_first_missing] code output
    list $code [string match {*no simulator log*first.log*} $output]
} -result {1 1}

test post-temp-alone-closes {a sweep that stops at 110 C is closed by the point solved alone at 125 C} -body {
    lassign [post temp temp_alone_closes] code output
    list $code $output
} -result {0 {vref_tc_ppm = 60.3045
vtemp_nonlin_pct = 1.21149}}

test post-temp-alone-held {a stepped 125 C point that Newton's method holds gives the figures of the plain one} -body {
    lassign [post temp temp_alone_held] code output
    list $code $output
} -result {0 {vref_tc_ppm = 60.3045
vtemp_nonlin_pct = 0.08876}}

test post-temp-alone-moved {a stepped 125 C point that Newton's method leaves by 2.1 uV is refused} -body {
    lassign [post temp temp_alone_moved] code output
    list $code [string match {*alone_125.log*moved v(xdut.xcore.vbe2) by 2.1e-06 V*} $output]
} -result {1 1}

test post-temp-alone-unchecked {a stepped 125 C point with no Newton check fails} -body {
    lassign [post temp temp_alone_unchecked] code output
    list $code [string match {*no Newton check*alone_125.newton.dat*} $output]
} -result {1 1}

test post-temp-alone-check-garbled {a Newton check that reads nan fails} -body {
    lassign [post temp temp_alone_check_garbled] code output
    list $code [string match {*not a move and a node*} $output]
} -result {1 1}

test post-op-no-log {a run with no simulator log fails} -body {
    lassign [post op op_missing_log] code output
    list $code [string match {*no simulator log*} $output]
} -result {1 1}

test post-temp-zero-current {one point of the sweep in the zero-current state fails the sweep} -body {
    lassign [post temp temp_zero_current] code output
    list $code [string match {*zero-current state*} $output]
} -result {1 1}

test post-line-known {90 uV over the 0.9 V step is 0.1 mV/V, whichever way it moves} -body {
    lassign [post line line_known] code output
    list $code $output
} -result {0 {vref_line_mv_v = 0.10000
vtemp_line_mv_v = 0.10000}}

test post-psrr-known {both frequencies as the bench wrote them} -body {
    lassign [post psrr psrr_known] code output
    list $code $output
} -result {0 {psrr_1k_db = 57.400
psrr_100k_db = 17.300
vtemp_psrr_1k_db = 61.200
vtemp_psrr_100k_db = 23.900}}

test post-psrr-stepped {a stepped operating point of an AC bench: the larger move of its check, 9.153 uV, is printed} -body {
    lassign [post psrr psrr_stepped] code output
    list $code $output
} -result {0 {stepped_move_uv = 9.1530
psrr_1k_db = 57.400
psrr_100k_db = 17.300
vtemp_psrr_1k_db = 61.200
vtemp_psrr_100k_db = 23.900}}

test post-idd-known {current as the bench wrote it} -body {
    lassign [post idd idd_known] code output
    list $code $output
} -result {0 {idd_ua = 251.500}}

test post-brownout-known {t0 is where the returning supply passes 2.7 V, after the drop} -body {
    lassign [post brownout brownout_known] code output
    list $code $output
} -result {0 {settle_us = 3.7236
settle_start_us = 3.7400
valid_vdd_v = 3.3000
overshoot_pct = 0.000
vtemp_over_mv = 0.000
backflow_ma = 2.5000}}

test post-brownout-no-backflow {a brown-out record without the supply current fails} -body {
    lassign [post brownout brownout_no_backflow] code output
    list $code [string match {*no table*backflow.dat*} $output]
} -result {1 1}

test post-settle-vtemp-garbled {a nan in VTEMP's record fails} -body {
    lassign [post startup settle_vtemp_garbled] code output
    list $code [string match {*not a number*} $output]
} -result {1 1}

test post-noise-known {flat 10 and 20 nV/sqrt(Hz): rms is the density times the root of the band} -body {
    lassign [post noise noise_known] code output
    list $code $output
} -result {0 {vref_noise_1k_nv = 10.00
vref_noise_01_10_uv = 0.0315
vref_noise_10_100k_uv = 3.1621
vtemp_noise_1k_nv = 20.00
vtemp_noise_01_10_uv = 0.0629
vtemp_noise_10_100k_uv = 6.3242}}

test post-noise-short {a VTEMP spectrum that stops at 1 kHz fails, and no figure is printed} -body {
    lassign [post noise noise_short] code output
    list $code [string match {*not 0.1 Hz to 100 kHz*} $output] [string match {*vref_noise*} $output]
} -result {1 1 0}

test post-unknown-command {a bench name that post.tcl does not know} -body {
    lassign [post gain temp_known] code output
    set code
} -result 2

cleanupTests

test post-startup-overshoot {a 10% peak above the operating point after the ramp, and VTEMP 49.12 mV above its own} -body {
    lassign [post startup startup_overshoot] code output
    list $code $output
} -result {0 {settle_us = 82.4000
settle_start_us = 1082.4000
valid_vdd_v = 2.7000
overshoot_pct = 10.000
vtemp_over_mv = 49.120}}

# supply steps
test post-step-known {the falling edge is the worse: 30 mV and 3 us} -body {
    lassign [post step step_known] code output
    list $code $output
} -result {0 {step_peak_mv = 30.0000
step_recovery_us = 3.0000}}

test post-step-reversed {the rising edge is the worse: 30 mV and 4 us} -body {
    lassign [post step step_reversed] code output
    list $code $output
} -result {0 {step_peak_mv = 30.0000
step_recovery_us = 4.0000}}

test post-step-never {a reference that stays 50 mV low after the falling edge fails} -body {
    lassign [post step step_never] code output
    list $code [string match {*never recovered*} $output]
} -result {1 1}

test post-step-garbled {a nan in the record fails} -body {
    lassign [post step step_garbled] code output
    list $code [string match {*not a number*} $output]
} -result {1 1}

test post-step-missing {no record written fails} -body {
    lassign [post step step_missing] code output
    list $code [string match {*no table*} $output]
} -result {1 1}

test post-step-zero-current {a core in its zero-current state fails} -body {
    lassign [post step step_zero_current] code output
    list $code [string match {*zero-current*} $output]
} -result {1 1}

# the sweep's ends against the same points solved alone
test post-temp-alone-vtemp {VTEMP 0.2 mV off the point solved alone at -40 C fails} -body {
    lassign [post temp temp_alone_differs] code output
    list $code [string match {*VTEMP at -40 C*solved alone*} $output]
} -result {1 1}

test post-temp-alone-vref {VREF 0.15 mV off the point solved alone at 125 C fails} -body {
    lassign [post temp temp_alone_vref] code output
    list $code [string match {*VREF at 125 C*solved alone*} $output]
} -result {1 1}

test post-temp-alone-missing {no points solved alone fails} -body {
    lassign [post temp temp_alone_missing] code output
    list $code [string match {*no table*temp_alone.dat*} $output]
} -result {1 1}
