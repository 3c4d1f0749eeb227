.subckt kragap_bias VDD VSS NB
XMN1 NB NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
.ends
