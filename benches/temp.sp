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
.param tend=125
.csparam tstart={tstart}
.csparam tend={tend}

vsupply supply 0 {vdd}

* meas/post.tcl temp reads temp.dat: temperature, VREF, VTEMP, VA. Both sweeps start
* from the operating point at tstart, which meas/seeded.tcl sets to the corner's
* temperature or 100 C, whichever is lower, and step out 1 C at a time, each point
* from the last, down to -40 C and up to tend. A first point reached by stepping or
* by the transient fallback would be carried along, so post.tcl refuses a log that
* shows either. tstart appears twice; the reader keeps one. meas/seeded.tcl solves
* -40 and 125 C again alone where the sweep does not start there, and post.tcl
* compares them with the sweep. A sweep stopped at 110 C and closed by the point
* solved alone missed VREF's lowest point at tt (9.44 against 9.53 ppm/C), so the
* sweep runs on to 125 C, where Newton's method is weakest.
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
