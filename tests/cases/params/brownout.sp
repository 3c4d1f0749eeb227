kragap recovery from a supply brown-out
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.param tdrop=5u
.param tlow=2u
.param tedge=20n
.options method=gear reltol=1e-4
.csparam trise={tdrop + tedge + tlow}
.csparam tedge={tedge}
.csparam vdd_final={vdd}

* from the operating point the supply falls to 0 V in 20 ns, stays there for
* 2 us and comes back in 20 ns: a restart much faster than the ramp benches
vsupply supply 0 dc {vdd} pwl(0 {vdd} {tdrop} {vdd} {tdrop + tedge} 0 {tdrop + tedge + tlow} 0 {tdrop + 2 * tedge + tlow} {vdd})

* meas/post.tcl startup reads settle.dat and settle_ref.dat as for the ramp benches
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vref_op = v(vref)
let va_op = v(xdut.va)
echo "$&trise $&tedge $&vdd_final $&vref_op $&va_op" > settle_ref.dat
tran 10n 70u 0 20n
wrdata settle.dat v(vref)
.endc
.end
