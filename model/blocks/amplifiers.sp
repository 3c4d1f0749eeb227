kragap error amplifier and followers for the model: offsets and gain
.include kit_tt.spice
.include kragap_cells.spice
.include levels.spice
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-12 itl2=200

* levels.spice, written by model/bench.tcl, holds against temperature: lva (VA, the
* amplifier's input level), lpg (PG from the mirror run, its output level), lcurrent
* (the branch current in uA), lbias (the IPTAT branch over the VA branch), lvrefi and
* lvtempi (the followers' inputs)
vdd vdd 0 {vdd}
xbias vdd 0 iptat nb pb kragap_bias
bbias vdd iptat i = v(lcurrent) * v(lbias) * 1e-6

* the error amplifier in an ideal loop that holds its output at PG: the input that
* this takes is its offset as the loop sees it. A second copy held 50 mV higher gives
* the gain from the difference of the two inputs.
xota vdd 0 inp inm pg nb pb kragap_ota
binm inm 0 v = v(lva)
einp inp inm lpg pg 1
xota2 vdd 0 inp2 inm pg2 nb pb kragap_ota
bpg2 lpg2 0 v = v(lpg) + 0.05
einp2 inp2 inm lpg2 pg2 1

* the followers at their inputs' levels, loaded as in the application
xbufref vdd 0 vrefi vref vref nb pb 0 kragap_buf
bvrefi vrefi 0 v = v(lvrefi)
rload_ref vref 0 20k
xbuftemp vdd 0 vtempi vtemp vtemp nb pb kragap_buf_temp
bvtempi vtempi 0 v = v(lvtempi)
rload_temp vtemp 0 20k
bcelsius celsius 0 v = temper

* the followers' zero-current state is a solution too
.nodeset v(vref)=1.0 v(vtemp)=0.5

* model/bench.tcl reads amplifiers.dat: temperature, the amplifier's offset and its
* offset 50 mV higher at the output, in V, the output level, and the offsets of the
* VREF and VTEMP followers in V
.control
set num_threads=1
set wr_singlescale
option numdgt=9
dc temp -40 125 11
let offset = v(inp) - v(inm)
let offset2 = v(inp2) - v(inm)
let refoffset = v(vref) - v(vrefi)
let tempoffset = v(vtemp) - v(vtempi)
wrdata amplifiers.dat v(celsius) offset offset2 v(pg) refoffset tempoffset
.endc
.end
