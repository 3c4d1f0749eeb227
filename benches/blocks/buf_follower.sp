kragap followers on the real bias, each into rload and cload
.options method=gear reltol=1e-4

* The fixture's 1 TOhm shunt on every node: without it the operating point at
* slow_cold falls back to a transient one, which lands VREF near 0.19 V.
.options rshunt=1e12

* RESERVOIR follows the load unless set apart: high for 10 nF and more on VREF.
* VTEMP keeps the fixture's 5 pF then, and its figures are left out. rload=1T
* stands for a converter's reference pin, which draws no DC current.
.param rload=20k reservoir={cload > 1n ? 1 : 0}
* the capacitor's series resistance and inductance (a reservoir's ESR and ESL)
.param esr=1m esl=1p
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vreservoir reservoir 0 {reservoir ? vdd : 0}

* bias from IPTAT, 5 uA at 27 C as the core's MPB gives it
biptat vdd iptat i = 5u * (temper + 273.15) / 300.15
xbias vdd 0 iptat nb pb kragap_bias
xwire_nb nb 0 cparasitic C=40f
xwire_pb pb 0 cparasitic C=40f

* inputs at the core's levels, through the resistance of R2 and of R3
vvrefi vref_source 0 dc 1.04 ac 0 pwl(0 1.04 2u 1.04 2.01u 1.05)
rvrefi vref_source vrefi 84k
xwire_vrefi vrefi 0 cparasitic C=30f
bvtempi vtemp_source 0 v = 0.503 * (temper + 273.15) / 300.15 + (time > 2u ? 0.01 : 0)
rvtempi vtemp_source vtempi 102k
xwire_vtempi vtempi 0 cparasitic C=30f

* Tian probes between OUT and INM, + terminal on the measured node
xbufref vdd 0 vrefi inm_ref vref nb pb reservoir kragap_buf
vprobe_ref inm_ref vref dc 0 ac 0
iprobe_ref 0 inm_ref dc 0 ac 0
rload_ref vref 0 {rload}
cload_ref vref cref_esr {cload}
resr_ref cref_esr cref_esl {esr}
lesl_ref cref_esl 0 {esl}

xbuftemp vdd 0 vtempi inm_temp vtemp nb pb kragap_buf_temp
vprobe_temp inm_temp vtemp dc 0 ac 0
iprobe_temp 0 inm_temp dc 0 ac 0
rload_temp vtemp 0 {rload}
cload_temp vtemp 0 {cload > 1n ? 5p : cload}

* one-pole loop, 1 MHz crossing, wired and read as the followers: its margin
* must come out at 90 deg, or the probe or the formula has the wrong sign
gcheck 0 check_out check_in check_inm 1m
rcheck check_out 0 1meg
ccheck check_out 0 159p
vcheck_in check_in 0 dc 0 ac 0
vprobe_check check_inm check_out dc 0 ac 0
iprobe_check 0 check_inm dc 0 ac 0

* the zero-current state is a solution of each follower too
.nodeset v(vref)=1.04 v(inm_ref)=1.04 v(vtemp)=0.5 v(inm_temp)=0.5

.control
set num_threads=1
op
set reservoir = 0
if v(reservoir) > 1
  set reservoir = 1
end
let vref_offset_mv = (v(vref) - v(vrefi)) * 1000
let vtemp_offset_mv = (v(vtemp) - v(vtempi)) * 1000
print vref_offset_mv
if $reservoir = 0
  print vtemp_offset_mv
end

* voltage then current injection at every probe; T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
alter vprobe_ref acmag=1
alter vprobe_temp acmag=1
alter vprobe_check acmag=1
ac dec 40 1 1g
alter vprobe_ref acmag=0
alter vprobe_temp acmag=0
alter vprobe_check acmag=0
alter iprobe_ref acmag=1
alter iprobe_temp acmag=1
alter iprobe_check acmag=1
ac dec 40 1 1g
alter iprobe_ref acmag=0
alter iprobe_temp acmag=0
alter iprobe_check acmag=0

let loop = -1/(1 - 1/(2*(ac1.i(vprobe_check)*ac2.v(check_inm) - ac1.v(check_inm)*ac2.i(vprobe_check)) + ac1.v(check_inm) + ac2.i(vprobe_check)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac check_ugf when loop_db=0 cross=1
meas ac check_phase find loop_deg at=check_ugf
let check_pm = 180 + check_phase
if abs(check_pm - 90) > 2
  echo "error: one-pole check loop gave $&check_pm deg, not 90"
  quit 1
end

let loop = -1/(1 - 1/(2*(ac1.i(vprobe_ref)*ac2.v(inm_ref) - ac1.v(inm_ref)*ac2.i(vprobe_ref)) + ac1.v(inm_ref) + ac2.i(vprobe_ref)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac vref_ugf_hz when loop_db=0 cross=1
meas ac vref_phase find loop_deg at=vref_ugf_hz
let vref_pm_deg = 180 + vref_phase
print vref_pm_deg

if $reservoir = 0
  let loop = -1/(1 - 1/(2*(ac1.i(vprobe_temp)*ac2.v(inm_temp) - ac1.v(inm_temp)*ac2.i(vprobe_temp)) + ac1.v(inm_temp) + ac2.i(vprobe_temp)))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac vtemp_ugf_hz when loop_db=0 cross=1
  meas ac vtemp_phase find loop_deg at=vtemp_ugf_hz
  let vtemp_pm_deg = 180 + vtemp_phase
  print vtemp_pm_deg
end

* each follower's own supply rejection, inputs held
alter vsupply acmag=1
ac lin 1 1k 1k
let vref_psrr_1k_db = -db(v(vref))
let vtemp_psrr_1k_db = -db(v(vtemp))
print vref_psrr_1k_db
if $reservoir = 0
  print vtemp_psrr_1k_db
end

* A 10 mV step on both inputs. The probes see one loop each, and a follower can
* still ring in a loop that they do not break (the reservoir mode's inner one),
* so any swing left 8 to 10 us after the step is printed.
tran 5n 12u 0 5n
meas tran vref_swing pp v(vref) from=10u to=12u
let vref_ring_mv = vref_swing * 1000
print vref_ring_mv
if $reservoir = 0
  meas tran vtemp_swing pp v(vtemp) from=10u to=12u
  let vtemp_ring_mv = vtemp_swing * 1000
  print vtemp_ring_mv
end
.endc
.end
