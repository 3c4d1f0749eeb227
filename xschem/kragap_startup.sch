v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -600 -520 0 0 {name=p_pg lab=PG}
C {ipin.sym} -600 -480 0 0 {name=p_nb lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPU
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -370 20 -350 {lab=KICK}
C {lab_pin.sym} 20 -350 3 1 {name=p1 sig_type=std_logic lab=KICK}
N 20 -430 20 -450 {lab=VDD}
C {lab_pin.sym} 20 -450 1 1 {name=p2 sig_type=std_logic lab=VDD}
N -20 -400 -40 -400 {lab=VSS}
C {lab_pin.sym} -40 -400 0 0 {name=p3 sig_type=std_logic lab=VSS}
N 20 -400 40 -400 {lab=VDD}
C {lab_pin.sym} 40 -400 0 1 {name=p4 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.6 to 1.6 uA} 50 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MSENSE
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 20 -130 20 -150 {lab=KICK}
C {lab_pin.sym} 20 -150 1 1 {name=p5 sig_type=std_logic lab=KICK}
N 20 -70 20 -50 {lab=VSS}
C {lab_pin.sym} 20 -50 3 1 {name=p6 sig_type=std_logic lab=VSS}
N -20 -100 -40 -100 {lab=NB}
C {lab_pin.sym} -40 -100 0 0 {name=p7 sig_type=std_logic lab=NB}
N 20 -100 40 -100 {lab=VSS}
C {lab_pin.sym} 40 -100 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {senses core current through nb, outruns the pull-up by 10 times} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MKICK
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 320 -130 320 -150 {lab=PG}
C {lab_pin.sym} 320 -150 1 1 {name=p9 sig_type=std_logic lab=PG}
N 320 -70 320 -50 {lab=VSS}
C {lab_pin.sym} 320 -50 3 1 {name=p10 sig_type=std_logic lab=VSS}
N 280 -100 260 -100 {lab=KICK}
C {lab_pin.sym} 260 -100 0 0 {name=p11 sig_type=std_logic lab=KICK}
N 320 -100 340 -100 {lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {pulls pg down while no current flows, at most 30 uA so that the core loop overrides it} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=CKICK
model=cparasitic
C=5f
spiceprefix=X}
N 600 -130 600 -150 {lab=KICK}
C {lab_pin.sym} 600 -150 1 1 {name=p13 sig_type=std_logic lab=KICK}
N 600 -70 600 -50 {lab=VSS}
C {lab_pin.sym} 600 -50 3 1 {name=p14 sig_type=std_logic lab=VSS}
T {kick node} 630 -140 0 0 0.2 0.2 {}
