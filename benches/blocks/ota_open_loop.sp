kragap_ota open loop at fast_hot and 125 C, VA at its lowest, loaded by the core source gates
.include ../../build/netlist/kragap_ota.spice
.include ../../build/netlist/kragap_bias.spice
.lib cornerMOShv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=3.6
.param temp_c=125
.param vin=0.47
.param vout=2.30
.options temp={temp_c}
.options method=gear reltol=1e-5 gmin=1e-12

vsupply vdd 0 {vdd}

* bias cell fed with the core's PTAT current
iptat vdd iptat {5u*(273.15+temp_c)/300.15}
xbias vdd 0 iptat nb pb kragap_bias

* INM on VA; INP servoed through 1 GH so that OUT sits at the core's PG at DC,
* while at AC the loop is open and INP carries the 1 V test signal
vinm inm 0 {vin}
bservo servo 0 v={vin} - 0.01*(v(out) - {vout})
lservo servo held 1g
chold held 0 1
vac inp held dc 0 ac 1
xdut vdd 0 inp inm out nb pb kragap_ota

* load: the gates of the five 16u/14u core sources, drains on a VA-like node
vdrain drain 0 {vin}
xload1 drain out vdd vdd sg13_hv_pmos w=16u l=14u ng=2
xload2 drain out vdd vdd sg13_hv_pmos w=16u l=14u ng=2
xload3 drain out vdd vdd sg13_hv_pmos w=16u l=14u ng=2
xload4 drain out vdd vdd sg13_hv_pmos w=16u l=14u ng=2
xload5 drain out vdd vdd sg13_hv_pmos w=16u l=14u ng=2
cwire out 0 50f

* the pair's wells sit on its tail, so its headroom is least here
.control
set num_threads=1
op
let offset_mv = (v(inp) - v(inm)) * 1000
let pair_vsd = v(xdut.tail) - v(xdut.f1)
let pair_vdsat = abs(@n.xdut.xm1.nsg13_hv_pmos[vdss])
let mirror_vds_mv = (v(xdut.x) - v(xdut.d1)) * 1000
print v(out) offset_mv pair_vsd pair_vdsat mirror_vds_mv
ac dec 20 1 100meg
let gain_db = db(v(out))
meas ac dc_gain_db find gain_db at=1
meas ac gbw_hz when gain_db=0 cross=1
let phase_deg = 180 / pi * cph(v(out))
meas ac phase_at_gbw find phase_deg at=gbw_hz
.endc
.end
