v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT FOLLOWERS} 40 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 270 -300 0 0 {name=Qd Nx=4 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {holds the follower collectors one Vbe below VCC, keeping their Vce near 1.1 V; 4 Nx for both followers} 330 -420 0 0 0.25 0.25 {}
C {lab_pin.sym} 290 -360 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 290 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 250 -300 250 -360 {lab=VCC}
N 250 -360 290 -360 {lab=VCC}
N 290 -360 290 -330 {lab=VCC}
N 290 -270 290 -200 {lab=cf}
N 140 -200 290 -200 {lab=cf}
N 290 -200 440 -200 {lab=cf}
N 140 -200 140 -130 {lab=cf}
N 440 -200 440 -130 {lab=cf}
C {sg13g2_pr/npn13G2.sym} 120 -100 0 0 {name=Qfp Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {1 mA: the coupling capacitor and 30 Nx of bases take about 0.8 mA peak at fast_hot, so at least 20 % of the bias is left at the trough} 40 -540 0 0 0.25 0.25 {}
C {lab_pin.sym} 40 -100 0 0 {name=l3 sig_type=std_logic lab=INP}
N 40 -100 100 -100 {lab=INP}
C {lab_pin.sym} 140 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 -100 0 0 {name=Qfn Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {as Qfp} 470 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 340 -100 0 0 {name=l5 sig_type=std_logic lab=INN}
N 340 -100 400 -100 {lab=INN}
C {lab_pin.sym} 440 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 140 -70 140 60 {lab=ep}
N 140 60 140 170 {lab=ep}
N 140 60 220 60 {lab=ep}
N 440 -70 440 60 {lab=en}
N 440 60 440 170 {lab=en}
N 440 60 520 60 {lab=en}
T {COUPLING} 220 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 220 90 0 0 {name=Ccp w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
T {1 pF against about 100 fF of base load} 230 30 0 0 0.25 0.25 {}
N 220 120 220 150 {lab=bp}
N 220 150 300 150 {lab=bp}
N 300 150 300 180 {lab=bp}
C {lab_pin.sym} 300 150 0 1 {name=l7 sig_type=std_logic lab=bp}
C {sg13g2_pr/rppd.sym} 300 210 0 0 {name=Rbp w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5 kohm from the base level, 12 mV of base-current drop} 230 260 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 240 0 1 {name=l8 sig_type=std_logic lab=LPB}
C {sg13g2_pr/cap_cmim.sym} 520 90 0 0 {name=Ccn w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
N 520 120 520 150 {lab=bn}
N 520 150 600 150 {lab=bn}
N 600 150 600 180 {lab=bn}
C {lab_pin.sym} 600 150 0 1 {name=l9 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 600 210 0 0 {name=Rbn w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as Ccp and Rbp} 530 30 0 0 0.25 0.25 {}
C {lab_pin.sym} 600 240 0 1 {name=l10 sig_type=std_logic lab=LPB}
T {FOLLOWER SINKS} 40 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 0 {name=Mfp w=100u l=0.45u ng=20 m=1 ad=19p as=20.5p pd=107.6u ps=118.2u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {1 mA, ten times Mn1; 20 fingers keep the saturation voltage near 0.2 V, under the 0.3 V emitter at slow_cold; thick oxide, node follows VCC} 40 440 0 0 0.25 0.25 {}
C {lab_pin.sym} 140 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=Mfn w=100u l=0.45u ng=20 m=1 ad=19p as=20.5p pd=107.6u ps=118.2u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {as Mfp} 470 260 0 0 0.25 0.25 {}
C {lab_pin.sym} 440 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 100 200 100 300 {lab=ng}
N 100 300 400 300 {lab=ng}
N 400 200 400 300 {lab=ng}
N 400 300 940 300 {lab=ng}
N 940 300 940 200 {lab=ng}
T {SINK BIAS} 720 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=Mp1 w=10u l=0.5u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 800 -130 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 -100 0 1 {name=l16 sig_type=std_logic lab=VCC}
N 760 -100 760 -50 {lab=pd}
N 760 -50 800 -50 {lab=pd}
N 800 -70 800 -50 {lab=pd}
N 800 -50 800 170 {lab=pd}
N 760 -100 760 -160 {lab=pd}
N 760 -160 940 -160 {lab=pd}
N 940 -160 940 -100 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=Mp2 w=5u l=0.5u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {half of Mp1, 0.1 mA into Mn1} 1000 -160 0 0 0.25 0.25 {}
C {lab_pin.sym} 980 -130 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 -100 0 1 {name=l18 sig_type=std_logic lab=VCC}
N 980 -70 980 140 {lab=ng}
N 980 140 980 170 {lab=ng}
N 940 200 940 140 {lab=ng}
N 940 140 980 140 {lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=Mr w=5u l=0.45u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {one bias unit of the sink line, 0.2 mA} 640 100 0 0 0.25 0.25 {}
C {lab_pin.sym} 760 200 0 0 {name=l19 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 800 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=Mn1 w=10u l=0.45u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {10 um at 0.1 mA puts the sinks near 0.2 V of saturation voltage at slow_cold, where the sink line itself needs 0.34 V} 1000 220 0 0 0.25 0.25 {}
C {lab_pin.sym} 980 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {SLICES} 1560 -480 0 0 0.4 0.4 {}
T {every slice is its weight in identical units, so its devices, bleeds and wiring scale with the weight} 1720 -440 0 0 0.25 0.25 {}
C {vga_unit.sym} 1600 -200 0 0 {name=xu1}
C {vga_unit.sym} 1600 300 0 0 {name=xu2[1:0]}
C {vga_unit.sym} 1600 800 0 0 {name=xu4[3:0]}
C {vga_unit.sym} 1600 1300 0 0 {name=xu8[7:0]}
C {lab_pin.sym} 1520 -320 0 0 {name=l24 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 -300 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 -260 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 -240 0 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 -220 0 0 {name=l28 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 -180 0 0 {name=l29 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1520 -160 0 0 {name=l30 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1520 -120 0 0 {name=l31 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 -100 0 0 {name=l32 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 -320 0 1 {name=l33 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 -300 0 1 {name=l34 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 -360 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 180 0 0 {name=l37 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 200 0 0 {name=l38 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 240 0 0 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 260 0 0 {name=l40 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 280 0 0 {name=l41 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 320 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 340 0 0 {name=l43 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1520 380 0 0 {name=l44 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 400 0 0 {name=l45 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 180 0 1 {name=l46 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 200 0 1 {name=l47 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 140 0 1 {name=l48 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 460 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 680 0 0 {name=l50 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 700 0 0 {name=l51 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 740 0 0 {name=l52 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 760 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 780 0 0 {name=l54 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 820 0 0 {name=l55 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 840 0 0 {name=l56 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1520 880 0 0 {name=l57 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 900 0 0 {name=l58 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 680 0 1 {name=l59 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 700 0 1 {name=l60 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 640 0 1 {name=l61 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 960 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1180 0 0 {name=l63 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 1200 0 0 {name=l64 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 1240 0 0 {name=l65 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 1260 0 0 {name=l66 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 1280 0 0 {name=l67 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 1320 0 0 {name=l68 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 1340 0 0 {name=l69 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 1380 0 0 {name=l70 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 1400 0 0 {name=l71 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 1180 0 1 {name=l72 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 1200 0 1 {name=l73 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 1140 0 1 {name=l74 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 1460 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {SIGN DRIVER} 2800 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=Mip w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2920 -330 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2920 -300 0 1 {name=l77 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -180 0 0 {name=Min w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {local inverter gives the complement of the sign bit} 2740 -120 0 0 0.25 0.25 {}
C {lab_pin.sym} 2920 -180 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -150 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2880 -300 2840 -300 {lab=NEG}
N 2840 -300 2840 -240 {lab=NEG}
N 2840 -240 2840 -180 {lab=NEG}
N 2840 -180 2880 -180 {lab=NEG}
N 2800 -240 2840 -240 {lab=NEG}
C {lab_pin.sym} 2800 -240 0 0 {name=l80 sig_type=std_logic lab=NEG}
N 2920 -270 2920 -240 {lab=negb}
N 2920 -240 2920 -210 {lab=negb}
N 2920 -240 3040 -240 {lab=negb}
N 3040 -240 3040 100 {lab=negb}
N 3040 100 3440 100 {lab=negb}
N 3440 100 3440 0 {lab=negb}
N 3440 0 3460 0 {lab=negb}
C {sg13g2_pr/rppd.sym} 3400 -400 0 0 {name=R0 w=2u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {500 ohm, 0.15 V common drop at 0.3 mA sets the on level} 3440 -440 0 0 0.25 0.25 {}
C {lab_pin.sym} 3400 -430 0 0 {name=l81 sig_type=std_logic lab=VCC}
N 3400 -370 3400 -340 {lab=gx}
N 3300 -340 3400 -340 {lab=gx}
N 3400 -340 3500 -340 {lab=gx}
N 3300 -340 3300 -310 {lab=gx}
N 3500 -340 3500 -310 {lab=gx}
C {sg13g2_pr/rppd.sym} 3300 -280 0 0 {name=Rp w=2u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3500 -280 0 0 {name=Rn w=2u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 kohm each, a further 0.3 V on the pulled line sets the off level} 3540 -300 0 0 0.25 0.25 {}
N 3300 -250 3300 -150 {lab=gp}
N 3300 -150 3300 -30 {lab=gp}
N 3300 -150 3200 -150 {lab=gp}
N 3200 -150 3200 -120 {lab=gp}
C {lab_pin.sym} 3200 -150 0 0 {name=l82 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 3200 -90 0 0 {name=Cgp w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF each, AC ground for the quad bases, 0.5 ns settling with the 1 kohm} 3000 -40 0 0 0.25 0.25 {}
C {lab_pin.sym} 3200 -60 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 3500 -250 3500 -150 {lab=gn}
N 3500 -150 3500 -30 {lab=gn}
N 3500 -150 3600 -150 {lab=gn}
N 3600 -150 3600 -120 {lab=gn}
C {lab_pin.sym} 3600 -150 0 1 {name=l84 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 3600 -90 0 0 {name=Cgn w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3600 -60 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 0 0 0 {name=Mb w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {Mb and Ma thick oxide because the drains sit near VCC; wide so that 1.08 V switches them fully} 3000 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 3260 0 0 0 {name=l86 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 3300 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 0 0 0 {name=Ma w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3500 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 3300 30 3300 60 {lab=st}
N 3500 30 3500 60 {lab=st}
N 3300 60 3400 60 {lab=st}
N 3400 60 3500 60 {lab=st}
N 3400 60 3400 170 {lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 200 0 0 {name=Mt w=48u l=1u ng=4 m=1 ad=9.12p as=12.72p pd=49.52u ps=74.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {0.3 mA tail, 6 times the NBLV diode; the node stays below 1.2 V} 3440 240 0 0 0.25 0.25 {}
C {lab_pin.sym} 3360 200 0 0 {name=l89 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 3400 200 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 230 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {BLEED LINE FILTER} 3860 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 3900 -300 0 0 {name=Rbl w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {200 kohm with Cbl holds the bleeds off for 100 ns after IREF arrives, while the lower-pair bases settle} 3940 -360 0 0 0.25 0.25 {}
C {lab_pin.sym} 3900 -330 0 0 {name=l92 sig_type=std_logic lab=NBLV}
N 3900 -270 3900 -200 {lab=nblf}
N 3900 -200 3900 -150 {lab=nblf}
N 3900 -200 4000 -200 {lab=nblf}
C {lab_pin.sym} 4000 -200 0 1 {name=l93 sig_type=std_logic lab=nblf}
C {sg13g2_pr/cap_cmim.sym} 3900 -120 0 0 {name=Cbl w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
T {0.5 pF} 3940 -130 0 0 0.25 0.25 {}
C {lab_pin.sym} 3900 -90 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -460 0 0 {name=p0 lab=INP}
C {ipin.sym} -700 -430 0 0 {name=p1 lab=INN}
C {opin.sym} -700 -400 0 0 {name=p2 lab=SP}
C {opin.sym} -700 -370 0 0 {name=p3 lab=SN}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=D0}
C {ipin.sym} -700 -310 0 0 {name=p5 lab=D1}
C {ipin.sym} -700 -280 0 0 {name=p6 lab=D2}
C {ipin.sym} -700 -250 0 0 {name=p7 lab=D3}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=DB0}
C {ipin.sym} -700 -190 0 0 {name=p9 lab=DB1}
C {ipin.sym} -700 -160 0 0 {name=p10 lab=DB2}
C {ipin.sym} -700 -130 0 0 {name=p11 lab=DB3}
C {ipin.sym} -700 -100 0 0 {name=p12 lab=NEG}
C {ipin.sym} -700 -70 0 0 {name=p13 lab=REF}
C {ipin.sym} -700 -40 0 0 {name=p14 lab=LPB}
C {ipin.sym} -700 -10 0 0 {name=p15 lab=QON}
C {ipin.sym} -700 20 0 0 {name=p16 lab=NBHV}
C {ipin.sym} -700 50 0 0 {name=p17 lab=NBLV}
C {iopin.sym} -700 80 0 0 {name=p18 lab=VCC}
C {iopin.sym} -700 110 0 0 {name=p19 lab=VDDD}
C {iopin.sym} -700 140 0 0 {name=p20 lab=VSS}
C {lab_wire.sym} 140 60 0 0 {name=l95 sig_type=std_logic lab=ep}
C {lab_wire.sym} 440 60 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_wire.sym} 290 -200 0 0 {name=l97 sig_type=std_logic lab=cf}
C {lab_wire.sym} 400 300 0 0 {name=l98 sig_type=std_logic lab=ng}
C {lab_wire.sym} 800 -50 0 0 {name=l99 sig_type=std_logic lab=pd}
C {lab_wire.sym} 2920 -240 0 0 {name=l100 sig_type=std_logic lab=negb}
C {lab_wire.sym} 3400 -340 0 0 {name=l101 sig_type=std_logic lab=gx}
C {lab_wire.sym} 3400 60 0 0 {name=l102 sig_type=std_logic lab=st}
