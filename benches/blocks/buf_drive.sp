kragap followers' output drive on the real bias, no resistive load
.options method=gear reltol=1e-4 gmin=1e-12

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vreservoir reservoir 0 0

* bias from IPTAT, 5 uA at 27 C as the core's MPB gives it
biptat vdd iptat i = 5u * (temper + 273.15) / 300.15
xbias vdd 0 iptat nb pb kragap_bias
xwire_nb nb 0 cparasitic C=40f
xwire_pb pb 0 cparasitic C=40f

* inputs at the core's levels, through the resistance of R2 and of R3
vvrefi vref_source 0 dc 1.04
rvrefi vref_source vrefi 84k
bvtempi vtemp_source 0 v = 0.503 * (temper + 273.15) / 300.15
rvtempi vtemp_source vtempi 102k

xbufref vdd 0 vrefi vref vref nb pb reservoir kragap_buf
xbuftemp vdd 0 vtempi vtemp vtemp nb pb kragap_buf_temp

* load currents drawn from each output; a negative one is pushed in and sunk
iref vref 0 dc 0
itemp vtemp 0 dc 0

* the current at which each output has moved 1 mV from its value with no load,
* drawn (source) and pushed in (sink)
.nodeset v(vref)=1.04 v(vtemp)=0.5
.control
set num_threads=1
op
let vref_zero = v(vref)
let vtemp_zero = v(vtemp)
let vref_low = vref_zero - 1m
let vref_high = vref_zero + 1m
let vtemp_low = vtemp_zero - 1m
let vtemp_high = vtemp_zero + 1m
set vref_low = "$&vref_low"
set vref_high = "$&vref_high"
set vtemp_low = "$&vtemp_low"
set vtemp_high = "$&vtemp_high"

dc iref 0 2m 1u
meas dc vref_source when v(vref)=$vref_low
let vref_source_ua = vref_source * 1e6
set vref_source_ua = "$&vref_source_ua"
dc iref 0 -5m -1u
meas dc vref_sink when v(vref)=$vref_high
let vref_sink_ua = 0 - vref_sink * 1e6
set vref_sink_ua = "$&vref_sink_ua"
dc itemp 0 2m 1u
meas dc vtemp_source when v(vtemp)=$vtemp_low
let vtemp_source_ua = vtemp_source * 1e6
set vtemp_source_ua = "$&vtemp_source_ua"
dc itemp 0 -5m -1u
meas dc vtemp_sink when v(vtemp)=$vtemp_high
let vtemp_sink_ua = 0 - vtemp_sink * 1e6
echo "vref_source_ua = $vref_source_ua"
echo "vref_sink_ua = $vref_sink_ua"
echo "vtemp_source_ua = $vtemp_source_ua"
print vtemp_sink_ua
.endc
.end
