* kragap in its application: off-chip loads on both outputs, supply through 1 ohm
* each bench defines vsupply from node supply to 0

.include ../spice/kragap.spice

rsupply supply vdd 1
xdut vdd 0 vref vtemp reservoir kragap

* VREF's load: 5 pF with RESERVOIR strapped low, or a reservoir of 10 nF or more
* with the pin strapped to VDD; rref=1T stands for a converter's reference pin,
* which draws no DC current
.param cref=5p rref=20k reservoir={cref > 1n ? 1 : 0}
rstrap_high vdd reservoir {reservoir ? 1 : 1T}
rstrap_low reservoir 0 {reservoir ? 1T : 1}
rload_ref vref 0 {rref}
cload_ref vref 0 {cref}
rload_temp vtemp 0 20k
cload_temp vtemp 0 5p

* The closed loop's matrix is ill-conditioned: stricter pivoting and a 1 TOhm shunt
* on every node let the operating point converge. The junction gmin stays at
* ngspice's 1e-12 S, because it sits across every junction of all 306 npn13G2
* units: 1e-11 S moved VTEMP by 0.13 mV at -40 C (doc/failures.rst). itl2 is the
* Newton limit of each source step, the same in every deck that may step.
.options rshunt=1e12 gmin=1e-12 pivrel=0.1 itl2=200
