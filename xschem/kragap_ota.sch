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
T {out follows vdd above the core loop's bandwidth, because the miller loop ties it to x} -620 -320 0 0 0.2 0.2 {}
T {pair bulk on its tail: no gate-to-well coupling from vdd into va and vb} -620 -280 0 0 0.2 0.2 {}
T {nb is the start-up's sense node and is not loaded here} -620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MT
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 20 -670 20 -650 {lab=TAIL}
C {lab_pin.sym} 20 -650 3 1 {name=p1 sig_type=std_logic lab=TAIL}
N 20 -730 20 -750 {lab=VDD}
C {lab_pin.sym} 20 -750 1 1 {name=p2 sig_type=std_logic lab=VDD}
N -20 -700 -40 -700 {lab=PB}
C {lab_pin.sym} -40 -700 0 0 {name=p3 sig_type=std_logic lab=PB}
N 20 -700 40 -700 {lab=VDD}
C {lab_pin.sym} 40 -700 0 1 {name=p4 sig_type=std_logic lab=VDD}
T {tail, one bias unit, 5 uA} 50 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=M1
l=4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -180 -470 -180 -450 {lab=F1}
C {lab_pin.sym} -180 -450 3 1 {name=p5 sig_type=std_logic lab=F1}
N -180 -530 -180 -550 {lab=TAIL}
C {lab_pin.sym} -180 -550 1 1 {name=p6 sig_type=std_logic lab=TAIL}
N -220 -500 -240 -500 {lab=INM}
C {lab_pin.sym} -240 -500 0 0 {name=p7 sig_type=std_logic lab=INM}
N -180 -500 -160 -500 {lab=TAIL}
C {lab_pin.sym} -160 -500 0 1 {name=p8 sig_type=std_logic lab=TAIL}
T {pair, 400 um2, 0.23 mV sigma} -150 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=M2
l=4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 220 -470 220 -450 {lab=F2}
C {lab_pin.sym} 220 -450 3 1 {name=p9 sig_type=std_logic lab=F2}
N 220 -530 220 -550 {lab=TAIL}
C {lab_pin.sym} 220 -550 1 1 {name=p10 sig_type=std_logic lab=TAIL}
N 180 -500 160 -500 {lab=INP}
C {lab_pin.sym} 160 -500 0 0 {name=p11 sig_type=std_logic lab=INP}
N 220 -500 240 -500 {lab=TAIL}
C {lab_pin.sym} 240 -500 0 1 {name=p12 sig_type=std_logic lab=TAIL}
T {pair, as m1} 250 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M3
l=20u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -180 130 -180 150 {lab=VSS}
C {lab_pin.sym} -180 150 3 1 {name=p13 sig_type=std_logic lab=VSS}
N -180 70 -180 50 {lab=F1}
C {lab_pin.sym} -180 50 1 1 {name=p14 sig_type=std_logic lab=F1}
N -220 100 -240 100 {lab=NBL}
C {lab_pin.sym} -240 100 0 0 {name=p15 sig_type=std_logic lab=NBL}
N -180 100 -160 100 {lab=VSS}
C {lab_pin.sym} -160 100 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {fold sink, 5 uA from nbl, 400 um2, 0.25 mV at the input} -150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M4
l=20u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 220 130 220 150 {lab=VSS}
C {lab_pin.sym} 220 150 3 1 {name=p17 sig_type=std_logic lab=VSS}
N 220 70 220 50 {lab=F2}
C {lab_pin.sym} 220 50 1 1 {name=p18 sig_type=std_logic lab=F2}
N 180 100 160 100 {lab=NBL}
C {lab_pin.sym} 160 100 0 0 {name=p19 sig_type=std_logic lab=NBL}
N 220 100 240 100 {lab=VSS}
C {lab_pin.sym} 240 100 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {fold sink, as m3} 250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=M5
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -180 -70 -180 -50 {lab=F1}
C {lab_pin.sym} -180 -50 3 1 {name=p21 sig_type=std_logic lab=F1}
N -180 -130 -180 -150 {lab=D1}
C {lab_pin.sym} -180 -150 1 1 {name=p22 sig_type=std_logic lab=D1}
N -220 -100 -240 -100 {lab=NC}
C {lab_pin.sym} -240 -100 0 0 {name=p23 sig_type=std_logic lab=NC}
N -180 -100 -160 -100 {lab=VSS}
C {lab_pin.sym} -160 -100 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {cascode, 1u: with 2u the 125 c operating point came from source stepping} -150 -140 0 0 0.2 0.2 {}
T {and newton's method moved vtemp 5 uV from it} -150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M6
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 220 -70 220 -50 {lab=F2}
C {lab_pin.sym} 220 -50 3 1 {name=p25 sig_type=std_logic lab=F2}
N 220 -130 220 -150 {lab=X}
C {lab_pin.sym} 220 -150 1 1 {name=p26 sig_type=std_logic lab=X}
N 180 -100 160 -100 {lab=NC}
C {lab_pin.sym} 160 -100 0 0 {name=p27 sig_type=std_logic lab=NC}
N 220 -100 240 -100 {lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {cascode, as m5} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M7
l=8u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -180 -270 -180 -250 {lab=D1}
C {lab_pin.sym} -180 -250 3 1 {name=p29 sig_type=std_logic lab=D1}
N -180 -330 -180 -350 {lab=VDD}
C {lab_pin.sym} -180 -350 1 1 {name=p30 sig_type=std_logic lab=VDD}
N -220 -300 -240 -300 {lab=D1}
C {lab_pin.sym} -240 -300 0 0 {name=p31 sig_type=std_logic lab=D1}
N -180 -300 -160 -300 {lab=VDD}
C {lab_pin.sym} -160 -300 0 1 {name=p32 sig_type=std_logic lab=VDD}
T {mirror, small: its pole sits near 5 MHz, 0.15 mV at the input} -150 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M8
l=8u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 220 -270 220 -250 {lab=X}
C {lab_pin.sym} 220 -250 3 1 {name=p33 sig_type=std_logic lab=X}
N 220 -330 220 -350 {lab=VDD}
C {lab_pin.sym} 220 -350 1 1 {name=p34 sig_type=std_logic lab=VDD}
N 180 -300 160 -300 {lab=D1}
C {lab_pin.sym} 160 -300 0 0 {name=p35 sig_type=std_logic lab=D1}
N 220 -300 240 -300 {lab=VDD}
C {lab_pin.sym} 240 -300 0 1 {name=p36 sig_type=std_logic lab=VDD}
T {mirror, as m7} 250 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MC1
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 620 -670 620 -650 {lab=NC}
C {lab_pin.sym} 620 -650 3 1 {name=p37 sig_type=std_logic lab=NC}
N 620 -730 620 -750 {lab=VDD}
C {lab_pin.sym} 620 -750 1 1 {name=p38 sig_type=std_logic lab=VDD}
N 580 -700 560 -700 {lab=PB}
C {lab_pin.sym} 560 -700 0 0 {name=p39 sig_type=std_logic lab=PB}
N 620 -700 640 -700 {lab=VDD}
C {lab_pin.sym} 640 -700 0 1 {name=p40 sig_type=std_logic lab=VDD}
T {a quarter bias unit} 650 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MC2
l=15u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 620 -470 620 -450 {lab=VSS}
C {lab_pin.sym} 620 -450 3 1 {name=p41 sig_type=std_logic lab=VSS}
N 620 -530 620 -550 {lab=NC}
C {lab_pin.sym} 620 -550 1 1 {name=p42 sig_type=std_logic lab=NC}
N 580 -500 560 -500 {lab=NC}
C {lab_pin.sym} 560 -500 0 0 {name=p43 sig_type=std_logic lab=NC}
N 620 -500 640 -500 {lab=VSS}
C {lab_pin.sym} 640 -500 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {folds at 0.38 V (ss, -40 C) to 0.59 V (ff, 125 C): sinks and pair saturated} 650 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=MLIM
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 -670 1020 -650 {lab=S9}
C {lab_pin.sym} 1020 -650 3 1 {name=p45 sig_type=std_logic lab=S9}
N 1020 -730 1020 -750 {lab=VDD}
C {lab_pin.sym} 1020 -750 1 1 {name=p46 sig_type=std_logic lab=VDD}
N 980 -700 960 -700 {lab=PB}
C {lab_pin.sym} 960 -700 0 0 {name=p47 sig_type=std_logic lab=PB}
N 1020 -700 1040 -700 {lab=VDD}
C {lab_pin.sym} 1040 -700 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {four bias units in triode: no pull-up while the core is off} 1050 -740 0 0 0.2 0.2 {}
T {with eight, the 125 c operating point was reached only by source stepping and lay 7 uV} 1050 -760 0 0 0.2 0.2 {}
T {in vtemp from where newton's method took it at slow_cold} 1050 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=M9
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 -470 1020 -450 {lab=OUT}
C {lab_pin.sym} 1020 -450 3 1 {name=p49 sig_type=std_logic lab=OUT}
N 1020 -530 1020 -550 {lab=S9}
C {lab_pin.sym} 1020 -550 1 1 {name=p50 sig_type=std_logic lab=S9}
N 980 -500 960 -500 {lab=X}
C {lab_pin.sym} 960 -500 0 0 {name=p51 sig_type=std_logic lab=X}
N 1020 -500 1040 -500 {lab=VDD}
C {lab_pin.sym} 1040 -500 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {output, miller loop through cc} 1050 -540 0 0 0.2 0.2 {}
T {x must track d1 over temperature, since m8 copies m7 at x's drain voltage: at l=1u} 1050 -480 0 0 0.2 0.2 {}
T {x rose 0.19 v against d1 from -40 to 125 c and the offset moved by 0.13 mV, at 4u by 0.027 mV;} 1050 -460 0 0 0.2 0.2 {}
T {longer gates cost core loop margin (46 deg at 16u/8u, tt)} 1050 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M10
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1020 130 1020 150 {lab=VSS}
C {lab_pin.sym} 1020 150 3 1 {name=p53 sig_type=std_logic lab=VSS}
N 1020 70 1020 50 {lab=OUT}
C {lab_pin.sym} 1020 50 1 1 {name=p54 sig_type=std_logic lab=OUT}
N 980 100 960 100 {lab=YB}
C {lab_pin.sym} 960 100 0 0 {name=p55 sig_type=std_logic lab=YB}
N 1020 100 1040 100 {lab=VSS}
C {lab_pin.sym} 1040 100 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {pull-down, 5 uA, 0 to 10 uA with the first stage} 1050 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=M11
l=8u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1420 -470 1420 -450 {lab=YB}
C {lab_pin.sym} 1420 -450 3 1 {name=p57 sig_type=std_logic lab=YB}
N 1420 -530 1420 -550 {lab=VDD}
C {lab_pin.sym} 1420 -550 1 1 {name=p58 sig_type=std_logic lab=VDD}
N 1380 -500 1360 -500 {lab=D1}
C {lab_pin.sym} 1360 -500 0 0 {name=p59 sig_type=std_logic lab=D1}
N 1420 -500 1440 -500 {lab=VDD}
C {lab_pin.sym} 1440 -500 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {half of m7 into yb} 1450 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M12
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 130 1420 150 {lab=VSS}
C {lab_pin.sym} 1420 150 3 1 {name=p61 sig_type=std_logic lab=VSS}
N 1420 70 1420 50 {lab=YB}
C {lab_pin.sym} 1420 50 1 1 {name=p62 sig_type=std_logic lab=YB}
N 1380 100 1360 100 {lab=YB}
C {lab_pin.sym} 1360 100 0 0 {name=p63 sig_type=std_logic lab=YB}
N 1420 100 1440 100 {lab=VSS}
C {lab_pin.sym} 1440 100 0 1 {name=p64 sig_type=std_logic lab=VSS}
T {a quarter of m10} 1450 60 0 0 0.2 0.2 {}
T {m10 follows the fold current, not nb alone: an nb-biased sink pulls pg down harder} 1000 200 0 0 0.2 0.2 {}
T {as the core current rises, and that positive loop ran the start-up into a relaxation cycle} 1000 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -500 0 0 {name=RZ
w=1u
l=240u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1800 -530 1800 -550 {lab=X}
C {lab_pin.sym} 1800 -550 1 1 {name=p65 sig_type=std_logic lab=X}
N 1800 -470 1800 -450 {lab=NZ}
C {lab_pin.sym} 1800 -450 3 1 {name=p66 sig_type=std_logic lab=NZ}
T {nulling resistor, 62 kOhm, zero near the pg pole} 1830 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 1800 -330 1800 -350 {lab=NZ}
C {lab_pin.sym} 1800 -350 1 1 {name=p67 sig_type=std_logic lab=NZ}
N 1800 -270 1800 -250 {lab=OUT}
C {lab_pin.sym} 1800 -250 3 1 {name=p68 sig_type=std_logic lab=OUT}
T {miller cap, 1.35 pF} 1830 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=CD1
model=cap_cmim
w=5.8u
l=5.8u
m=1
spiceprefix=X}
N 1800 -130 1800 -150 {lab=D1}
C {lab_pin.sym} 1800 -150 1 1 {name=p69 sig_type=std_logic lab=D1}
N 1800 -70 1800 -50 {lab=VSS}
C {lab_pin.sym} 1800 -50 3 1 {name=p70 sig_type=std_logic lab=VSS}
T {matches x to vss (rz body, wire, m6 drain): on a supply edge m8 then} 1830 -140 0 0 0.2 0.2 {}
T {supplies what x draws, and the pair needs no error to do it} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -500 0 0 {name=CP1
model=cparasitic
C=20f
spiceprefix=X}
N 2200 -530 2200 -550 {lab=X}
C {lab_pin.sym} 2200 -550 1 1 {name=p71 sig_type=std_logic lab=X}
N 2200 -470 2200 -450 {lab=VSS}
C {lab_pin.sym} 2200 -450 3 1 {name=p72 sig_type=std_logic lab=VSS}
T {first-stage output, 60 um of wire} 2230 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=CP2
model=cparasitic
C=10f
spiceprefix=X}
N 2200 -330 2200 -350 {lab=NZ}
C {lab_pin.sym} 2200 -350 1 1 {name=p73 sig_type=std_logic lab=NZ}
N 2200 -270 2200 -250 {lab=VSS}
C {lab_pin.sym} 2200 -250 3 1 {name=p74 sig_type=std_logic lab=VSS}
T {miller node, 30 um of wire} 2230 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=CP3
model=cparasitic
C=40f
spiceprefix=X}
N 2200 -130 2200 -150 {lab=OUT}
C {lab_pin.sym} 2200 -150 1 1 {name=p75 sig_type=std_logic lab=OUT}
N 2200 -70 2200 -50 {lab=VSS}
C {lab_pin.sym} 2200 -50 3 1 {name=p76 sig_type=std_logic lab=VSS}
T {out, wire to the five core source gates} 2230 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -700 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 -670 2620 -650 {lab=NBL}
C {lab_pin.sym} 2620 -650 3 1 {name=p77 sig_type=std_logic lab=NBL}
N 2620 -730 2620 -750 {lab=VDD}
C {lab_pin.sym} 2620 -750 1 1 {name=p78 sig_type=std_logic lab=VDD}
N 2580 -700 2560 -700 {lab=PB}
C {lab_pin.sym} 2560 -700 0 0 {name=p79 sig_type=std_logic lab=PB}
N 2620 -700 2640 -700 {lab=VDD}
C {lab_pin.sym} 2640 -700 0 1 {name=p80 sig_type=std_logic lab=VDD}
T {copy of the tail, 5 uA} 2650 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MB2
l=20u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2620 70 2620 50 {lab=NBL}
C {lab_pin.sym} 2620 50 1 1 {name=p81 sig_type=std_logic lab=NBL}
N 2620 130 2620 150 {lab=VSS}
C {lab_pin.sym} 2620 150 3 1 {name=p82 sig_type=std_logic lab=VSS}
N 2580 100 2560 100 {lab=NBL}
C {lab_pin.sym} 2560 100 0 0 {name=p83 sig_type=std_logic lab=NBL}
N 2620 100 2640 100 {lab=VSS}
C {lab_pin.sym} 2640 100 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {fold sinks' diode, as m3; their 2.5 pF of gate sit here, not on nb} 2650 60 0 0 0.2 0.2 {}
