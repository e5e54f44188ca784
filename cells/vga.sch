v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT FOLLOWERS} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Qd Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=cf}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {holds the follower collectors one Vbe below VCC, keeping their Vce near 1.1 V} 220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Qfp Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 190 0 1 {name=l5 sig_type=std_logic lab=cf}
C {lab_pin.sym} 80 220 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 250 0 1 {name=l7 sig_type=std_logic lab=ep}
C {lab_pin.sym} 120 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.8 mA isolates the filter from the 23 Nx of lower-pair bases} 220 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=Qfn Nx=2 selft=1 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 120 410 0 1 {name=l9 sig_type=std_logic lab=cf}
C {lab_pin.sym} 80 440 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 470 0 1 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 440 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as Qfp} 220 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 660 0 0 {name=Mfp w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 630 0 1 {name=l13 sig_type=std_logic lab=ep}
C {lab_pin.sym} 80 660 0 0 {name=l14 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 120 690 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 660 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {0.8 mA sink, 4 bias units; thick oxide, node follows VCC} 220 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=Mfn w=20u l=0.45u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 850 0 1 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 880 0 0 {name=l18 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 120 910 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 880 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as Mfp} 220 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=Ccp w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l21 sig_type=std_logic lab=ep}
C {lab_pin.sym} 100 1130 0 0 {name=l22 sig_type=std_logic lab=bp}
T {1 pF against about 100 fF of base load, 0.9 dB of loss} 220 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 1320 0 0 {name=Ccn w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 1290 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 100 1350 0 0 {name=l24 sig_type=std_logic lab=bn}
T {as Ccp} 220 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 1540 0 0 {name=Rbp w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1510 0 0 {name=l25 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 100 1570 0 0 {name=l26 sig_type=std_logic lab=bp}
T {5 kohm feeds the ground-referenced base level, 12 mV of base-current drop} 220 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 1760 0 0 {name=Rbn w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1730 0 0 {name=l27 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 100 1790 0 0 {name=l28 sig_type=std_logic lab=bn}
T {as Rbp} 220 1720 0 0 0.25 0.25 {}
T {SLICE 1} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qla1 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 30 0 1 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one Nx a unit, so every on slice runs at 0.125 mA per emitter and one transit phase; selft=0 because an off slice carries no current, which stalls the self-heating model} 1120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 220 0 0 {name=Qlb1 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 190 0 1 {name=l33 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 980 220 0 0 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 250 0 1 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as Qla1} 1120 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 440 0 0 {name=Qu11 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 410 0 1 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 980 440 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 470 0 1 {name=l39 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 1020 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {quad sized to the slice; selft=0 because half the quad is always off} 1120 400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 660 0 0 {name=Qu21 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 630 0 1 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 980 660 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 690 0 1 {name=l43 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 1020 660 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as Qu11} 1120 620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 880 0 0 {name=Qu31 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 850 0 1 {name=l45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 980 880 0 0 {name=l46 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 910 0 1 {name=l47 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1020 880 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as Qu11} 1120 840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1100 0 0 {name=Qu41 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1020 1070 0 1 {name=l49 sig_type=std_logic lab=SP}
C {lab_pin.sym} 980 1100 0 0 {name=l50 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 1130 0 1 {name=l51 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1020 1100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as Qu11} 1120 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=Mu1_0 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1290 0 1 {name=l53 sig_type=std_logic lab=u1}
C {lab_pin.sym} 980 1320 0 0 {name=l54 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 1350 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1320 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 1120 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1540 0 0 {name=Ms1 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1510 0 1 {name=l57 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 1540 0 0 {name=l58 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1020 1570 0 1 {name=l59 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1020 1540 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {steers the slice current into its pair, 2.5 um per unit keeps the drop under 60 mV} 1120 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=Md1 w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1730 0 1 {name=l61 sig_type=std_logic lab=td}
C {lab_pin.sym} 980 1760 0 0 {name=l62 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1020 1790 0 1 {name=l63 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1020 1760 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {steers an off slice into the dummy pair} 1120 1720 0 0 0.25 0.25 {}
T {SLICE 2} 1800 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Qla2 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 -30 0 1 {name=l65 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 1880 0 0 0 {name=l66 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1920 30 0 1 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1920 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {one Nx a unit, so every on slice runs at 0.125 mA per emitter and one transit phase; selft=0 because an off slice carries no current, which stalls the self-heating model} 2020 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 220 0 0 {name=Qlb2 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 190 0 1 {name=l69 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1880 220 0 0 {name=l70 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1920 250 0 1 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1920 220 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as Qla2} 2020 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 440 0 0 {name=Qu12 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 410 0 1 {name=l73 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1880 440 0 0 {name=l74 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1920 470 0 1 {name=l75 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 1920 440 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {quad sized to the slice; selft=0 because half the quad is always off} 2020 400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 660 0 0 {name=Qu22 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 630 0 1 {name=l77 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1880 660 0 0 {name=l78 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 690 0 1 {name=l79 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 1920 660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as Qu12} 2020 620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 880 0 0 {name=Qu32 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 850 0 1 {name=l81 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1880 880 0 0 {name=l82 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1920 910 0 1 {name=l83 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1920 880 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as Qu12} 2020 840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 1100 0 0 {name=Qu42 Nx=2 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 1070 0 1 {name=l85 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1880 1100 0 0 {name=l86 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 1130 0 1 {name=l87 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1920 1100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as Qu12} 2020 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1320 0 0 {name=Mu2_0 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 1290 0 1 {name=l89 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1880 1320 0 0 {name=l90 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1920 1350 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1320 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2020 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1540 0 0 {name=Mu2_1 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 1510 0 1 {name=l93 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1880 1540 0 0 {name=l94 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1920 1570 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1540 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2020 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1760 0 0 {name=Ms2 w=5.0u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 1730 0 1 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1880 1760 0 0 {name=l98 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1920 1790 0 1 {name=l99 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1920 1760 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {steers the slice current into its pair, 2.5 um per unit keeps the drop under 60 mV} 2020 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1980 0 0 {name=Md2 w=5.0u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 1950 0 1 {name=l101 sig_type=std_logic lab=td}
C {lab_pin.sym} 1880 1980 0 0 {name=l102 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1920 2010 0 1 {name=l103 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1920 1980 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {steers an off slice into the dummy pair} 2020 1940 0 0 0.25 0.25 {}
T {SLICE 4} 2700 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Qla4 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 -30 0 1 {name=l105 sig_type=std_logic lab=ca4}
C {lab_pin.sym} 2780 0 0 0 {name=l106 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2820 30 0 1 {name=l107 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2820 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one Nx a unit, so every on slice runs at 0.125 mA per emitter and one transit phase; selft=0 because an off slice carries no current, which stalls the self-heating model} 2920 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 220 0 0 {name=Qlb4 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 190 0 1 {name=l109 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 2780 220 0 0 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2820 250 0 1 {name=l111 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2820 220 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {as Qla4} 2920 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 440 0 0 {name=Qu14 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 410 0 1 {name=l113 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2780 440 0 0 {name=l114 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2820 470 0 1 {name=l115 sig_type=std_logic lab=ca4}
C {lab_pin.sym} 2820 440 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {quad sized to the slice; selft=0 because half the quad is always off} 2920 400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 660 0 0 {name=Qu24 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 630 0 1 {name=l117 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2780 660 0 0 {name=l118 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2820 690 0 1 {name=l119 sig_type=std_logic lab=ca4}
C {lab_pin.sym} 2820 660 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as Qu14} 2920 620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 880 0 0 {name=Qu34 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 850 0 1 {name=l121 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2780 880 0 0 {name=l122 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2820 910 0 1 {name=l123 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 2820 880 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {as Qu14} 2920 840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2800 1100 0 0 {name=Qu44 Nx=4 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2820 1070 0 1 {name=l125 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2780 1100 0 0 {name=l126 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2820 1130 0 1 {name=l127 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 2820 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {as Qu14} 2920 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1320 0 0 {name=Mu4_0 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1290 0 1 {name=l129 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2780 1320 0 0 {name=l130 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2820 1350 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1320 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2920 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1540 0 0 {name=Mu4_1 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1510 0 1 {name=l133 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2780 1540 0 0 {name=l134 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2820 1570 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1540 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2920 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1760 0 0 {name=Mu4_2 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1730 0 1 {name=l137 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2780 1760 0 0 {name=l138 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2820 1790 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1760 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2920 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1980 0 0 {name=Mu4_3 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1950 0 1 {name=l141 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2780 1980 0 0 {name=l142 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2820 2010 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1980 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 2920 1940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2200 0 0 {name=Ms4 w=10.0u l=0.13u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 2170 0 1 {name=l145 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2780 2200 0 0 {name=l146 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2820 2230 0 1 {name=l147 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2820 2200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {steers the slice current into its pair, 2.5 um per unit keeps the drop under 60 mV} 2920 2160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2420 0 0 {name=Md4 w=10.0u l=0.13u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 2390 0 1 {name=l149 sig_type=std_logic lab=td}
C {lab_pin.sym} 2780 2420 0 0 {name=l150 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 2820 2450 0 1 {name=l151 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2820 2420 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {steers an off slice into the dummy pair} 2920 2380 0 0 0.25 0.25 {}
T {SLICE 8} 3600 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3700 0 0 0 {name=Qla8 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 -30 0 1 {name=l153 sig_type=std_logic lab=ca8}
C {lab_pin.sym} 3680 0 0 0 {name=l154 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3720 30 0 1 {name=l155 sig_type=std_logic lab=t8}
C {lab_pin.sym} 3720 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {one Nx a unit, so every on slice runs at 0.125 mA per emitter and one transit phase; selft=0 because an off slice carries no current, which stalls the self-heating model} 3820 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 220 0 0 {name=Qlb8 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 190 0 1 {name=l157 sig_type=std_logic lab=cb8}
C {lab_pin.sym} 3680 220 0 0 {name=l158 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3720 250 0 1 {name=l159 sig_type=std_logic lab=t8}
C {lab_pin.sym} 3720 220 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {as Qla8} 3820 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 440 0 0 {name=Qu18 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 410 0 1 {name=l161 sig_type=std_logic lab=SP}
C {lab_pin.sym} 3680 440 0 0 {name=l162 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3720 470 0 1 {name=l163 sig_type=std_logic lab=ca8}
C {lab_pin.sym} 3720 440 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {quad sized to the slice; selft=0 because half the quad is always off} 3820 400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 660 0 0 {name=Qu28 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 630 0 1 {name=l165 sig_type=std_logic lab=SN}
C {lab_pin.sym} 3680 660 0 0 {name=l166 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3720 690 0 1 {name=l167 sig_type=std_logic lab=ca8}
C {lab_pin.sym} 3720 660 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {as Qu18} 3820 620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 880 0 0 {name=Qu38 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 850 0 1 {name=l169 sig_type=std_logic lab=SN}
C {lab_pin.sym} 3680 880 0 0 {name=l170 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3720 910 0 1 {name=l171 sig_type=std_logic lab=cb8}
C {lab_pin.sym} 3720 880 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {as Qu18} 3820 840 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3700 1100 0 0 {name=Qu48 Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 3720 1070 0 1 {name=l173 sig_type=std_logic lab=SP}
C {lab_pin.sym} 3680 1100 0 0 {name=l174 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3720 1130 0 1 {name=l175 sig_type=std_logic lab=cb8}
C {lab_pin.sym} 3720 1100 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {as Qu18} 3820 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1320 0 0 {name=Mu8_0 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 1290 0 1 {name=l177 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 1320 0 0 {name=l178 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 1350 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 1320 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1540 0 0 {name=Mu8_1 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 1510 0 1 {name=l181 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 1540 0 0 {name=l182 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 1570 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 1540 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1760 0 0 {name=Mu8_2 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 1730 0 1 {name=l185 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 1760 0 0 {name=l186 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 1790 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 1760 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1980 0 0 {name=Mu8_3 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 1950 0 1 {name=l189 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 1980 0 0 {name=l190 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 2010 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 1980 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 1940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2200 0 0 {name=Mu8_4 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 2170 0 1 {name=l193 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 2200 0 0 {name=l194 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 2230 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 2200 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 2160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2420 0 0 {name=Mu8_5 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 2390 0 1 {name=l197 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 2420 0 0 {name=l198 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 2450 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 2420 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2640 0 0 {name=Mu8_6 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 2610 0 1 {name=l201 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 2640 0 0 {name=l202 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 2670 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 2640 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 2600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2860 0 0 {name=Mu8_7 w=40u l=1u ng=4 m=1 ad=7.6p as=10.6p pd=41.52u ps=62.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 2830 0 1 {name=l205 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3680 2860 0 0 {name=l206 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3720 2890 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 2860 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {0.25 mA unit, W L of 40 um2 for 1 % matching, own instance for its own mismatch draw} 3820 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 3080 0 0 {name=Ms8 w=20.0u l=0.13u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 3050 0 1 {name=l209 sig_type=std_logic lab=t8}
C {lab_pin.sym} 3680 3080 0 0 {name=l210 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3720 3110 0 1 {name=l211 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3720 3080 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {steers the slice current into its pair, 2.5 um per unit keeps the drop under 60 mV} 3820 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 3300 0 0 {name=Md8 w=20.0u l=0.13u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3720 3270 0 1 {name=l213 sig_type=std_logic lab=td}
C {lab_pin.sym} 3680 3300 0 0 {name=l214 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3720 3330 0 1 {name=l215 sig_type=std_logic lab=u8}
C {lab_pin.sym} 3720 3300 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {steers an off slice into the dummy pair} 3820 3260 0 0 0.25 0.25 {}
T {DUMMY PAIR} 4500 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 4600 0 0 0 {name=Qda Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 4620 -30 0 1 {name=l217 sig_type=std_logic lab=cda}
C {lab_pin.sym} 4580 0 0 0 {name=l218 sig_type=std_logic lab=bp}
C {lab_pin.sym} 4620 30 0 1 {name=l219 sig_type=std_logic lab=td}
C {lab_pin.sym} 4620 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {takes the current of off slices, so input load and supply stay constant; selft=0, no current at full code} 4720 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4600 220 0 0 {name=Qdb Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 4620 190 0 1 {name=l221 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 4580 220 0 0 {name=l222 sig_type=std_logic lab=bn}
C {lab_pin.sym} 4620 250 0 1 {name=l223 sig_type=std_logic lab=td}
C {lab_pin.sym} 4620 220 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {as Qda} 4720 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4600 440 0 0 {name=Qca Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 4620 410 0 1 {name=l225 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4580 440 0 0 {name=l226 sig_type=std_logic lab=QON}
C {lab_pin.sym} 4620 470 0 1 {name=l227 sig_type=std_logic lab=cda}
C {lab_pin.sym} 4620 440 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {cascode to VCC holds the dummy collectors at the lower-pair level; selft=0 as Qda} 4720 400 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4600 660 0 0 {name=Qcb Nx=8 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 4620 630 0 1 {name=l229 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4580 660 0 0 {name=l230 sig_type=std_logic lab=QON}
C {lab_pin.sym} 4620 690 0 1 {name=l231 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 4620 660 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {as Qca} 4720 620 0 0 0.25 0.25 {}
T {SIGN DRIVER} 5400 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=Mip w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 30 0 1 {name=l233 sig_type=std_logic lab=negb}
C {lab_pin.sym} 5480 0 0 0 {name=l234 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 5520 -30 0 1 {name=l235 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5520 0 0 1 {name=l236 sig_type=std_logic lab=VDDD}
T {local inverter gives the complement of the sign bit} 5620 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 220 0 0 {name=Min w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 190 0 1 {name=l237 sig_type=std_logic lab=negb}
C {lab_pin.sym} 5480 220 0 0 {name=l238 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 5520 250 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 220 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {as Mip} 5620 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5500 440 0 0 {name=R0 w=2u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 410 0 0 {name=l241 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 5500 470 0 0 {name=l242 sig_type=std_logic lab=gx}
T {500 ohm, 0.15 V common drop at 0.3 mA sets the on level} 5620 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5500 660 0 0 {name=Rp w=2u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 630 0 0 {name=l243 sig_type=std_logic lab=gx}
C {lab_pin.sym} 5500 690 0 0 {name=l244 sig_type=std_logic lab=gp}
T {1 kohm, further 0.3 V on the pulled line sets the off level} 5620 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5500 880 0 0 {name=Rn w=2u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 850 0 0 {name=l245 sig_type=std_logic lab=gx}
C {lab_pin.sym} 5500 910 0 0 {name=l246 sig_type=std_logic lab=gn}
T {as Rp} 5620 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 1100 0 0 {name=Ma w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1070 0 1 {name=l247 sig_type=std_logic lab=gn}
C {lab_pin.sym} 5480 1100 0 0 {name=l248 sig_type=std_logic lab=negb}
C {lab_pin.sym} 5520 1130 0 1 {name=l249 sig_type=std_logic lab=st}
C {lab_pin.sym} 5520 1100 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {thick oxide because the drain sits near VCC; wide so that 1.08 V switches it fully} 5620 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 1320 0 0 {name=Mb w=20u l=0.45u ng=2 m=1 ad=3.8p as=6.8p pd=20.76u ps=41.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1290 0 1 {name=l251 sig_type=std_logic lab=gp}
C {lab_pin.sym} 5480 1320 0 0 {name=l252 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 5520 1350 0 1 {name=l253 sig_type=std_logic lab=st}
C {lab_pin.sym} 5520 1320 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {as Ma} 5620 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1540 0 0 {name=Mt w=48u l=1u ng=4 m=1 ad=9.12p as=12.72p pd=49.52u ps=74.12u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1510 0 1 {name=l255 sig_type=std_logic lab=st}
C {lab_pin.sym} 5480 1540 0 0 {name=l256 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 5520 1570 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 1540 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {0.3 mA tail, 6 times the NBLV diode; the node stays below 1.2 V} 5620 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5500 1760 0 0 {name=Cgp w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5500 1730 0 0 {name=l259 sig_type=std_logic lab=gp}
C {lab_pin.sym} 5500 1790 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {0.5 pF AC ground for the quad bases, 0.5 ns settling with the 1 kohm} 5620 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5500 1980 0 0 {name=Cgn w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5500 1950 0 0 {name=l261 sig_type=std_logic lab=gn}
C {lab_pin.sym} 5500 2010 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {as Cgp} 5620 1940 0 0 0.25 0.25 {}
T {BLEEDS} 7200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=Mb1 w=0.4u l=5u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 -30 0 1 {name=l263 sig_type=std_logic lab=t1}
C {lab_pin.sym} 7280 0 0 0 {name=l264 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 7320 30 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 0 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {0.5 uA keeps an off slice biased, so its tail and collectors can't float up; 0.2 % of slice 1} 7420 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 220 0 0 {name=Mb2 w=0.4u l=5u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 190 0 1 {name=l267 sig_type=std_logic lab=t2}
C {lab_pin.sym} 7280 220 0 0 {name=l268 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 7320 250 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 220 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {as Mb1} 7420 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 440 0 0 {name=Mb4 w=0.4u l=5u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 410 0 1 {name=l271 sig_type=std_logic lab=t4}
C {lab_pin.sym} 7280 440 0 0 {name=l272 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 7320 470 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 440 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {as Mb1} 7420 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 660 0 0 {name=Mb8 w=0.4u l=5u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 630 0 1 {name=l275 sig_type=std_logic lab=t8}
C {lab_pin.sym} 7280 660 0 0 {name=l276 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 7320 690 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 660 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {as Mb1} 7420 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 880 0 0 {name=Mbd w=0.4u l=5u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 850 0 1 {name=l279 sig_type=std_logic lab=td}
C {lab_pin.sym} 7280 880 0 0 {name=l280 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 7320 910 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 880 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {keeps the dummy pair biased at full code} 7420 840 0 0 0.25 0.25 {}
T {BLEED LINE FILTER} 10800 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 10900 0 0 0 {name=Rbl w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10900 -30 0 0 {name=l283 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 10900 30 0 0 {name=l284 sig_type=std_logic lab=nblf}
T {200 kohm with Cbl holds the bleeds off for 100 ns after IREF arrives, while the lower-pair bases settle} 11020 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 10900 220 0 0 {name=Cbl w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10900 190 0 0 {name=l285 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 10900 250 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {0.5 pF} 11020 180 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=INN}
C {opin.sym} -300 60 0 0 {name=p2 lab=SP}
C {opin.sym} -300 90 0 0 {name=p3 lab=SN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=D0}
C {ipin.sym} -300 150 0 0 {name=p5 lab=D1}
C {ipin.sym} -300 180 0 0 {name=p6 lab=D2}
C {ipin.sym} -300 210 0 0 {name=p7 lab=D3}
C {ipin.sym} -300 240 0 0 {name=p8 lab=DB0}
C {ipin.sym} -300 270 0 0 {name=p9 lab=DB1}
C {ipin.sym} -300 300 0 0 {name=p10 lab=DB2}
C {ipin.sym} -300 330 0 0 {name=p11 lab=DB3}
C {ipin.sym} -300 360 0 0 {name=p12 lab=NEG}
C {ipin.sym} -300 390 0 0 {name=p13 lab=REF}
C {ipin.sym} -300 420 0 0 {name=p14 lab=LPB}
C {ipin.sym} -300 450 0 0 {name=p15 lab=QON}
C {ipin.sym} -300 480 0 0 {name=p16 lab=NBHV}
C {ipin.sym} -300 510 0 0 {name=p17 lab=NBLV}
C {iopin.sym} -300 540 0 0 {name=p18 lab=VCC}
C {iopin.sym} -300 570 0 0 {name=p19 lab=VDDD}
C {iopin.sym} -300 600 0 0 {name=p20 lab=VSS}
