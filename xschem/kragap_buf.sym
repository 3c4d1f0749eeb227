v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 140 0 160 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 100 0 80 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=NB dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=PB dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=RESERVOIR dir=in}
T {VDD} 5 -97.5 0 0 0.2 0.2 {}
T {VSS} 5 122.5 0 0 0.2 0.2 {}
T {INP} -75 -67.5 0 0 0.2 0.2 {}
T {INM} -75 -27.5 0 0 0.2 0.2 {}
T {NB} -75 12.5 0 0 0.2 0.2 {}
T {PB} -75 52.5 0 0 0.2 0.2 {}
T {RESERVOIR} -75 92.5 0 0 0.2 0.2 {}
T {OUT} 45 -7.5 0 0 0.2 0.2 {}
T {@symname} -45 110 0 0 0.2 0.2 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
