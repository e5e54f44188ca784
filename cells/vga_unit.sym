v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=BP dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BN dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=SP dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=SN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=GP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=QON dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=DB dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=REF dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=NBL dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VCC dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@name} 65 120 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {BP} -55 -127 0 0 0.15 0.15 {}
T {BN} -55 -107 0 0 0.15 0.15 {}
T {SP} 55 -127 0 1 0.15 0.15 {}
T {SN} 55 -107 0 1 0.15 0.15 {}
T {GP} -55 -67 0 0 0.15 0.15 {}
T {GN} -55 -47 0 0 0.15 0.15 {}
T {QON} -55 -27 0 0 0.15 0.15 {}
T {D} -55 13 0 0 0.15 0.15 {}
T {DB} -55 33 0 0 0.15 0.15 {}
T {REF} -55 73 0 0 0.15 0.15 {}
T {NBL} -55 93 0 0 0.15 0.15 {}
T {VCC} 5 -137 0 0 0.15 0.15 {}
T {VSS} 5 122 0 0 0.15 0.15 {}
