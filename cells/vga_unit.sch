v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UPPER QUAD} 160 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Qu1 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=Qu2 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 560 -300 0 0 {name=Qu3 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 720 -300 0 0 {name=Qu4 Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {one Nx each, the lower pair's size; selft=0 because two of the four are off at every sign and all four in an off unit} 160 -540 0 0 0.25 0.25 {}
C {lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 340 -300 0 0 {name=l2 sig_type=std_logic lab=GN}
C {lab_pin.sym} 540 -300 0 0 {name=l3 sig_type=std_logic lab=GP}
C {lab_pin.sym} 700 -300 0 0 {name=l4 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 220 -330 220 -420 {lab=SP}
N 740 -330 740 -420 {lab=SP}
N 220 -420 740 -420 {lab=SP}
N 380 -330 380 -380 {lab=SN}
N 580 -330 580 -380 {lab=SN}
N 380 -380 580 -380 {lab=SN}
C {lab_pin.sym} 220 -420 0 0 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 580 -380 0 1 {name=l10 sig_type=std_logic lab=SN}
N 220 -270 220 -200 {lab=ca}
N 380 -270 380 -200 {lab=ca}
N 220 -200 300 -200 {lab=ca}
N 300 -200 380 -200 {lab=ca}
N 300 -200 300 -130 {lab=ca}
N 580 -270 580 -200 {lab=cb}
N 740 -270 740 -200 {lab=cb}
N 580 -200 660 -200 {lab=cb}
N 660 -200 740 -200 {lab=cb}
N 660 -200 660 -130 {lab=cb}
T {LOWER PAIR} 160 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 280 -100 0 0 {name=Qla Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 640 -100 0 0 {name=Qlb Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {one Nx at 0.125 mA an emitter, the density of every on unit; selft=0 because an off unit carries only its bleed} 700 -160 0 0 0.25 0.25 {}
C {lab_pin.sym} 260 -100 0 0 {name=l11 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=BN}
C {lab_pin.sym} 300 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 300 -70 300 -20 {lab=t}
N 660 -70 660 -20 {lab=t}
N 300 -20 480 -20 {lab=t}
N 480 -20 580 -20 {lab=t}
N 580 -20 660 -20 {lab=t}
N 480 -20 480 50 {lab=t}
N 580 -20 580 50 {lab=t}
T {DUMMY PAIR} 960 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Qca Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1200 -300 0 0 {name=Qcb Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {cascode to VCC holds the dummy collectors where the quad holds the lower pair's, so the dummy loads BP and BN as the pair does; selft=0, off while the unit is on} 960 -540 0 0 0.25 0.25 {}
C {lab_pin.sym} 1020 -330 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 -330 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 -300 0 0 {name=l17 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1020 -300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1020 -270 1020 -130 {lab=cda}
N 1220 -270 1220 -130 {lab=cdb}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Qda Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=Qdb Nx=1 selft=0 model=npn13G2 spiceprefix=X format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {the unit's own dummy, sized as its lower pair, so the forward-biased base area on BP and BN is the same in every state; selft=0, off while the unit is on} 1260 -160 0 0 0.25 0.25 {}
C {lab_pin.sym} 980 -100 0 0 {name=l21 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1020 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1020 -70 1020 -20 {lab=td}
N 1220 -70 1220 -20 {lab=td}
N 1020 -20 1120 -20 {lab=td}
N 1120 -20 1220 -20 {lab=td}
N 1220 -20 1320 -20 {lab=td}
N 1120 -20 1120 50 {lab=td}
N 1320 -20 1320 50 {lab=td}
T {STEERING AND BLEEDS} 160 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=Ms w=5u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 440 80 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {5 um: at slow_cold, with 1.08 V on the gate, the unit source's drain stays 0.1 V above its saturation voltage} 200 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=Md w=5u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1080 80 0 0 {name=l27 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1120 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as Ms, so the DAC node stays put when the unit switches} 1160 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=Mbt w=0.4u l=8u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 540 80 0 0 {name=l29 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 580 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 110 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {bleed of about 0.4 uA, under 0.2 % of the unit, keeps an off pair biased} 620 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=Mbd w=0.4u l=8u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1280 80 0 0 {name=l32 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1320 80 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 110 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {as Mbt, on the dummy tail} 1360 40 0 0 0.25 0.25 {}
N 480 110 480 160 {lab=u}
N 1120 110 1120 160 {lab=u}
N 480 160 800 160 {lab=u}
N 800 160 1120 160 {lab=u}
N 800 160 800 230 {lab=u}
T {UNIT SOURCE} 600 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=Mu w=40u l=1u ng=2 m=1 ad=7.6p as=13.6p pd=40.76u ps=81.36u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 760 260 0 0 {name=l35 sig_type=std_logic lab=REF}
C {lab_pin.sym} 800 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 290 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {0.25 mA, W L of 40 um2 for 1 % matching; one instance a unit for its own mismatch draw; two 20 um fingers as in the reference diodes, because the model's current depends on the finger width} 840 220 0 0 0.25 0.25 {}
C {ipin.sym} -200 -400 0 0 {name=p0 lab=BP}
C {ipin.sym} -200 -370 0 0 {name=p1 lab=BN}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=SP}
C {iopin.sym} -200 -310 0 0 {name=p3 lab=SN}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=GP}
C {ipin.sym} -200 -250 0 0 {name=p5 lab=GN}
C {ipin.sym} -200 -220 0 0 {name=p6 lab=QON}
C {ipin.sym} -200 -190 0 0 {name=p7 lab=D}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=DB}
C {ipin.sym} -200 -130 0 0 {name=p9 lab=REF}
C {ipin.sym} -200 -100 0 0 {name=p10 lab=NBL}
C {iopin.sym} -200 -70 0 0 {name=p11 lab=VCC}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=VSS}
C {lab_wire.sym} 300 -200 0 0 {name=l38 sig_type=std_logic lab=ca}
C {lab_wire.sym} 660 -200 0 0 {name=l39 sig_type=std_logic lab=cb}
C {lab_wire.sym} 480 -20 0 0 {name=l40 sig_type=std_logic lab=t}
C {lab_wire.sym} 1120 -20 0 0 {name=l41 sig_type=std_logic lab=td}
C {lab_wire.sym} 1020 -200 0 0 {name=l42 sig_type=std_logic lab=cda}
C {lab_wire.sym} 1220 -200 0 0 {name=l43 sig_type=std_logic lab=cdb}
C {lab_wire.sym} 800 160 0 0 {name=l44 sig_type=std_logic lab=u}
