* kragap in its application: off-chip loads on both outputs, supply through 1 ohm,
* VREF compensated for its 5 pF (RESERVOIR low)
* each bench defines vsupply from node supply to 0

.include ../spice/kragap.spice

rsupply supply vdd 1
xdut vdd 0 vref vtemp 0 kragap

rload_ref vref 0 20k
cload_ref vref 0 5p
rload_temp vtemp 0 20k
cload_temp vtemp 0 5p

* The closed loop's matrix is ill-conditioned. Stricter pivoting, a 1 TOhm shunt on
* every node and a junction gmin of 1e-11 S let the operating point converge. At most
* 36 pA flows through them, against 5 uA in each core branch.
.options rshunt=1e12 gmin=1e-11 pivrel=0.1
