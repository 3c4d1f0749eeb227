kragap_core mirror for the model: branch currents at the drain voltages of the loop
.include kit_tt.spice
.include kragap_cells.spice
.include levels.spice
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-12 itl2=200

* the core's mirror, one device pair a branch as drawn (MP1 to MP4 and MPB); the
* branch loads sit inside kragap_core, so the pairs are placed here on their own.
* levels.spice, written by model/bench.tcl from the first fit, holds against
* temperature: lva (VA and VB), lvrefi, lvtempi, lcurrent (the branch current in
* uA) and lpg (a start for PG). An ideal loop sets PG so that the VA pair carries
* lcurrent; the other pairs show what their drain voltages make of that gate voltage.
vdd vdd 0 {vdd}
xmp1 va pg vdd vdd sg13_hv_pmos w=8u l=14u ng=2 m=2
xmp2 vb pg vdd vdd sg13_hv_pmos w=8u l=14u ng=2 m=2
xmp3 vrefi pg vdd vdd sg13_hv_pmos w=8u l=14u ng=2 m=2
xmp4 vtempi pg vdd vdd sg13_hv_pmos w=8u l=14u ng=2 m=2
xmpb ibias pg vdd vdd sg13_hv_pmos w=8u l=14u ng=2 m=2

* drains at their levels through ammeters; MPB feeds the bias cell as in the top level
vsa va da 0
bva da 0 v = v(lva)
vsb vb db 0
bvb db 0 v = v(lva)
vsr vrefi dr 0
bvr dr 0 v = v(lvrefi)
vst vtempi dt 0
bvt dt 0 v = v(lvtempi)
vsi ibias iptat 0
xbias vdd 0 iptat nb pb kragap_bias

* 1e7 V/A against the pair's 0.1 mS: a loop gain near 1000
bpg pg 0 v = v(lpg) + 1e7 * (i(vsa) - v(lcurrent) * 1e-6)
bcelsius celsius 0 v = temper

* model/bench.tcl reads mirror.dat: temperature, the currents of the VA, VB, VREFI,
* VTEMPI and IPTAT pairs in uA, and PG
.control
set num_threads=1
set wr_singlescale
option numdgt=9
dc temp -40 125 11
let ia = i(vsa) * 1e6
let ib = i(vsb) * 1e6
let iref = i(vsr) * 1e6
let itemp = i(vst) * 1e6
let ibias = i(vsi) * 1e6
wrdata mirror.dat v(celsius) ia ib iref itemp ibias v(pg)
.endc
.end
