kragap temperature sweep
.include kragap_fixture.spice
.include kit_tt.spice
.param vdd=3.3
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}

* meas/post.tcl temp reads temp.dat: temperature, VREF, VTEMP, VA. Both sweeps start from
* the operating point at 27 C and step out 1 C at a time, each point from the last, so a
* fallback first point would be carried along; post.tcl refuses a log that shows one.
* 27 C appears twice; the reader keeps one.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp 27 -40 -1
wrdata temp.dat v(vref) v(vtemp) v(xdut.va)
unset wr_vecnames
set appendwrite
dc temp 27 125 1
wrdata temp.dat v(vref) v(vtemp) v(xdut.va)
.endc
.end
