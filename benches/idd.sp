kragap supply current
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.options method=gear reltol=1e-4

* started from 0 V, mean taken over the last 50 us once settled
vsupply supply 0 pwl(0 0 10u {vdd})

* meas/post.tcl idd reads idd.dat: current in uA and the final VA
.control
set num_threads=1
tran 20n 200u 0 100n
linearize i(vsupply) v(xdut.va)
let idd = -mean(i(vsupply)[1500,2000]) * 1e6
let va_end = v(xdut.va)[2000]
echo "$&idd $&va_end" > idd.dat
.endc
.end
