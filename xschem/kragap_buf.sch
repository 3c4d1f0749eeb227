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
C {ipin.sym} -600 -320 0 0 {name=p_reservoir lab=RESERVOIR}
T {nb is not used here, kept for the common amplifier pinout} -620 -280 0 0 0.2 0.2 {}
T {reservoir low: 0 to 50 pF on out; high: a reservoir of 10 to 100 nF, and stable down to none} -620 -240 0 0 0.2 0.2 {}
T {pair wells on the tail, so vdd does not couple into inp; the 1.04 v input} -620 -200 0 0 0.2 0.2 {}
T {keeps the pair saturated at ff, 125 c} -620 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT
l=2u
w=24u
ng=6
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
T {tail, six bias units, 30 uA: half through m1 and m2, half through m1s and m2s} 50 -540 0 0 0.2 0.2 {}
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
N -220 -300 -240 -300 {lab=G1}
C {lab_pin.sym} -240 -300 0 0 {name=p7 sig_type=std_logic lab=G1}
N -180 -300 -160 -300 {lab=TAIL}
C {lab_pin.sym} -160 -300 0 1 {name=p8 sig_type=std_logic lab=TAIL}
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
N 220 -300 240 -300 {lab=TAIL}
C {lab_pin.sym} 240 -300 0 1 {name=p12 sig_type=std_logic lab=TAIL}
T {pair, as m1} 250 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=M3
l=16u
w=8u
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
T {mirror, 128 um2, long for low gm} -150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=M4
l=16u
w=8u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=M6
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 -90 520 -110 {lab=OI}
C {lab_pin.sym} 520 -110 1 1 {name=p21 sig_type=std_logic lab=OI}
N 520 -30 520 -10 {lab=VSS}
C {lab_pin.sym} 520 -10 3 1 {name=p22 sig_type=std_logic lab=VSS}
N 480 -60 460 -60 {lab=N1}
C {lab_pin.sym} 460 -60 0 0 {name=p23 sig_type=std_logic lab=N1}
N 520 -60 540 -60 {lab=VSS}
C {lab_pin.sym} 540 -60 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {pull-down, sized so that n1 sits near d1: 0.1 to 0.2 mV of systematic offset} 550 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=M8
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 820 -90 820 -110 {lab=SPLIT}
C {lab_pin.sym} 820 -110 1 1 {name=p25 sig_type=std_logic lab=SPLIT}
N 820 -30 820 -10 {lab=VSS}
C {lab_pin.sym} 820 -10 3 1 {name=p26 sig_type=std_logic lab=VSS}
N 780 -60 760 -60 {lab=N1}
C {lab_pin.sym} 760 -60 0 0 {name=p27 sig_type=std_logic lab=N1}
N 820 -60 840 -60 {lab=VSS}
C {lab_pin.sym} 840 -60 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {half of m6: takes its share of ib away from the pull-up's mirror} 850 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=M1S
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 -470 520 -450 {lab=SPLIT}
C {lab_pin.sym} 520 -450 3 1 {name=p77 sig_type=std_logic lab=SPLIT}
N 520 -530 520 -550 {lab=TAIL}
C {lab_pin.sym} 520 -550 1 1 {name=p78 sig_type=std_logic lab=TAIL}
N 480 -500 460 -500 {lab=G1}
C {lab_pin.sym} 460 -500 0 0 {name=p79 sig_type=std_logic lab=G1}
N 520 -500 540 -500 {lab=TAIL}
C {lab_pin.sym} 540 -500 0 1 {name=p80 sig_type=std_logic lab=TAIL}
T {as m1, drain on split: with m2s the pair's summed current, ib} 550 -540 0 0 0.2 0.2 {}
T {the signal halves cancel, so nothing bypasses cc; no tail current, no pull-up} 550 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=M2S
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 820 -470 820 -450 {lab=SPLIT}
C {lab_pin.sym} 820 -450 3 1 {name=p29 sig_type=std_logic lab=SPLIT}
N 820 -530 820 -550 {lab=TAIL}
C {lab_pin.sym} 820 -550 1 1 {name=p30 sig_type=std_logic lab=TAIL}
N 780 -500 760 -500 {lab=INP}
C {lab_pin.sym} 760 -500 0 0 {name=p31 sig_type=std_logic lab=INP}
N 820 -500 840 -500 {lab=TAIL}
C {lab_pin.sym} 840 -500 0 1 {name=p32 sig_type=std_logic lab=TAIL}
T {as m2, drain on split} 850 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=M10
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1120 -90 1120 -110 {lab=SPLIT}
C {lab_pin.sym} 1120 -110 1 1 {name=p33 sig_type=std_logic lab=SPLIT}
N 1120 -30 1120 -10 {lab=VSS}
C {lab_pin.sym} 1120 -10 3 1 {name=p34 sig_type=std_logic lab=VSS}
N 1080 -60 1060 -60 {lab=SPLIT}
C {lab_pin.sym} 1060 -60 0 0 {name=p35 sig_type=std_logic lab=SPLIT}
N 1120 -60 1140 -60 {lab=VSS}
C {lab_pin.sym} 1140 -60 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {mirror of what is left of ib into m9} 1150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=M11
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 -90 1420 -110 {lab=Z}
C {lab_pin.sym} 1420 -110 1 1 {name=p37 sig_type=std_logic lab=Z}
N 1420 -30 1420 -10 {lab=VSS}
C {lab_pin.sym} 1420 -10 3 1 {name=p38 sig_type=std_logic lab=VSS}
N 1380 -60 1360 -60 {lab=SPLIT}
C {lab_pin.sym} 1360 -60 0 0 {name=p39 sig_type=std_logic lab=SPLIT}
N 1420 -60 1440 -60 {lab=VSS}
C {lab_pin.sym} 1440 -60 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=M9
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1420 -470 1420 -450 {lab=P1}
C {lab_pin.sym} 1420 -450 3 1 {name=p41 sig_type=std_logic lab=P1}
N 1420 -530 1420 -550 {lab=VDD}
C {lab_pin.sym} 1420 -550 1 1 {name=p42 sig_type=std_logic lab=VDD}
N 1380 -500 1360 -500 {lab=P1}
C {lab_pin.sym} 1360 -500 0 0 {name=p43 sig_type=std_logic lab=P1}
N 1420 -500 1440 -500 {lab=VDD}
C {lab_pin.sym} 1440 -500 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=M7
l=1u
w=40u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1720 -470 1720 -450 {lab=OI}
C {lab_pin.sym} 1720 -450 3 1 {name=p45 sig_type=std_logic lab=OI}
N 1720 -530 1720 -550 {lab=VDD}
C {lab_pin.sym} 1720 -550 1 1 {name=p46 sig_type=std_logic lab=VDD}
N 1680 -500 1660 -500 {lab=P1}
C {lab_pin.sym} 1660 -500 0 0 {name=p47 sig_type=std_logic lab=P1}
N 1720 -500 1740 -500 {lab=VDD}
C {lab_pin.sym} 1740 -500 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {pull-up, ten times m9: 150 uA at most at 27 c, 116 uA at -40 c, 70 uA at rest} 1750 -540 0 0 0.2 0.2 {}
T {its gate follows vdd through m9, and the miller capacitor stays on the nmos side} 1750 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RZ
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 500 -330 500 -350 {lab=N1}
C {lab_pin.sym} 500 -350 1 1 {name=p49 sig_type=std_logic lab=N1}
N 500 -270 500 -250 {lab=NZ}
C {lab_pin.sym} 500 -250 3 1 {name=p50 sig_type=std_logic lab=NZ}
T {nulling resistor, 1 kohm} 530 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CC
model=cap_cmim
w=110u
l=110u
m=1
spiceprefix=X}
N 1400 -330 1400 -350 {lab=NZ}
C {lab_pin.sym} 1400 -350 1 1 {name=p57 sig_type=std_logic lab=NZ}
N 1400 -270 1400 -250 {lab=OI}
C {lab_pin.sym} 1400 -250 3 1 {name=p58 sig_type=std_logic lab=OI}
T {miller cap, 18 pF: about 70 times n1's own capacitance} 1430 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=MI1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2020 -470 2020 -450 {lab=SHORT}
C {lab_pin.sym} 2020 -450 3 1 {name=p59 sig_type=std_logic lab=SHORT}
N 2020 -530 2020 -550 {lab=VDD}
C {lab_pin.sym} 2020 -550 1 1 {name=p60 sig_type=std_logic lab=VDD}
N 1980 -500 1960 -500 {lab=RESERVOIR}
C {lab_pin.sym} 1960 -500 0 0 {name=p61 sig_type=std_logic lab=RESERVOIR}
N 2020 -500 2040 -500 {lab=VDD}
C {lab_pin.sym} 2040 -500 0 1 {name=p62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=MI2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2020 -330 2020 -350 {lab=SHORT}
C {lab_pin.sym} 2020 -350 1 1 {name=p63 sig_type=std_logic lab=SHORT}
N 2020 -270 2020 -250 {lab=VSS}
C {lab_pin.sym} 2020 -250 3 1 {name=p64 sig_type=std_logic lab=VSS}
N 1980 -300 1960 -300 {lab=RESERVOIR}
C {lab_pin.sym} 1960 -300 0 0 {name=p65 sig_type=std_logic lab=RESERVOIR}
N 2020 -300 2040 -300 {lab=VSS}
C {lab_pin.sym} 2040 -300 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {mode inverter, static: short is high unless reservoir is} 2050 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=CIN
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
N -200 170 -200 150 {lab=INP}
C {lab_pin.sym} -200 150 1 1 {name=p75 sig_type=std_logic lab=INP}
N -200 230 -200 250 {lab=VSS}
C {lab_pin.sym} -200 250 3 1 {name=p76 sig_type=std_logic lab=VSS}
T {input shunt, 5 pF: inp is driven through r2, about 84 kohm, and n1 reaches it} -170 160 0 0 0.2 0.2 {}
T {through m2's gate-drain overlap} -170 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -300 0 0 {name=CP1
model=cparasitic
C=20f
spiceprefix=X}
N 2300 -330 2300 -350 {lab=N1}
C {lab_pin.sym} 2300 -350 1 1 {name=p67 sig_type=std_logic lab=N1}
N 2300 -270 2300 -250 {lab=VSS}
C {lab_pin.sym} 2300 -250 3 1 {name=p68 sig_type=std_logic lab=VSS}
T {first-stage output, 60 um of wire} 2330 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -160 0 0 {name=CP2
model=cparasitic
C=10f
spiceprefix=X}
N 2300 -190 2300 -210 {lab=NZ}
C {lab_pin.sym} 2300 -210 1 1 {name=p69 sig_type=std_logic lab=NZ}
N 2300 -130 2300 -110 {lab=VSS}
C {lab_pin.sym} 2300 -110 3 1 {name=p70 sig_type=std_logic lab=VSS}
T {miller node, 30 um of wire} 2330 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -20 0 0 {name=CP3
model=cparasitic
C=50f
spiceprefix=X}
N 2300 -50 2300 -70 {lab=OUT}
C {lab_pin.sym} 2300 -70 1 1 {name=p71 sig_type=std_logic lab=OUT}
N 2300 10 2300 30 {lab=VSS}
C {lab_pin.sym} 2300 30 3 1 {name=p72 sig_type=std_logic lab=VSS}
T {out, 150 um of wide wire to the pad} 2330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 120 0 0 {name=CP4
model=cparasitic
C=20f
spiceprefix=X}
N 2300 90 2300 70 {lab=P1}
C {lab_pin.sym} 2300 70 1 1 {name=p73 sig_type=std_logic lab=P1}
N 2300 150 2300 170 {lab=VSS}
C {lab_pin.sym} 2300 170 3 1 {name=p74 sig_type=std_logic lab=VSS}
T {pull-up gate, 60 um of wire} 2330 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RISO
w=2u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 500 370 500 350 {lab=OI}
C {lab_pin.sym} 500 350 1 1 {name=p81 sig_type=std_logic lab=OI}
N 500 430 500 450 {lab=OUT}
C {lab_pin.sym} 500 450 3 1 {name=p82 sig_type=std_logic lab=OUT}
T {isolation resistor, 520 ohm: above the inner loop's crossing a reservoir of 1 nF} 530 360 0 0 0.2 0.2 {}
T {or more looks like this resistor to oi, not like a capacitor} 530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MSI
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 820 370 820 350 {lab=OI}
C {lab_pin.sym} 820 350 1 1 {name=p83 sig_type=std_logic lab=OI}
N 820 430 820 450 {lab=OUT}
C {lab_pin.sym} 820 450 3 1 {name=p84 sig_type=std_logic lab=OUT}
N 780 400 760 400 {lab=SHORT}
C {lab_pin.sym} 760 400 0 0 {name=p85 sig_type=std_logic lab=SHORT}
N 820 400 840 400 {lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=p86 sig_type=std_logic lab=VSS}
T {shorts riso unless reservoir is high} 850 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 400 0 0 {name=RF
w=1u
l=3000u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1100 370 1100 350 {lab=INM}
C {lab_pin.sym} 1100 350 1 1 {name=p87 sig_type=std_logic lab=INM}
N 1100 430 1100 450 {lab=G1}
C {lab_pin.sym} 1100 450 3 1 {name=p88 sig_type=std_logic lab=G1}
T {feedback resistor, 4 mohm: with cf, 80 us, above riso times 100 nF} 1130 360 0 0 0.2 0.2 {}
T {so the pin's loop crosses before the pole of riso and the reservoir} 1130 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MSF
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 370 1420 350 {lab=INM}
C {lab_pin.sym} 1420 350 1 1 {name=p89 sig_type=std_logic lab=INM}
N 1420 430 1420 450 {lab=G1}
C {lab_pin.sym} 1420 450 3 1 {name=p90 sig_type=std_logic lab=G1}
N 1380 400 1360 400 {lab=SHORT}
C {lab_pin.sym} 1360 400 0 0 {name=p91 sig_type=std_logic lab=SHORT}
N 1420 400 1440 400 {lab=VSS}
C {lab_pin.sym} 1440 400 0 1 {name=p92 sig_type=std_logic lab=VSS}
T {shorts rf unless reservoir is high} 1450 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=CF
model=cap_cmim
w=118u
l=118u
m=1
spiceprefix=X}
N 1700 370 1700 350 {lab=OI}
C {lab_pin.sym} 1700 350 1 1 {name=p93 sig_type=std_logic lab=OI}
N 1700 430 1700 450 {lab=FG}
C {lab_pin.sym} 1700 450 3 1 {name=p94 sig_type=std_logic lab=FG}
T {inner feedback, 20 pF: above 2 khz m1 sees oi, not the pin} 1730 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MCFS
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2020 370 2020 350 {lab=FG}
C {lab_pin.sym} 2020 350 1 1 {name=p95 sig_type=std_logic lab=FG}
N 2020 430 2020 450 {lab=G1}
C {lab_pin.sym} 2020 450 3 1 {name=p96 sig_type=std_logic lab=G1}
N 1980 400 1960 400 {lab=RESERVOIR}
C {lab_pin.sym} 1960 400 0 0 {name=p97 sig_type=std_logic lab=RESERVOIR}
N 2020 400 2040 400 {lab=VSS}
C {lab_pin.sym} 2040 400 0 1 {name=p98 sig_type=std_logic lab=VSS}
T {connects cf to g1 when reservoir is high} 2050 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MCFN
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2320 370 2320 350 {lab=FG}
C {lab_pin.sym} 2320 350 1 1 {name=p99 sig_type=std_logic lab=FG}
N 2320 430 2320 450 {lab=OI}
C {lab_pin.sym} 2320 450 3 1 {name=p100 sig_type=std_logic lab=OI}
N 2280 400 2260 400 {lab=SHORT}
C {lab_pin.sym} 2260 400 0 0 {name=p101 sig_type=std_logic lab=SHORT}
N 2320 400 2340 400 {lab=VSS}
C {lab_pin.sym} 2340 400 0 1 {name=p102 sig_type=std_logic lab=VSS}
T {otherwise holds cf's free plate on oi, so no node floats} 2350 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 400 0 0 {name=CP5
model=cparasitic
C=20f
spiceprefix=X}
N 2600 370 2600 350 {lab=OI}
C {lab_pin.sym} 2600 350 1 1 {name=p103 sig_type=std_logic lab=OI}
N 2600 430 2600 450 {lab=VSS}
C {lab_pin.sym} 2600 450 3 1 {name=p104 sig_type=std_logic lab=VSS}
T {output stage node, 60 um of wire} 2630 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 600 0 0 {name=CP6
model=cparasitic
C=20f
spiceprefix=X}
N 2600 570 2600 550 {lab=G1}
C {lab_pin.sym} 2600 550 1 1 {name=p105 sig_type=std_logic lab=G1}
N 2600 630 2600 650 {lab=VSS}
C {lab_pin.sym} 2600 650 3 1 {name=p106 sig_type=std_logic lab=VSS}
T {pair gates, 60 um of wire} 2630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MB
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 220 570 220 550 {lab=P1}
C {lab_pin.sym} 220 550 1 1 {name=p107 sig_type=std_logic lab=P1}
N 220 630 220 650 {lab=Z}
C {lab_pin.sym} 220 650 3 1 {name=p108 sig_type=std_logic lab=Z}
N 180 600 160 600 {lab=D1}
C {lab_pin.sym} 160 600 0 0 {name=p109 sig_type=std_logic lab=D1}
N 220 600 240 600 {lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=p110 sig_type=std_logic lab=VSS}
T {limits m11 to what m1's side can carry: in series it passes the summed current} 250 560 0 0 0.2 0.2 {}
T {while m1 conducts, and cuts the pull-up once vref is above inp and d1 falls} 250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MBX
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 570 520 550 {lab=P1}
C {lab_pin.sym} 520 550 1 1 {name=p111 sig_type=std_logic lab=P1}
N 520 630 520 650 {lab=Z}
C {lab_pin.sym} 520 650 3 1 {name=p112 sig_type=std_logic lab=Z}
N 480 600 460 600 {lab=RESERVOIR}
C {lab_pin.sym} 460 600 0 0 {name=p113 sig_type=std_logic lab=RESERVOIR}
N 520 600 540 600 {lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=p114 sig_type=std_logic lab=VSS}
T {shorts mb when reservoir is high: through cf, m1 then follows oi} 550 560 0 0 0.2 0.2 {}
T {and mb would close a loop around cc} 550 580 0 0 0.2 0.2 {}
