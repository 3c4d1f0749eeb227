kragap supply rejection
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1

* meas/post.tcl psrr reads psrr.dat: rejection at VREF at 1 kHz and 100 kHz, VA,
* and rejection at VTEMP at the same frequencies. The whole curve (frequency,
* rejection at VREF and at VTEMP in dB) goes to psrr_curve.dat for the datasheet
* plots. It is swept after psrr.dat is written, so the two figures
* still come from their own single-point runs.
.control
set num_threads=1
op
let va_op = v(xdut.va)
set va_text = "$&va_op"
ac lin 1 1k 1k
let at1k = -db(v(vref))
let vtemp1k = -db(v(vtemp))
set at1k_text = "$&at1k"
set vtemp1k_text = "$&vtemp1k"
ac lin 1 100k 100k
let at100k = -db(v(vref))
let vtemp100k = -db(v(vtemp))
echo "$at1k_text $&at100k $va_text $vtemp1k_text $&vtemp100k" > psrr.dat

set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 20 1 100meg
let psrr_db = -db(v(vref))
let psrr_vtemp_db = -db(v(vtemp))
wrdata psrr_curve.dat psrr_db psrr_vtemp_db
.endc
.end
