v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mir w=10u l=3.6u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {50 uA from the pin; thick oxide because the pin can be pulled high. 10 x 3.6 um: 36 um2 gives 1.2 mV of Vt sigma at the kit's 7 mV um, about 0.6 % between Mir and Mn1, so the whole macro's current no longer rides on this pair} 220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=Mn1 w=10u l=3.6u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 190 0 1 {name=l5 sig_type=std_logic lab=pm}
C {lab_pin.sym} 80 220 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 120 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {50 uA copy into the PMOS master, same 10 x 3.6 um as Mir} 220 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 440 0 0 {name=Mpm w=20u l=1u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 470 0 1 {name=l9 sig_type=std_logic lab=pm}
C {lab_pin.sym} 80 440 0 0 {name=l10 sig_type=std_logic lab=pm}
C {lab_pin.sym} 120 410 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 440 0 1 {name=l12 sig_type=std_logic lab=VCC}
T {PMOS master, 20 x 1 um per 50 uA: 1.0 mV of Vt sigma at the kit's 4.5 mV um, about 0.5 % against each copy. Every copy keeps L = 1 um and the same W per uA} 220 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 660 0 0 {name=Mph w=80u l=1u ng=16 m=1 ad=15.2p as=16.7p pd=86.08u ps=96.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 690 0 1 {name=l13 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 80 660 0 0 {name=l14 sig_type=std_logic lab=pm}
C {lab_pin.sym} 120 630 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 660 0 1 {name=l16 sig_type=std_logic lab=VCC}
T {200 uA into the thick-oxide sink diode} 220 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=Mnh w=5u l=0.45u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 850 0 1 {name=l17 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 80 880 0 0 {name=l18 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 120 910 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 880 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sink diode, 5 um per 200 uA for every thick-oxide sink. It keeps L = 0.45 um like the sinks it sets, the drawn VGA's among them, so its 2.4 % of current sigma is the largest mismatch term left} 220 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=Mpl w=20u l=1u ng=4 m=1 ad=3.8p as=5.3p pd=21.52u ps=32.12u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 1130 0 1 {name=l21 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 80 1100 0 0 {name=l22 sig_type=std_logic lab=pm}
C {lab_pin.sym} 120 1070 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 1100 0 1 {name=l24 sig_type=std_logic lab=VCC}
T {50 uA into the thin-oxide diode} 220 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=Mnl w=8u l=1u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 1290 0 1 {name=l25 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 80 1320 0 0 {name=l26 sig_type=std_logic lab=NBLV}
C {lab_pin.sym} 120 1350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {thin-oxide diode, 8 um per 50 uA} 220 1280 0 0 0.25 0.25 {}
T {DAC REFERENCES} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=Mpq w=126.3u l=1u ng=20 m=1 ad=23.997p as=25.8915p pd=133.9u ps=147.13u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=VCC}
T {316 uA: 250 uA for the Q diode and 66 uA for its replica of the GT legs at code 8} 1120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=Mdq w=40u l=1u ng=2 m=1 ad=7.6p as=13.6p pd=40.76u ps=81.36u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 190 0 1 {name=l33 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 980 220 0 0 {name=l34 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 1020 250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Q reference diode, a whole DAC unit at 250 uA, so the line recovers from switching kicks within a nanosecond; two 20 um fingers like the unit source, because the model's current depends on the finger width} 1120 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 660 0 0 {name=Mpi w=126.3u l=1u ng=20 m=1 ad=23.997p as=25.8915p pd=133.9u ps=147.13u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 690 0 1 {name=l37 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 660 0 0 {name=l38 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1020 630 0 1 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1020 660 0 1 {name=l40 sig_type=std_logic lab=VCC}
T {316 uA as Mpq, so the I diode carries the Q diode's 250 uA at GT = 8: the filter's own I/Q ratio at ST = 4 and 27 C is 1.00 to 1.04 over the corners, and GT reaches further down than up} 1120 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=Mdi w=40u l=1u ng=2 m=1 ad=7.6p as=13.6p pd=40.76u ps=81.36u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 850 0 1 {name=l41 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 880 0 0 {name=l42 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 1020 910 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {I reference diode, as Mdq} 1120 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=Mg0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1070 0 1 {name=l45 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 1100 0 0 {name=l46 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 1020 1130 0 1 {name=l47 sig_type=std_logic lab=l0}
C {lab_pin.sym} 1020 1100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {trim switch, on when GT0 is low; 1 um for each unit of its leg, so it drops about 20 mV and the leg stays saturated at 85 C} 1120 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=Mg1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1290 0 1 {name=l49 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 1320 0 0 {name=l50 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1020 1350 0 1 {name=l51 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1020 1320 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {trim switch, two units: 2 um} 1120 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1540 0 0 {name=Mg2 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1510 0 1 {name=l53 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 1540 0 0 {name=l54 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1020 1570 0 1 {name=l55 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1020 1540 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {trim switch, four units: 4 um} 1120 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=Mg3 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1730 0 1 {name=l57 sig_type=std_logic lab=REFI}
C {lab_pin.sym} 980 1760 0 0 {name=l58 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 1020 1790 0 1 {name=l59 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1020 1760 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {trim switch, eight units: 8 um} 1120 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2860 0 0 {name=Mip0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 2890 0 1 {name=l61 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 980 2860 0 0 {name=l62 sig_type=std_logic lab=GT0}
C {lab_pin.sym} 1020 2830 0 1 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 2860 0 1 {name=l64 sig_type=std_logic lab=VDDD}
T {inverters, a leg draws current when its bit is low} 1120 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3080 0 0 {name=Min0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 3050 0 1 {name=l65 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 980 3080 0 0 {name=l66 sig_type=std_logic lab=GT0}
C {lab_pin.sym} 1020 3110 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3080 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {inverter} 1120 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3300 0 0 {name=Mip1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 3330 0 1 {name=l69 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 980 3300 0 0 {name=l70 sig_type=std_logic lab=GT1}
C {lab_pin.sym} 1020 3270 0 1 {name=l71 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 3300 0 1 {name=l72 sig_type=std_logic lab=VDDD}
T {inverter} 1120 3260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3520 0 0 {name=Min1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 3490 0 1 {name=l73 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 980 3520 0 0 {name=l74 sig_type=std_logic lab=GT1}
C {lab_pin.sym} 1020 3550 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3520 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {inverter} 1120 3480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3740 0 0 {name=Mip2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 3770 0 1 {name=l77 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 980 3740 0 0 {name=l78 sig_type=std_logic lab=GT2}
C {lab_pin.sym} 1020 3710 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 3740 0 1 {name=l80 sig_type=std_logic lab=VDDD}
T {inverter} 1120 3700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3960 0 0 {name=Min2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 3930 0 1 {name=l81 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 980 3960 0 0 {name=l82 sig_type=std_logic lab=GT2}
C {lab_pin.sym} 1020 3990 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3960 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {inverter} 1120 3920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4180 0 0 {name=Mip3 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 4210 0 1 {name=l85 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 980 4180 0 0 {name=l86 sig_type=std_logic lab=GT3}
C {lab_pin.sym} 1020 4150 0 1 {name=l87 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 4180 0 1 {name=l88 sig_type=std_logic lab=VDDD}
T {inverter} 1120 4140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4400 0 0 {name=Min3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 4370 0 1 {name=l89 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 980 4400 0 0 {name=l90 sig_type=std_logic lab=GT3}
C {lab_pin.sym} 1020 4430 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 4400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {inverter} 1120 4360 0 0 0.25 0.25 {}
T {LOWER-PAIR LEVEL} 1800 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=Mpb w=50u l=1u ng=10 m=1 ad=9.5p as=11p pd=53.8u ps=64.4u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 30 0 1 {name=l93 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 1880 0 0 0 {name=l94 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1920 -30 0 1 {name=l95 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1920 0 0 1 {name=l96 sig_type=std_logic lab=VCC}
T {125 uA, the lower pairs' current density in the diode} 2020 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 220 0 0 {name=Rl w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 190 0 0 {name=l97 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 1900 250 0 0 {name=l98 sig_type=std_logic lab=ld}
T {4 kohm, 0.5 V above a Vbe puts the DAC node at 0.5 V} 2020 180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1900 440 0 0 {name=Ql Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1920 410 0 1 {name=l99 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1880 440 0 0 {name=l100 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1920 470 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 440 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {diode at 0.125 mA per Nx, as the lower pairs; selft=0 because its 0.1 mW heats it by nothing, and the self-heating model stalled the operating point of two ff mismatch samples at 27 C} 2020 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 660 0 0 {name=Clpb w=12.8u l=12.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l103 sig_type=std_logic lab=LPB}
C {lab_pin.sym} 1900 690 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {0.25 pF holds the level against LO feedthrough through the 5 kohm base resistors and lets the keeper charge it in 3 ns} 2020 620 0 0 0.25 0.25 {}
T {VCC-REFERENCED LEVELS} 2700 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=Rce w=2u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l105 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2800 30 0 0 {name=l106 sig_type=std_logic lab=VBCE}
T {1 kohm with 400 uA sets the CE base 0.4 V below VCC and recharges the 2 pF of input coupling within a 20 ns VCC ramp} 2920 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 220 0 0 {name=Mce w=10u l=0.45u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 190 0 1 {name=l107 sig_type=std_logic lab=VBCE}
C {lab_pin.sym} 2780 220 0 0 {name=l108 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 2820 250 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 220 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {400 uA sink on the unfiltered diode, so the level follows IREF at once} 2920 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 440 0 0 {name=Cce w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 410 0 0 {name=l111 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2800 470 0 0 {name=l112 sig_type=std_logic lab=VBCE}
T {0.95 pF to VCC, the termination's AC ground} 2920 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 660 0 0 {name=Rqo w=2u l=11.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 630 0 0 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2800 690 0 0 {name=l114 sig_type=std_logic lab=QON}
T {1.5 kohm with 100 uA sets the dummy cascode base 0.15 V below VCC} 2920 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 880 0 0 {name=Mqo w=2.5u l=0.45u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 850 0 1 {name=l115 sig_type=std_logic lab=QON}
C {lab_pin.sym} 2780 880 0 0 {name=l116 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 2820 910 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 880 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {100 uA sink on the unfiltered diode, so the level follows IREF at once} 2920 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1100 0 0 {name=Cqo w=25u l=25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2800 1130 0 0 {name=l120 sig_type=std_logic lab=QON}
T {0.95 pF to VCC} 2920 1060 0 0 0.25 0.25 {}
T {TRIM LEGS} 4500 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=Ml0 w=1.45u l=4u ng=1 m=1 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 -30 0 1 {name=l121 sig_type=std_logic lab=l0}
C {lab_pin.sym} 4580 0 0 0 {name=l122 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4620 30 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {9.4 uA unit, 3.8 % of the 250 uA reference a code; the DAC units turn that into about 3.3 % of output, so GT spans 15 % each way about every corner's ratio with a code to spare. One geometry for every leg keeps the steps equal} 4720 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 220 0 0 {name=Ml1 w=1.45u l=4u ng=1 m=2 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 190 0 1 {name=l125 sig_type=std_logic lab=l1}
C {lab_pin.sym} 4580 220 0 0 {name=l126 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4620 250 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 220 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {two units} 4720 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 440 0 0 {name=Ml2 w=1.45u l=4u ng=1 m=4 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 410 0 1 {name=l129 sig_type=std_logic lab=l2}
C {lab_pin.sym} 4580 440 0 0 {name=l130 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4620 470 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 440 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {four units} 4720 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 660 0 0 {name=Ml3 w=1.45u l=4u ng=1 m=8 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 630 0 1 {name=l133 sig_type=std_logic lab=l3}
C {lab_pin.sym} 4580 660 0 0 {name=l134 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4620 690 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 660 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {eight units} 4720 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 880 0 0 {name=Mnt w=1.45u l=4u ng=1 m=4 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 850 0 1 {name=l137 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4580 880 0 0 {name=l138 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4620 910 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 880 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {leg bias diode, four units at 37.5 uA, 1.45 um wide so each unit runs at the density of the first 6.5 uA design} 4720 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 1100 0 0 {name=Mpt w=15u l=1u ng=2 m=1 ad=2.85p as=5.1p pd=15.76u ps=31.36u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4620 1130 0 1 {name=l141 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 4580 1100 0 0 {name=l142 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4620 1070 0 1 {name=l143 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4620 1100 0 1 {name=l144 sig_type=std_logic lab=VCC}
T {37.5 uA, 0.75 of the master} 4720 1060 0 0 0.25 0.25 {}
T {Q REFERENCE LEGS} 5400 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 0 0 0 {name=Mq0 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 -30 0 1 {name=l145 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 5480 0 0 0 {name=l146 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5520 30 0 1 {name=l147 sig_type=std_logic lab=lq0}
C {lab_pin.sym} 5520 0 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {replica of the I trim at code 8, so both references match at GT = 8; each switch as wide as its I counterpart, so the two references move alike with temperature} 5620 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 220 0 0 {name=Mq1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 190 0 1 {name=l149 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 5480 220 0 0 {name=l150 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5520 250 0 1 {name=l151 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 5520 220 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {replica switch, on} 5620 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 440 0 0 {name=Mq2 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 410 0 1 {name=l153 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 5480 440 0 0 {name=l154 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5520 470 0 1 {name=l155 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 5520 440 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {replica switch, on} 5620 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 660 0 0 {name=Mq3 w=8u l=0.13u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 630 0 1 {name=l157 sig_type=std_logic lab=REFQ}
C {lab_pin.sym} 5480 660 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 690 0 1 {name=l159 sig_type=std_logic lab=lq3}
C {lab_pin.sym} 5520 660 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {replica switch, off as GT3 = 1} 5620 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 880 0 0 {name=Mlq0 w=1.45u l=4u ng=1 m=1 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 850 0 1 {name=l161 sig_type=std_logic lab=lq0}
C {lab_pin.sym} 5480 880 0 0 {name=l162 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 5520 910 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 880 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {replica leg} 5620 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1100 0 0 {name=Mlq1 w=1.45u l=4u ng=1 m=2 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1070 0 1 {name=l165 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 5480 1100 0 0 {name=l166 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 5520 1130 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 1100 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {replica leg} 5620 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1320 0 0 {name=Mlq2 w=1.45u l=4u ng=1 m=4 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1290 0 1 {name=l169 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 5480 1320 0 0 {name=l170 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 5520 1350 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 1320 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {replica leg} 5620 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1540 0 0 {name=Mlq3 w=1.45u l=4u ng=1 m=8 ad=0.493p as=0.493p pd=3.58u ps=3.58u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5520 1510 0 1 {name=l173 sig_type=std_logic lab=lq3}
C {lab_pin.sym} 5480 1540 0 0 {name=l174 sig_type=std_logic lab=NBT}
C {lab_pin.sym} 5520 1570 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 1540 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {replica leg} 5620 1500 0 0 0.25 0.25 {}
T {KEEPER} 7200 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 0 0 0 {name=Mkd w=1u l=0.45u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 -30 0 1 {name=l177 sig_type=std_logic lab=kx1}
C {lab_pin.sym} 7280 0 0 0 {name=l178 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 7320 30 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7320 0 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {IREF detector on the unfiltered sink diode, so the keeper lets go as soon as IREF arrives} 7420 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 7300 220 0 0 {name=Rkx w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7300 190 0 0 {name=l181 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7300 250 0 0 {name=l182 sig_type=std_logic lab=kx1}
T {1 Mohm pull-up while IREF is absent} 7420 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 440 0 0 {name=Mki w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 470 0 1 {name=l183 sig_type=std_logic lab=kgp}
C {lab_pin.sym} 7280 440 0 0 {name=l184 sig_type=std_logic lab=kx1}
C {lab_pin.sym} 7320 410 0 1 {name=l185 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7320 440 0 1 {name=l186 sig_type=std_logic lab=VCC}
T {inverter, holds the keeper gate at VCC while IREF is present} 7420 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 7300 660 0 0 {name=Rkg w=0.5u l=370u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7300 630 0 0 {name=l187 sig_type=std_logic lab=kgp}
C {lab_pin.sym} 7300 690 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {1 Mohm pulls the keeper gate to ground when IREF is absent} 7420 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 880 0 0 {name=Mk w=4u l=0.5u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7320 910 0 1 {name=l189 sig_type=std_logic lab=kx}
C {lab_pin.sym} 7280 880 0 0 {name=l190 sig_type=std_logic lab=kgp}
C {lab_pin.sym} 7320 850 0 1 {name=l191 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 7320 880 0 1 {name=l192 sig_type=std_logic lab=VCC}
T {keeper switch, on only while IREF is absent} 7420 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7300 1100 0 0 {name=Rk w=1u l=18.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7300 1070 0 0 {name=l193 sig_type=std_logic lab=kx}
C {lab_pin.sym} 7300 1130 0 0 {name=l194 sig_type=std_logic lab=LPB}
T {4.8 kohm into the 4 kohm and diode of the level, so LPB and the lower-pair bases keep up with a 20 ns VCC ramp while IREF is absent} 7420 1060 0 0 0.25 0.25 {}
T {SINK LINE FILTER} 8100 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 8200 0 0 0 {name=Rnbh w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8200 -30 0 0 {name=l195 sig_type=std_logic lab=nbhd}
C {lab_pin.sym} 8200 30 0 0 {name=l196 sig_type=std_logic lab=NBHV}
T {200 kohm with Cnbh ramps every thick-oxide sink over about 1 us, so no coupling capacitor kicks a base when IREF arrives} 8320 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8200 220 0 0 {name=Cnbh w=25.7u l=25.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 8200 190 0 0 {name=l197 sig_type=std_logic lab=NBHV}
C {lab_pin.sym} 8200 250 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {1 pF} 8320 180 0 0 0.25 0.25 {}
T {KEEPER RAMP} 9900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 10000 0 0 0 {name=Ckx w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10000 -30 0 0 {name=l199 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 10000 30 0 0 {name=l200 sig_type=std_logic lab=kx1}
T {0.2 pF makes the detector node follow a fast VCC ramp, so the keeper can't be switched off while IREF is still absent} 10120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 10000 220 0 0 {name=Ckg w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 10000 190 0 0 {name=l201 sig_type=std_logic lab=kgp}
C {lab_pin.sym} 10000 250 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {0.2 pF holds the keeper gate low through the ramp} 10120 180 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IREF}
C {ipin.sym} -300 30 0 0 {name=p1 lab=GT0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=GT1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=GT2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=GT3}
C {opin.sym} -300 150 0 0 {name=p5 lab=NBHV}
C {opin.sym} -300 180 0 0 {name=p6 lab=NBLV}
C {opin.sym} -300 210 0 0 {name=p7 lab=REFI}
C {opin.sym} -300 240 0 0 {name=p8 lab=REFQ}
C {opin.sym} -300 270 0 0 {name=p9 lab=LPB}
C {opin.sym} -300 300 0 0 {name=p10 lab=VBCE}
C {opin.sym} -300 330 0 0 {name=p11 lab=QON}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VCC}
C {iopin.sym} -300 390 0 0 {name=p13 lab=VDDD}
C {iopin.sym} -300 420 0 0 {name=p14 lab=VSS}
