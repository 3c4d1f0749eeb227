kragap temperature sweep
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tstart=27
* the sweep steps from point to point, and at reltol=1e-4 its points lagged the
* circuit by up to 0.2 mV in VTEMP (doc/failures.rst)
.options method=gear reltol=1e-5
.param tend=110
.csparam tstart={tstart}
.csparam tend={tend}

vsupply supply 0 {vdd}

* meas/post.tcl temp reads temp.dat: temperature, VREF, VTEMP, VA. Both sweeps start
* from the operating point at tstart, which meas/seeded.tcl sets to the corner's
* temperature or 100 C, whichever is lower, and step out 1 C at a time, each point
* from the last, down to -40 C and up to tend. Above 110 C the kit's npn13G2 lets
* Newton's method fail, and a sweep continued there fell back to a transient
* operating point in some samples, so the sweep stops at 110 C and meas/seeded.tcl
* solves 125 C alone, which closes the range. A first point reached by stepping or
* by the transient fallback would be carried along, so post.tcl refuses a log that
* shows either. tstart appears twice; the reader keeps one. -40 C is solved alone
* as well where the sweep does not start there, and post.tcl compares it with the
* sweep.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc temp $&tstart -40 -1
wrdata temp.dat v(vref) v(vtemp) v(xdut.va)
unset wr_vecnames
set appendwrite
dc temp $&tstart $&tend 1
wrdata temp.dat v(vref) v(vtemp) v(xdut.va)
.endc
.end
