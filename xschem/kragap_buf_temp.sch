v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p_inp lab=INP}
C {ipin.sym} -600 -480 0 0 {name=p_inm lab=INM}
C {opin.sym} -600 -440 0 0 {name=p_out lab=OUT}
C {iopin.sym} -600 -400 0 0 {name=p_nb lab=NB}
C {ipin.sym} -600 -360 0 0 {name=p_pb lab=PB}
T {nb is not used here, kept for the common amplifier pinout} -620 -320 0 0 0.2 0.2 {}
T {pair wells on vdd: the body effect keeps the pair saturated} -620 -280 0 0 0.2 0.2 {}
T {down to its lowest input at ff, 125 c, 2.7 v} -620 -260 0 0 0.2 0.2 {}
T {wells on the tails would need a short, wide mirror to keep d1 low enough} -620 -230 0 0 0.2 0.2 {}
T {at 0.39 v, and its mismatch would then double the offset} -620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -470 20 -450 {lab=TAIL}
C {lab_pin.sym} 20 -450 3 1 {name=p1 sig_type=std_logic lab=TAIL}
N 20 -530 20 -550 {lab=VDD}
C {lab_pin.sym} 20 -550 1 1 {name=p2 sig_type=std_logic lab=VDD}
N -20 -500 -40 -500 {lab=PB}
C {lab_pin.sym} -40 -500 0 0 {name=p3 sig_type=std_logic lab=PB}
N 20 -500 40 -500 {lab=VDD}
C {lab_pin.sym} 40 -500 0 1 {name=p4 sig_type=std_logic lab=VDD}
T {tail, four bias units, 20 uA: 15 uA through m1 and m2, 5 uA through m1s and m2s} 50 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -180 -270 -180 -250 {lab=D1}
C {lab_pin.sym} -180 -250 3 1 {name=p5 sig_type=std_logic lab=D1}
N -180 -330 -180 -350 {lab=TAIL}
C {lab_pin.sym} -180 -350 1 1 {name=p6 sig_type=std_logic lab=TAIL}
N -220 -300 -240 -300 {lab=INM}
C {lab_pin.sym} -240 -300 0 0 {name=p7 sig_type=std_logic lab=INM}
N -180 -300 -160 -300 {lab=VDD}
C {lab_pin.sym} -160 -300 0 1 {name=p8 sig_type=std_logic lab=VDD}
T {pair, 160 um2 for 0.7 mV offset} -150 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M2
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 220 -270 220 -250 {lab=N1}
C {lab_pin.sym} 220 -250 3 1 {name=p9 sig_type=std_logic lab=N1}
N 220 -330 220 -350 {lab=TAIL}
C {lab_pin.sym} 220 -350 1 1 {name=p10 sig_type=std_logic lab=TAIL}
N 180 -300 160 -300 {lab=INP}
C {lab_pin.sym} 160 -300 0 0 {name=p11 sig_type=std_logic lab=INP}
N 220 -300 240 -300 {lab=VDD}
C {lab_pin.sym} 240 -300 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {pair, as m1} 250 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=M3
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -180 -90 -180 -110 {lab=D1}
C {lab_pin.sym} -180 -110 1 1 {name=p13 sig_type=std_logic lab=D1}
N -180 -30 -180 -10 {lab=VSS}
C {lab_pin.sym} -180 -10 3 1 {name=p14 sig_type=std_logic lab=VSS}
N -220 -60 -240 -60 {lab=D1}
C {lab_pin.sym} -240 -60 0 0 {name=p15 sig_type=std_logic lab=D1}
N -180 -60 -160 -60 {lab=VSS}
C {lab_pin.sym} -160 -60 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {mirror, 128 um2; d1 near n1 for a small systematic offset} -150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=M4
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 220 -90 220 -110 {lab=N1}
C {lab_pin.sym} 220 -110 1 1 {name=p17 sig_type=std_logic lab=N1}
N 220 -30 220 -10 {lab=VSS}
C {lab_pin.sym} 220 -10 3 1 {name=p18 sig_type=std_logic lab=VSS}
N 180 -60 160 -60 {lab=D1}
C {lab_pin.sym} 160 -60 0 0 {name=p19 sig_type=std_logic lab=D1}
N 220 -60 240 -60 {lab=VSS}
C {lab_pin.sym} 240 -60 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {mirror, as m3} 250 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=M7
l=2u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 620 -470 620 -450 {lab=OUT}
C {lab_pin.sym} 620 -450 3 1 {name=p21 sig_type=std_logic lab=OUT}
N 620 -530 620 -550 {lab=VDD}
C {lab_pin.sym} 620 -550 1 1 {name=p22 sig_type=std_logic lab=VDD}
N 580 -500 560 -500 {lab=PU}
C {lab_pin.sym} 560 -500 0 0 {name=p23 sig_type=std_logic lab=PU}
N 620 -500 640 -500 {lab=VDD}
C {lab_pin.sym} 640 -500 0 1 {name=p24 sig_type=std_logic lab=VDD}
T {pull-up, eight times mpd: 31 uA at -40 c for the 20 uA load, 53 uA at 125 c for 33 uA} 650 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=M6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 620 -90 620 -110 {lab=OUT}
C {lab_pin.sym} 620 -110 1 1 {name=p25 sig_type=std_logic lab=OUT}
N 620 -30 620 -10 {lab=VSS}
C {lab_pin.sym} 620 -10 3 1 {name=p26 sig_type=std_logic lab=VSS}
N 580 -60 560 -60 {lab=N1}
C {lab_pin.sym} 560 -60 0 0 {name=p27 sig_type=std_logic lab=N1}
N 620 -60 640 -60 {lab=VSS}
C {lab_pin.sym} 640 -60 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {vdsat under 0.15 v at out = 0.39 v, -40 c, and little gate capacitance on n1} 650 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RZ
w=1u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 400 -330 400 -350 {lab=N1}
C {lab_pin.sym} 400 -350 1 1 {name=p29 sig_type=std_logic lab=N1}
N 400 -270 400 -250 {lab=NZ}
C {lab_pin.sym} 400 -250 3 1 {name=p30 sig_type=std_logic lab=NZ}
T {nulling resistor, 13 kohm: a zero near the output pole at 50 pF} 430 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -160 0 0 {name=CC
model=cap_cmim
w=100u
l=100u
m=1
spiceprefix=X}
N 400 -190 400 -210 {lab=NZ}
C {lab_pin.sym} 400 -210 1 1 {name=p31 sig_type=std_logic lab=NZ}
N 400 -130 400 -110 {lab=OUT}
C {lab_pin.sym} 400 -110 3 1 {name=p32 sig_type=std_logic lab=OUT}
T {miller cap, 15 pF: 0.7 MHz of crossing at 50 pF, under the output pole} 430 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -300 0 0 {name=CP1
model=cparasitic
C=20f
spiceprefix=X}
N 800 -330 800 -350 {lab=N1}
C {lab_pin.sym} 800 -350 1 1 {name=p33 sig_type=std_logic lab=N1}
N 800 -270 800 -250 {lab=VSS}
C {lab_pin.sym} 800 -250 3 1 {name=p34 sig_type=std_logic lab=VSS}
T {first-stage output, 60 um of wire} 830 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -160 0 0 {name=CP2
model=cparasitic
C=10f
spiceprefix=X}
N 800 -190 800 -210 {lab=NZ}
C {lab_pin.sym} 800 -210 1 1 {name=p35 sig_type=std_logic lab=NZ}
N 800 -130 800 -110 {lab=VSS}
C {lab_pin.sym} 800 -110 3 1 {name=p36 sig_type=std_logic lab=VSS}
T {miller node, 30 um of wire} 830 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -20 0 0 {name=CP3
model=cparasitic
C=50f
spiceprefix=X}
N 800 -50 800 -70 {lab=OUT}
C {lab_pin.sym} 800 -70 1 1 {name=p37 sig_type=std_logic lab=OUT}
N 800 10 800 30 {lab=VSS}
C {lab_pin.sym} 800 30 3 1 {name=p38 sig_type=std_logic lab=VSS}
T {out, 150 um of wide wire to the pad} 830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=M1S
l=2u
w=27u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1120 -470 1120 -450 {lab=SUM}
C {lab_pin.sym} 1120 -450 3 1 {name=p40 sig_type=std_logic lab=SUM}
N 1120 -530 1120 -550 {lab=TAIL}
C {lab_pin.sym} 1120 -550 1 1 {name=p41 sig_type=std_logic lab=TAIL}
N 1080 -500 1060 -500 {lab=INM}
C {lab_pin.sym} 1060 -500 0 0 {name=p42 sig_type=std_logic lab=INM}
N 1120 -500 1140 -500 {lab=VDD}
C {lab_pin.sym} 1140 -500 0 1 {name=p43 sig_type=std_logic lab=VDD}
T {as m1, a sixth of its width: with m2s the pair's summed current, 5 uA} 1150 -540 0 0 0.2 0.2 {}
T {the signal halves cancel at sum, so nothing bypasses cc} 1150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=M2S
l=2u
w=27u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1420 -470 1420 -450 {lab=SUM}
C {lab_pin.sym} 1420 -450 3 1 {name=p44 sig_type=std_logic lab=SUM}
N 1420 -530 1420 -550 {lab=TAIL}
C {lab_pin.sym} 1420 -550 1 1 {name=p45 sig_type=std_logic lab=TAIL}
N 1380 -500 1360 -500 {lab=INP}
C {lab_pin.sym} 1360 -500 0 0 {name=p46 sig_type=std_logic lab=INP}
N 1420 -500 1440 -500 {lab=VDD}
C {lab_pin.sym} 1440 -500 0 1 {name=p47 sig_type=std_logic lab=VDD}
T {as m1s} 1450 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=MD
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1120 -90 1120 -110 {lab=SUM}
C {lab_pin.sym} 1120 -110 1 1 {name=p48 sig_type=std_logic lab=SUM}
N 1120 -30 1120 -10 {lab=VSS}
C {lab_pin.sym} 1120 -10 3 1 {name=p49 sig_type=std_logic lab=VSS}
N 1080 -60 1060 -60 {lab=SUM}
C {lab_pin.sym} 1060 -60 0 0 {name=p50 sig_type=std_logic lab=SUM}
N 1120 -60 1140 -60 {lab=VSS}
C {lab_pin.sym} 1140 -60 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {sum diode, the nmos bias unit} 1150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MN
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 -90 1420 -110 {lab=ZT}
C {lab_pin.sym} 1420 -110 1 1 {name=p52 sig_type=std_logic lab=ZT}
N 1420 -30 1420 -10 {lab=VSS}
C {lab_pin.sym} 1420 -10 3 1 {name=p53 sig_type=std_logic lab=VSS}
N 1380 -60 1360 -60 {lab=SUM}
C {lab_pin.sym} 1360 -60 0 0 {name=p54 sig_type=std_logic lab=SUM}
N 1420 -60 1440 -60 {lab=VSS}
C {lab_pin.sym} 1440 -60 0 1 {name=p55 sig_type=std_logic lab=VSS}
T {as md} 1450 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MPD
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1720 -470 1720 -450 {lab=PU}
C {lab_pin.sym} 1720 -450 3 1 {name=p56 sig_type=std_logic lab=PU}
N 1720 -530 1720 -550 {lab=VDD}
C {lab_pin.sym} 1720 -550 1 1 {name=p57 sig_type=std_logic lab=VDD}
N 1680 -500 1660 -500 {lab=PU}
C {lab_pin.sym} 1660 -500 0 0 {name=p58 sig_type=std_logic lab=PU}
N 1720 -500 1740 -500 {lab=VDD}
C {lab_pin.sym} 1740 -500 0 1 {name=p59 sig_type=std_logic lab=VDD}
T {pull-up diode, one bias unit: no tail current, no pull-up} 1750 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 120 0 0 {name=CP4
model=cparasitic
C=20f
spiceprefix=X}
N 800 90 800 70 {lab=PU}
C {lab_pin.sym} 800 70 1 1 {name=p60 sig_type=std_logic lab=PU}
N 800 150 800 170 {lab=VSS}
C {lab_pin.sym} 800 170 3 1 {name=p61 sig_type=std_logic lab=VSS}
T {pull-up gate, 60 um of wire} 830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MB
l=2u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2020 -90 2020 -110 {lab=PU}
C {lab_pin.sym} 2020 -110 1 1 {name=p62 sig_type=std_logic lab=PU}
N 2020 -30 2020 -10 {lab=ZT}
C {lab_pin.sym} 2020 -10 3 1 {name=p63 sig_type=std_logic lab=ZT}
N 1980 -60 1960 -60 {lab=D1}
C {lab_pin.sym} 1960 -60 0 0 {name=p64 sig_type=std_logic lab=D1}
N 2020 -60 2040 -60 {lab=VSS}
C {lab_pin.sym} 2040 -60 0 1 {name=p65 sig_type=std_logic lab=VSS}
T {limits mn to what m1's side can carry, so the pull-up stops once vtemp} 2050 -100 0 0 0.2 0.2 {}
T {is above inp; wide, since d1 sits only 0.75 v above zt} 2050 -80 0 0 0.2 0.2 {}
