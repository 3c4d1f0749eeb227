kragap load steps on VREF with a reservoir
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param iload=10u
.param trise=20u
.param tfall=220u
.param tedge=100n
.options method=gear reltol=1e-4
.csparam trise={trise}
.csparam tfall={tfall}

vsupply supply 0 {vdd}

* a converter's reference pin drawing its average charge: iload switched on and
* off again, 100 ns edges, on top of the fixture's load
iload vref 0 dc 0 pwl(0 0 {trise} 0 {trise + tedge} {iload} {tfall} {iload} {tfall + tedge} 0)

* meas/post.tcl step reads step_ref.dat (edge starts, VREF and VA at the
* operating point) and step.dat (VREF against time), as for the supply steps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
echo "$&trise $&tfall $&vref_op $&va_op" > step_ref.dat
tran 50n 420u 0 0.5u
wrdata step.dat v(vref)
.endc
.end
