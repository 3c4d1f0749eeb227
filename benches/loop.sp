kragap loop stability
.include kit_tt.spice
.include kragap_cells.spice
.param vdd=3.3
.options method=gear reltol=1e-4

* The top level with a Tian probe in each loop: a 0 V source from the
* driving side to the driven side, and a 0 A source into the driving side.
* tests/loop_wiring.test checks that, probes removed, this is kragap.
.subckt kragap_loops VDD VSS VREF VTEMP RESERVOIR
xcore VDD VSS PG VA VB VREFI VTEMPI IPTAT kragap_core
xbias VDD VSS IPTAT NB PB kragap_bias
xstart VDD VSS PG NB kragap_startup
xota VDD VSS VB VA PG_DRIVE NB PB kragap_ota
xbufref VDD VSS VREFI VREF_SENSE VREF NB PB RESERVOIR kragap_buf
xbuftemp VDD VSS VTEMPI VTEMP_SENSE VTEMP NB PB kragap_buf_temp
xwire_vrefi VREFI VSS cparasitic C=30f
xwire_vtempi VTEMPI VSS cparasitic C=30f
xwire_nb NB VSS cparasitic C=40f
xwire_pb PB VSS cparasitic C=40f
vprobe_core PG_DRIVE PG dc 0 ac 0
iprobe_core 0 PG_DRIVE dc 0 ac 0
vprobe_vref VREF VREF_SENSE dc 0 ac 0
iprobe_vref 0 VREF dc 0 ac 0
vprobe_vtemp VTEMP VTEMP_SENSE dc 0 ac 0
iprobe_vtemp 0 VTEMP dc 0 ac 0
.ends kragap_loops

.include kragap_nodeset.spice

* as in kragap_fixture.spice, whose itl2, the Newton iterations of each source step
* (ngspice's default 50), was first set here. Ramping the supply, the reference starts between 0.445
* and 0.450 V, where its DC solution jumps (PG 0.17 to 0 V, VA 6 mV to 0.34 V, a
* 5 mV DC sweep of the supply at tt, bipolar bcs, resistor wcs, 3.6 V, 27 C).
* There source stepping could not take that jump in 50 or 100 iterations and
* failed; with 200 it took it (doc/failures.rst). The deck now reaches its
* operating points from the seed's node sets by Newton's method, and the limit
* serves only where that fails. 500 took it too, but every
* failed step then costs more: the operating point at slow_cold took 27, 43 and
* 82 s with 50, 200 and 500.
.options rshunt=1e12 gmin=1e-12 pivrel=0.1 itl2=200

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref vtemp 0 kragap_loops
rload_ref vref 0 20k
cload_ref vref 0 5p
rload_temp vtemp 0 20k
cload_temp vtemp 0 5p

* Each loop takes a voltage and a current injection. With V the voltage at
* the driving side and I the current in the 0 V source,
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) (Tian). meas/post.tcl loop
* reads frequency, |T| in dB and the unwrapped phase of T in degrees.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let va_op = v(xdut.va)
echo "$&va_op" > loop_va.dat

alter @v.xdut.vprobe_core[acmag]=1
ac dec 20 0.01 100meg
alter @v.xdut.vprobe_core[acmag]=0
alter @i.xdut.iprobe_core[acmag]=1
ac dec 20 0.01 100meg
alter @i.xdut.iprobe_core[acmag]=0
let loop = -1/(1 - 1/(2*(ac1.i(v.xdut.vprobe_core)*ac2.v(xdut.pg_drive) - ac1.v(xdut.pg_drive)*ac2.i(v.xdut.vprobe_core)) + ac1.v(xdut.pg_drive) + ac2.i(v.xdut.vprobe_core)))
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_core.dat gain_db phase_deg

alter @v.xdut.vprobe_vref[acmag]=1
ac dec 20 0.01 100meg
alter @v.xdut.vprobe_vref[acmag]=0
alter @i.xdut.iprobe_vref[acmag]=1
ac dec 20 0.01 100meg
alter @i.xdut.iprobe_vref[acmag]=0
let loop = -1/(1 - 1/(2*(ac3.i(v.xdut.vprobe_vref)*ac4.v(vref) - ac3.v(vref)*ac4.i(v.xdut.vprobe_vref)) + ac3.v(vref) + ac4.i(v.xdut.vprobe_vref)))
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_vref.dat gain_db phase_deg

alter @v.xdut.vprobe_vtemp[acmag]=1
ac dec 20 0.01 100meg
alter @v.xdut.vprobe_vtemp[acmag]=0
alter @i.xdut.iprobe_vtemp[acmag]=1
ac dec 20 0.01 100meg
let loop = -1/(1 - 1/(2*(ac5.i(v.xdut.vprobe_vtemp)*ac6.v(vtemp) - ac5.v(vtemp)*ac6.i(v.xdut.vprobe_vtemp)) + ac5.v(vtemp) + ac6.i(v.xdut.vprobe_vtemp)))
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_vtemp.dat gain_db phase_deg
.endc
.end
