kragap supply steps inside the operating range
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vlow=2.7
.param vhigh=3.6
.param tedge=1u
.param trise=5u
.param tfall=45u
.options method=gear reltol=1e-4
.csparam trise={trise}
.csparam tfall={tfall}

* 2.7 to 3.6 V and back at every corner, both edges in one record, from the
* operating point at 2.7 V
vsupply supply 0 dc {vlow} pwl(0 {vlow} {trise} {vlow} {trise + tedge} {vhigh} {tfall} {vhigh} {tfall + tedge} {vlow})

* meas/post.tcl step reads step_ref.dat (edge starts, VREF and VA at the
* operating point) and step.dat (VREF against time)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
echo "$&trise $&tfall $&vref_op $&va_op" > step_ref.dat
tran 10n 85u 0 20n
wrdata step.dat v(vref)
.endc
.end
