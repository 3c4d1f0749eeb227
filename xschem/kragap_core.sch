v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p_pg lab=PG}
C {opin.sym} -600 -480 0 0 {name=p_va lab=VA}
C {opin.sym} -600 -440 0 0 {name=p_vb lab=VB}
C {opin.sym} -600 -400 0 0 {name=p_vrefi lab=VREFI}
C {opin.sym} -600 -360 0 0 {name=p_vtempi lab=VTEMPI}
C {opin.sym} -600 -320 0 0 {name=p_iptat lab=IPTAT}
T {current sources} 0 -640 0 0 0.3 0.3 {}
T {each source is two halves of 8u/14u, spread through the interdigitated row} 0 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MP1[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -530 20 -550 {lab=VDD}
C {lab_pin.sym} 20 -550 1 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 -470 20 -450 {lab=VA}
C {lab_pin.sym} 20 -450 3 1 {name=l2 sig_type=std_logic lab=VA}
N -20 -500 -40 -500 {lab=PG}
C {lab_pin.sym} -40 -500 0 0 {name=l3 sig_type=std_logic lab=PG}
N 20 -500 40 -500 {lab=VDD}
C {lab_pin.sym} 40 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {224 um2 a source for 0.2% match, gm/id 3.4 at 5 uA} 50 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MP2[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 320 -530 320 -550 {lab=VDD}
C {lab_pin.sym} 320 -550 1 1 {name=l5 sig_type=std_logic lab=VDD}
N 320 -470 320 -450 {lab=VB}
C {lab_pin.sym} 320 -450 3 1 {name=l6 sig_type=std_logic lab=VB}
N 280 -500 260 -500 {lab=PG}
C {lab_pin.sym} 260 -500 0 0 {name=l7 sig_type=std_logic lab=PG}
N 320 -500 340 -500 {lab=VDD}
C {lab_pin.sym} 340 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MP3[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 620 -530 620 -550 {lab=VDD}
C {lab_pin.sym} 620 -550 1 1 {name=l9 sig_type=std_logic lab=VDD}
N 620 -470 620 -450 {lab=VREFI}
C {lab_pin.sym} 620 -450 3 1 {name=l10 sig_type=std_logic lab=VREFI}
N 580 -500 560 -500 {lab=PG}
C {lab_pin.sym} 560 -500 0 0 {name=l11 sig_type=std_logic lab=PG}
N 620 -500 640 -500 {lab=VDD}
C {lab_pin.sym} 640 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MP4[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 920 -530 920 -550 {lab=VDD}
C {lab_pin.sym} 920 -550 1 1 {name=l13 sig_type=std_logic lab=VDD}
N 920 -470 920 -450 {lab=VTEMPI}
C {lab_pin.sym} 920 -450 3 1 {name=l14 sig_type=std_logic lab=VTEMPI}
N 880 -500 860 -500 {lab=PG}
C {lab_pin.sym} 860 -500 0 0 {name=l15 sig_type=std_logic lab=PG}
N 920 -500 940 -500 {lab=VDD}
C {lab_pin.sym} 940 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MPB[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1220 -530 1220 -550 {lab=VDD}
C {lab_pin.sym} 1220 -550 1 1 {name=l17 sig_type=std_logic lab=VDD}
N 1220 -470 1220 -450 {lab=IPTAT}
C {lab_pin.sym} 1220 -450 3 1 {name=l18 sig_type=std_logic lab=IPTAT}
N 1180 -500 1160 -500 {lab=PG}
C {lab_pin.sym} 1160 -500 0 0 {name=l19 sig_type=std_logic lab=PG}
N 1220 -500 1240 -500 {lab=VDD}
C {lab_pin.sym} 1240 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=MPD[1:0]
l=14u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1520 -530 1520 -550 {lab=VDD}
C {lab_pin.sym} 1520 -550 1 1 {name=l21 sig_type=std_logic lab=VDD}
N 1520 -470 1520 -450 {lab=VDD}
C {lab_pin.sym} 1520 -450 3 1 {name=l22 sig_type=std_logic lab=VDD}
N 1480 -500 1460 -500 {lab=VDD}
C {lab_pin.sym} 1460 -500 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 1520 -500 1540 -500 {lab=VDD}
C {lab_pin.sym} 1540 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {dummies, one at each end of the row} 1550 -540 0 0 0.2 0.2 {}
T {bipolar diodes} 0 340 0 0 0.3 0.3 {}
T {one instance a unit, so that each draws its own mismatch} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q1[23:0]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
N 20 470 20 450 {lab=VA}
C {lab_pin.sym} 20 450 1 1 {name=l25 sig_type=std_logic lab=VA}
N -20 500 -40 500 {lab=VA}
C {lab_pin.sym} -40 500 0 0 {name=l26 sig_type=std_logic lab=VA}
N 20 530 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 3 1 {name=l27 sig_type=std_logic lab=VSS}
N 20 500 40 500 {lab=VSS}
C {lab_pin.sym} 40 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {24 units, 0.21 uA each; 4 times the units of a 6:48 core for half the npn sigma} 50 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=Q2[191:0]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
N 420 470 420 450 {lab=QB2}
C {lab_pin.sym} 420 450 1 1 {name=l29 sig_type=std_logic lab=QB2}
N 380 500 360 500 {lab=QB2}
C {lab_pin.sym} 360 500 0 0 {name=l30 sig_type=std_logic lab=QB2}
N 420 530 420 550 {lab=VSS}
C {lab_pin.sym} 420 550 3 1 {name=l31 sig_type=std_logic lab=VSS}
N 420 500 440 500 {lab=VSS}
C {lab_pin.sym} 440 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {192 units, 1:8 against q1} 450 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 500 0 0 {name=Q3[23:0]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
N 820 470 820 450 {lab=QB3}
C {lab_pin.sym} 820 450 1 1 {name=l33 sig_type=std_logic lab=QB3}
N 780 500 760 500 {lab=QB3}
C {lab_pin.sym} 760 500 0 0 {name=l34 sig_type=std_logic lab=QB3}
N 820 530 820 550 {lab=VSS}
C {lab_pin.sym} 820 550 3 1 {name=l35 sig_type=std_logic lab=VSS}
N 820 500 840 500 {lab=VSS}
C {lab_pin.sym} 840 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as q1, the vbe of vref} 850 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=QD[65:0]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
N 1220 470 1220 450 {lab=VSS}
C {lab_pin.sym} 1220 450 1 1 {name=l37 sig_type=std_logic lab=VSS}
N 1180 500 1160 500 {lab=VSS}
C {lab_pin.sym} 1160 500 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1220 530 1220 550 {lab=DE[65:0]}
C {lab_pin.sym} 1220 550 3 1 {name=l39 sig_type=std_logic lab=DE[65:0]}
N 1220 500 1240 500 {lab=VSS}
C {lab_pin.sym} 1240 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {dummy ring of the 18 by 17 array, emitters open:
with every terminal on one net the kit's npn13G2
stops ngspice's Newton iteration at any operating point} 1250 420 0 0 0.2 0.2 {}
T {resistor strings of one 2u/4u unit} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1[19:0]
w=2u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -180 0 -200 {lab=VB,r1n[18:0]}
C {lab_pin.sym} 0 -200 1 1 {name=l41 sig_type=std_logic lab=VB,r1n[18:0]}
N 0 -120 0 -100 {lab=r1n[18:0],QB2}
C {lab_pin.sym} 0 -100 3 1 {name=l42 sig_type=std_logic lab=r1n[18:0],QB2}
T {20 units of 552 ohm for 5 uA, so r2/r1 moves in steps of 0.05} 30 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=R2[151:0]
w=2u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 500 -180 500 -200 {lab=VREFI,r2n[150:0]}
C {lab_pin.sym} 500 -200 1 1 {name=l43 sig_type=std_logic lab=VREFI,r2n[150:0]}
N 500 -120 500 -100 {lab=r2n[150:0],QB3}
C {lab_pin.sym} 500 -100 3 1 {name=l44 sig_type=std_logic lab=r2n[150:0],QB3}
T {r2/r1 at the box-optimal point of the temp bench at tt} 530 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=R3[160:0]
w=2u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1000 -180 1000 -200 {lab=VTEMPI,r3n[159:0]}
C {lab_pin.sym} 1000 -200 1 1 {name=l45 sig_type=std_logic lab=VTEMPI,r3n[159:0]}
N 1000 -120 1000 -100 {lab=r3n[159:0],R3RH}
C {lab_pin.sym} 1000 -100 3 1 {name=l46 sig_type=std_logic lab=r3n[159:0],R3RH}
T {vtemp 0.50 V at 27 C} 1030 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -150 0 0 {name=RH3
w=1u
l=7.5u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1500 -180 1500 -200 {lab=R3RH}
C {lab_pin.sym} 1500 -200 1 1 {name=l47 sig_type=std_logic lab=R3RH}
N 1500 -120 1500 -100 {lab=VSS}
C {lab_pin.sym} 1500 -100 3 1 {name=l48 sig_type=std_logic lab=VSS}
T {rhigh share of r3, its falling tc straightens vtemp,
7.5u long to balance the bow at slow_cold and fast_hot} 1530 -260 0 0 0.2 0.2 {}
