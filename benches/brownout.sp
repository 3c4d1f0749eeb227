kragap recovery from a supply brown-out
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tdrop=5u
.param tlow=2u
.param tedge=20n
.param trecord=63u
.options method=gear reltol=1e-4
.csparam trise={tdrop + tedge + tlow}
.csparam tstop={tdrop + 2 * tedge + tlow + trecord}
.csparam tedge={tedge}
.csparam vdd_final={vdd}

* from the operating point the supply falls to 0 V in 20 ns, stays there for
* 2 us and comes back in 20 ns: a restart much faster than the ramp benches
vsupply supply 0 dc {vdd} pwl(0 {vdd} {tdrop} {vdd} {tdrop + tedge} 0 {tdrop + tedge + tlow} 0 {tdrop + 2 * tedge + tlow} {vdd})

* meas/post.tcl brownout reads settle.dat and settle_ref.dat as for the ramp benches,
* and in backflow.dat the supply source's current, positive where the part drives
* current back into the collapsing supply (a reservoir on VREF through the
* pull-up's drain-to-well junction)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
let vtemp_op = v(vtemp)
echo "$&trise $&tedge $&vdd_final $&vref_op $&va_op $&vtemp_op" > settle_ref.dat
tran 10n $&tstop 0 20n
wrdata settle.dat v(vref) v(vtemp)
wrdata backflow.dat i(vsupply)
.endc
.end
