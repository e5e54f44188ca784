v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING LOAD} 0 -140 0 0 0.4 0.4 {}
C {coil.sym} 100 0 0 0 {name=coil l=0.285n q=10}
C {lab_pin.sym} 80 -30 0 0 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=SN}
C {lab_pin.sym} 100 30 0 0 {name=l3 sig_type=std_logic lab=VCC}
T {0.285 nH resonates near 24.5 GHz at tt with the drawn core's quad collectors, its summing wires and the followers, 23.85 at slow_cold and 25.15 at fast_hot, which leaves both extreme corners about the same amplitude margin over the band} 220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 220 0 0 {name=Rq w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 190 0 0 {name=l4 sig_type=std_logic lab=SP}
C {lab_pin.sym} 100 250 0 0 {name=l5 sig_type=std_logic lab=SN}
T {8.4 kohm of rppd: the coil's own loss sets the Q near 10, for gain at the hot end, where the lower pairs' Ic / VT is lowest, and the short rppd adds about 1 fF where 300 um of rsil added about 20 fF a side; the unit-cell quads load the node alike in every state} 220 180 0 0 0.25 0.25 {}
T {OUTPUT FOLLOWERS} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qo1 Nx=4 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 -30 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1020 30 0 1 {name=l8 sig_type=std_logic lab=oe1}
C {lab_pin.sym} 1020 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {1.3 mA drives the mixer quad bases at 24 GHz} 1120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 220 0 0 {name=Qo2 Nx=4 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 190 0 1 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 220 0 0 {name=l11 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 250 0 1 {name=l12 sig_type=std_logic lab=oe2}
C {lab_pin.sym} 1020 220 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {as Qo1} 1120 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 440 0 0 {name=Ro1 w=4u l=0.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 0 {name=l14 sig_type=std_logic lab=oe1}
C {lab_pin.sym} 1000 470 0 0 {name=l15 sig_type=std_logic lab=OUTP}
T {3 ohm emitter ballast against the follower's negative input resistance} 1120 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 660 0 0 {name=Ro2 w=4u l=0.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 630 0 0 {name=l16 sig_type=std_logic lab=oe2}
C {lab_pin.sym} 1000 690 0 0 {name=l17 sig_type=std_logic lab=OUTN}
T {as Ro1} 1120 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 880 0 0 {name=Rs1 w=2u l=28u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 850 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1000 910 0 0 {name=l19 sig_type=std_logic lab=s1}
T {100 ohm isolates the sink's drain capacitance} 1120 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 1100 0 0 {name=Rs2 w=2u l=28u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 1130 0 0 {name=l21 sig_type=std_logic lab=s2}
T {as Rs1} 1120 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1320 0 0 {name=Ms1 w=32.5u l=0.45u ng=6 m=1 ad=6.1p as=7.6p pd=34.6u ps=45.2u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1290 0 1 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 1320 0 0 {name=l23 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 1020 1350 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1320 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {1.3 mA sink, 6.5 bias units: the mixer quad takes under 0.7 mA peak at slow_cold; thick oxide, node follows VCC} 1120 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1540 0 0 {name=Ms2 w=32.5u l=0.45u ng=6 m=1 ad=6.1p as=7.6p pd=34.6u ps=45.2u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1510 0 1 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 1540 0 0 {name=l27 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 1020 1570 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1540 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {as Ms1} 1120 1500 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=SP}
C {iopin.sym} -300 30 0 0 {name=p1 lab=SN}
C {opin.sym} -300 60 0 0 {name=p2 lab=OUTP}
C {opin.sym} -300 90 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NBHV}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VCC}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
