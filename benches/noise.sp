kragap output noise
.include kit_tt.spice
.include kragap_cells.spice
.include kragap_fixture.spice
.include kragap_nodeset.spice
.param vdd=3.3
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1

* meas/post.tcl noise reads noise_va.dat (VA) and noise_vref.dat and noise_vtemp.dat:
* frequency and output noise density in V/sqrt(Hz), outputs loaded as in the fixture.
* The kit's rppd is an r3_cmc instance, so it gives 4kTR thermal noise and, through
* kfn, afn and bfn, 1/f noise under current. A lone 2u by 4u segment (552 ohm) at tt
* gave 3.02 nV/sqrt(Hz) at every frequency with no current, as 4kTR predicts, and
* 218 nV/sqrt(Hz) at 1 Hz with 100 uA (ngspice .noise, one segment fed by a current source).
* KLU must stay off: under it ngspice ends the noise analysis silently, writes nothing
* and exits 0, so the post fails on the missing tables.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let va_op = v(xdut.va)
echo "$&va_op" > noise_va.dat

noise v(vref) vsupply dec 20 0.1 100k
setplot noise1
wrdata noise_vref.dat onoise_spectrum

noise v(vtemp) vsupply dec 20 0.1 100k
setplot noise3
wrdata noise_vtemp.dat onoise_spectrum
.endc
.end
