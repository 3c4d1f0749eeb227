kragap_core ports for the model: each branch fed its own current
.include kit_tt.spice
.include kragap_cells.spice
.param vdd=3.3
.options method=gear reltol=1e-4

* the mirror off (PG at VDD) and each branch fed from outside, so that each port
* reads one group of the core: Q1 at VA, R1 and Q2 at VB, R2 and Q3 at VREFI,
* R3 and its rhigh share at VTEMPI
vdd vdd 0 {vdd}
vpg pg vdd 0
viptat iptat 0 0.9
xcore vdd 0 pg va vb vrefi vtempi iptat kragap_core

* the branch current in uA: 5.0 uA at 27 C, PTAT as the loop makes it, times 0.9,
* 1.0 and 1.1 so that the diode law's slope is seen at each temperature
vscale scale 0 1
bcurrent current 0 v = v(scale) * 5.0 * (temper + 273.15) / 300.15
ba 0 va i = v(current) * 1e-6
bb 0 vb i = v(current) * 1e-6
bref 0 vrefi i = v(current) * 1e-6
btemp 0 vtempi i = v(current) * 1e-6
bcelsius celsius 0 v = temper

* model/bench.tcl reads core_ports.dat: scale, temperature, current in uA, VA, VB,
* VREFI, VTEMPI
.control
set num_threads=1
set wr_singlescale
option numdgt=9
dc temp -40 125 11 vscale 0.9 1.1 0.1
wrdata core_ports.dat v(celsius) v(current) v(va) v(vb) v(vrefi) v(vtempi)
.endc
.end
