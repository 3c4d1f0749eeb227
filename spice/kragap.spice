* kragap top level
* hand-written: core loop closed through the error amplifier, both followers closed here

.subckt kragap VDD VSS VREF VTEMP RESERVOIR

* core, bias and start-up
xcore VDD VSS PG VA VB VREFI VTEMPI IPTAT kragap_core
xbias VDD VSS IPTAT NB PB kragap_bias
xstart VDD VSS PG NB kragap_startup

* error amplifier, INP on VB so that a high current raises PG
xota VDD VSS VB VA PG NB PB kragap_ota

* unity-gain followers; RESERVOIR high compensates VREF for 10 to 100 nF
xbufref VDD VSS VREFI VREF VREF NB PB RESERVOIR kragap_buf
xbuftemp VDD VSS VTEMPI VTEMP VTEMP NB PB kragap_buf_temp

* wire loads, core to followers and bias rails across the block
xwire_vrefi VREFI VSS cparasitic C=30f
xwire_vtempi VTEMPI VSS cparasitic C=30f
xwire_nb NB VSS cparasitic C=40f
xwire_pb PB VSS cparasitic C=40f

.ends kragap
