kragap start-up, 10 us supply ramp
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tramp=10u
.options method=gear reltol=1e-4
.csparam tramp={tramp}
.csparam vdd_final={vdd}

* the reference is the operating point at the final supply; the transient
* starts from 0 V, so every npn13G2 starts at zero current
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* meas/post.tcl startup reads settle.dat and, in settle_ref.dat, the start and
* length of the ramp, the final supply, and VREF and VA at the operating point
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
echo "0 $&tramp $&vdd_final $&vref_op $&va_op" > settle_ref.dat
tran 20n 150u 0 50n
wrdata settle.dat v(vref)
.endc
.end
