v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil l=@l q=@q"
template="name=L1 spiceprefix=X l=1n q=10"
}
V {}
S {}
E {}
L 4 -20 -30 -20 -20 {}
L 4 20 -30 20 -20 {}
L 4 0 0 0 30 {}
A 4 -15 -15 5 0 360 {}
A 4 -5 -15 5 0 360 {}
A 4 5 -15 5 0 360 {}
A 4 15 -15 5 0 360 {}
B 5 -22.5 -32.5 -17.5 -27.5 {name=A dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=B dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=CT dir=inout}
T {@name} 25 -10 0 0 0.2 0.2 {}
T {@l} 25 5 0 0 0.2 0.2 {}
