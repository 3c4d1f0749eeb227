* extracted, selft set
.subckt kragap_core VDD VSS VA
X1 VA VA VSS VSS npn13G2 selft=0 nx=1
X2 VA VA VSS VSS npn13G2 selft=0 nx=1
.ends
