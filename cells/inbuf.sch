v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT MATCH} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {1 pF, 6.6 ohm at 24 GHz against the 50 ohm match} 220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=C2 w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 190 0 0 {name=l3 sig_type=std_logic lab=LON}
C {lab_pin.sym} 100 250 0 0 {name=l4 sig_type=std_logic lab=bn}
T {1 pF, as C1} 220 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 100 440 0 0 {name=Rt1 w=2u l=13u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 410 0 0 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 100 470 0 0 {name=l6 sig_type=std_logic lab=VBCE}
T {50 ohm termination to the base level} 220 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 100 660 0 0 {name=Rt2 w=2u l=13u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 630 0 0 {name=l7 sig_type=std_logic lab=bn}
C {lab_pin.sym} 100 690 0 0 {name=l8 sig_type=std_logic lab=VBCE}
T {50 ohm termination to the base level} 220 620 0 0 0.25 0.25 {}
T {CE PAIR} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1 Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1.4 mA, 0.7 mA per emitter near peak fT} 1120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 220 0 0 {name=Q2 Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 190 0 1 {name=l13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 220 0 0 {name=l14 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 250 0 1 {name=l15 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1020 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.4 mA, as Q1} 1120 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 440 0 0 {name=Re1 w=4u l=9.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 0 {name=l17 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1000 470 0 0 {name=l18 sig_type=std_logic lab=tail}
T {20 ohm degeneration, gain of about 2 into the filter and 100 mV input range; 4 um wide for the current at 85 C} 1120 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1000 660 0 0 {name=Re2 w=4u l=9.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 630 0 0 {name=l19 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1000 690 0 0 {name=l20 sig_type=std_logic lab=tail}
T {20 ohm degeneration} 1120 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 880 0 0 {name=Mt w=70u l=0.45u ng=14 m=1 ad=14p as=14p pd=80.3u ps=80.3u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 850 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 880 0 0 {name=l22 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 1020 910 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2.8 mA tail, 14 times the 5 um bias diode at 200 uA; thick oxide because the node follows VCC} 1120 840 0 0 0.25 0.25 {}
T {LOAD} 1800 -140 0 0 0.4 0.4 {}
C {coil.sym} 1900 0 0 0 {name=coil l=1.9n q=10}
C {lab_pin.sym} 1880 -30 0 0 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1920 -30 0 1 {name=l26 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1900 30 0 0 {name=l27 sig_type=std_logic lab=ct}
T {1.9 nH resonates near 24 GHz at tt with the follower, shunt and wiring capacitance} 2020 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1900 220 0 0 {name=Rsh w=1u l=78u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 190 0 0 {name=l28 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1900 250 0 0 {name=l29 sig_type=std_logic lab=cn}
T {550 ohm shunt sets a low Q, so resonance drift moves the gain little} 2020 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1900 440 0 0 {name=Rct w=4u l=49.3u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 410 0 0 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1900 470 0 0 {name=l31 sig_type=std_logic lab=ct}
T {89 ohm drops the centre tap 0.25 V below VCC at 2.8 mA} 2020 400 0 0 0.25 0.25 {}
T {FOLLOWERS} 2700 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Qf1 Nx=4 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 -30 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2780 0 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2820 30 0 1 {name=l34 sig_type=std_logic lab=fe1}
C {lab_pin.sym} 2820 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {4.6 mA drives the filter's low input impedance without cut-off} 2920 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 220 0 0 {name=Qf2 Nx=4 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 190 0 1 {name=l36 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2780 220 0 0 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2820 250 0 1 {name=l38 sig_type=std_logic lab=fe2}
C {lab_pin.sym} 2820 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {as Qf1} 2920 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2800 440 0 0 {name=Rf1 w=4u l=0.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 410 0 0 {name=l40 sig_type=std_logic lab=fe1}
C {lab_pin.sym} 2800 470 0 0 {name=l41 sig_type=std_logic lab=FP}
T {3 ohm emitter ballast, damps the follower's negative input resistance} 2920 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2800 660 0 0 {name=Rf2 w=4u l=0.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 630 0 0 {name=l42 sig_type=std_logic lab=fe2}
C {lab_pin.sym} 2800 690 0 0 {name=l43 sig_type=std_logic lab=FN}
T {as Rf1} 2920 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2800 880 0 0 {name=Rs1 w=2u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 850 0 0 {name=l44 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2800 910 0 0 {name=l45 sig_type=std_logic lab=s1}
T {150 ohm isolates the sink's drain capacitance from the filter and leaves 0.4 V across the sink at slow_cold} 2920 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 2800 1100 0 0 {name=Rs2 w=2u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1070 0 0 {name=l46 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2800 1130 0 0 {name=l47 sig_type=std_logic lab=s2}
T {as Rs1} 2920 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1320 0 0 {name=Ms1 w=118u l=0.45u ng=23 m=1 ad=23.8p as=23.8p pd=136.7u ps=136.7u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1290 0 1 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2780 1320 0 0 {name=l49 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 2820 1350 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1320 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {4.46 mA sink, 23 fingers of 5.13 um (23.6 bias units of 200 uA): the filter's input takes up to 3.5 mA peak at tt, so the follower keeps at least 20 % of its bias; thick oxide, node follows VCC} 2920 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1540 0 0 {name=Ms2 w=118u l=0.45u ng=23 m=1 ad=23.8p as=23.8p pd=136.7u ps=136.7u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1510 0 1 {name=l52 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2780 1540 0 0 {name=l53 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 2820 1570 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1540 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {as Ms1} 2920 1500 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=LOP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=LON}
C {opin.sym} -300 60 0 0 {name=p2 lab=FP}
C {opin.sym} -300 90 0 0 {name=p3 lab=FN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBCE}
C {ipin.sym} -300 150 0 0 {name=p5 lab=NBHV}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VCC}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VSS}
