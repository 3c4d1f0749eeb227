kragap line regulation
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.options method=gear reltol=1e-4

* from the operating point at the corner's supply, VDD moves to 2.7 V and is held,
* then ramps to 3.6 V in 100 us and is held again. A DC sweep of the supply loses
* Newton's method between points at slow_cold, and a transient does not; the ramps
* are slow against the loop, which settles in a few microseconds.
vsupply supply 0 pwl(0 {vdd} 20u {vdd} 50u 2.7 200u 2.7 300u 3.6 500u 3.6)

* meas/post.tcl line reads line.dat: VREF and VA at 2.7 V and at 3.6 V, then VTEMP at
* both, which model/bench.tcl reads too
.control
set num_threads=1
tran 0.5u 500u 0 0.5u
linearize v(vref) v(xdut.va) v(vtemp)
* on a 0.5 us grid, index 400 is 200 us and index 1000 is 500 us
let low = v(vref)[400]
let high = v(vref)[1000]
let va_low = v(xdut.va)[400]
let va_high = v(xdut.va)[1000]
let vtemp_low = v(vtemp)[400]
let vtemp_high = v(vtemp)[1000]
echo "$&low $&high $&va_low $&va_high $&vtemp_low $&vtemp_high" > line.dat
.endc
.end
