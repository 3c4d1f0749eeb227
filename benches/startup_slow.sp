kragap start-up, 1 ms supply ramp
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tramp=1m
.options method=gear reltol=1e-4
.param trecord=150u
.csparam tramp={tramp}
.csparam tstop={tramp + trecord}
.csparam vdd_final={vdd}

* the reference is the operating point at the final supply; the transient
* starts from 0 V, so every npn13G2 starts at zero current
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* meas/post.tcl startup reads settle.dat (VREF and VTEMP) and, in settle_ref.dat,
* the start and length of the ramp, the final supply, and VREF, VA and VTEMP at the
* operating point. The record runs trecord past the end of the ramp.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
let vtemp_op = v(vtemp)
echo "0 $&tramp $&vdd_final $&vref_op $&va_op $&vtemp_op" > settle_ref.dat
tran 100n $&tstop 0 200n
wrdata settle.dat v(vref) v(vtemp)
.endc
.end
