* leaf cells as schematic netlists, for runs by hand; signoff supplies its own
.include ../build/netlist/kragap_core.spice
.include ../build/netlist/kragap_bias.spice
.include ../build/netlist/kragap_startup.spice
.include ../build/netlist/kragap_ota.spice
.include ../build/netlist/kragap_buf.spice
.include ../build/netlist/kragap_buf_temp.spice
