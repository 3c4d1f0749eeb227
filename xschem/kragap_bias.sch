v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p_iptat lab=IPTAT}
C {opin.sym} -600 -480 0 0 {name=p_nb lab=NB}
C {opin.sym} -600 -440 0 0 {name=p_pb lab=PB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 20 -130 20 -150 {lab=IPTAT}
C {lab_pin.sym} 20 -150 1 1 {name=p1 sig_type=std_logic lab=IPTAT}
N 20 -70 20 -50 {lab=VSS}
C {lab_pin.sym} 20 -50 3 1 {name=p2 sig_type=std_logic lab=VSS}
N -20 -100 -40 -100 {lab=IPTAT}
C {lab_pin.sym} -40 -100 0 0 {name=p3 sig_type=std_logic lab=IPTAT}
N 20 -100 40 -100 {lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {iptat diode, 16 um2, a quarter of the mismatch variance of a 2u/2u unit} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 320 -130 320 -150 {lab=PB}
C {lab_pin.sym} 320 -150 1 1 {name=p5 sig_type=std_logic lab=PB}
N 320 -70 320 -50 {lab=VSS}
C {lab_pin.sym} 320 -50 3 1 {name=p6 sig_type=std_logic lab=VSS}
N 280 -100 260 -100 {lab=IPTAT}
C {lab_pin.sym} 260 -100 0 0 {name=p7 sig_type=std_logic lab=IPTAT}
N 320 -100 340 -100 {lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {mirror into pb} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 320 -370 320 -350 {lab=PB}
C {lab_pin.sym} 320 -350 3 1 {name=p9 sig_type=std_logic lab=PB}
N 320 -430 320 -450 {lab=VDD}
C {lab_pin.sym} 320 -450 1 1 {name=p10 sig_type=std_logic lab=VDD}
N 280 -400 260 -400 {lab=PB}
C {lab_pin.sym} 260 -400 0 0 {name=p11 sig_type=std_logic lab=PB}
N 320 -400 340 -400 {lab=VDD}
C {lab_pin.sym} 340 -400 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {pb diode, the pmos bias unit for 5 uA, w/l as the 4u/2u unit of the amplifiers} 350 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 620 -370 620 -350 {lab=NB}
C {lab_pin.sym} 620 -350 3 1 {name=p13 sig_type=std_logic lab=NB}
N 620 -430 620 -450 {lab=VDD}
C {lab_pin.sym} 620 -450 1 1 {name=p14 sig_type=std_logic lab=VDD}
N 580 -400 560 -400 {lab=PB}
C {lab_pin.sym} 560 -400 0 0 {name=p15 sig_type=std_logic lab=PB}
N 620 -400 640 -400 {lab=VDD}
C {lab_pin.sym} 640 -400 0 1 {name=p16 sig_type=std_logic lab=VDD}
T {mirror into nb} 650 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MN3
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 620 -130 620 -150 {lab=NB}
C {lab_pin.sym} 620 -150 1 1 {name=p17 sig_type=std_logic lab=NB}
N 620 -70 620 -50 {lab=VSS}
C {lab_pin.sym} 620 -50 3 1 {name=p18 sig_type=std_logic lab=VSS}
N 580 -100 560 -100 {lab=NB}
C {lab_pin.sym} 560 -100 0 0 {name=p19 sig_type=std_logic lab=NB}
N 620 -100 640 -100 {lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {nb diode, the nmos bias unit for 5 uA} 650 -140 0 0 0.2 0.2 {}
T {iptat tracks the core current, so every bias is ptat} -620 -300 0 0 0.2 0.2 {}
