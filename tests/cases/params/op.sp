kragap operating point
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}

* meas/post.tcl op reads op.dat: VREF, VTEMP and VA
.control
set num_threads=1
op
let vref_op = v(vref)
let vtemp_op = v(vtemp)
let va_op = v(xdut.va)
echo "$&vref_op $&vtemp_op $&va_op" > op.dat
.endc
.end
