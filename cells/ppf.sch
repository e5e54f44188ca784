v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p100 lab=FP}
C {ipin.sym} -400 -560 0 0 {name=p101 lab=FN}
C {opin.sym} -400 -520 0 0 {name=p102 lab=IP}
C {opin.sym} -400 -480 0 0 {name=p103 lab=IN}
C {opin.sym} -400 -440 0 0 {name=p104 lab=QP}
C {opin.sym} -400 -400 0 0 {name=p105 lab=QN}
C {ipin.sym} -400 -360 0 0 {name=p106 lab=ST0}
C {ipin.sym} -400 -320 0 0 {name=p107 lab=ST1}
C {ipin.sym} -400 -280 0 0 {name=p108 lab=ST2}
C {iopin.sym} -400 -240 0 0 {name=p109 lab=VSS}
T {STAGE 1, POLE 20 GHZ, ZERO-TC ARMS OF RSIL AND RHIGH} -100 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -100 -800 0 0 {name=R1IPS w=2e-6 l=4.58e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -830 0 0 {name=p1 sig_type=std_logic lab=FP}
C {lab_pin.sym} -100 -770 0 0 {name=p2 sig_type=std_logic lab=r1ip_mid}
T {20.4 ohm rsil. Sized with R1IPH so that the arm TC cancels} -20 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -680 0 0 {name=R1IPH w=53.2u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -710 0 0 {name=p3 sig_type=std_logic lab=r1ip_mid}
C {lab_pin.sym} -100 -650 0 0 {name=p4 sig_type=std_logic lab=mid_ip}
T {27.6 ohm rhigh at minimum length. Arm 48 ohm with zero TC} -20 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -540 0 0 {name=C1IP model=cap_cmim w=10.46u l=10.46u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -570 0 0 {name=p5 sig_type=std_logic lab=qcm}
C {lab_pin.sym} -100 -510 0 0 {name=p6 sig_type=std_logic lab=mid_ip}
T {166 fF. Pole at 20 GHz} -20 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -800 0 0 {name=R1QPS w=2e-6 l=4.58e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -830 0 0 {name=p7 sig_type=std_logic lab=qcm}
C {lab_pin.sym} 400 -770 0 0 {name=p8 sig_type=std_logic lab=r1qp_mid}
T {20.4 ohm rsil. Sized with R1QPH so that the arm TC cancels} 480 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -680 0 0 {name=R1QPH w=53.2u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -710 0 0 {name=p9 sig_type=std_logic lab=r1qp_mid}
C {lab_pin.sym} 400 -650 0 0 {name=p10 sig_type=std_logic lab=mid_qp}
T {27.6 ohm rhigh at minimum length. Arm 48 ohm with zero TC} 480 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -540 0 0 {name=C1QP model=cap_cmim w=10.46u l=10.46u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -570 0 0 {name=p11 sig_type=std_logic lab=FP}
C {lab_pin.sym} 400 -510 0 0 {name=p12 sig_type=std_logic lab=mid_qp}
T {166 fF. Pole at 20 GHz} 480 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -800 0 0 {name=R1INS w=2e-6 l=4.58e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -830 0 0 {name=p13 sig_type=std_logic lab=FN}
C {lab_pin.sym} 900 -770 0 0 {name=p14 sig_type=std_logic lab=r1in_mid}
T {20.4 ohm rsil. Sized with R1INH so that the arm TC cancels} 980 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -680 0 0 {name=R1INH w=53.2u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -710 0 0 {name=p15 sig_type=std_logic lab=r1in_mid}
C {lab_pin.sym} 900 -650 0 0 {name=p16 sig_type=std_logic lab=mid_in}
T {27.6 ohm rhigh at minimum length. Arm 48 ohm with zero TC} 980 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -540 0 0 {name=C1IN model=cap_cmim w=10.46u l=10.46u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -570 0 0 {name=p17 sig_type=std_logic lab=qcm}
C {lab_pin.sym} 900 -510 0 0 {name=p18 sig_type=std_logic lab=mid_in}
T {166 fF. Pole at 20 GHz} 980 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -800 0 0 {name=R1QNS w=2e-6 l=4.58e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -830 0 0 {name=p19 sig_type=std_logic lab=qcm}
C {lab_pin.sym} 1400 -770 0 0 {name=p20 sig_type=std_logic lab=r1qn_mid}
T {20.4 ohm rsil. Sized with R1QNH so that the arm TC cancels} 1480 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -680 0 0 {name=R1QNH w=53.2u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -710 0 0 {name=p21 sig_type=std_logic lab=r1qn_mid}
C {lab_pin.sym} 1400 -650 0 0 {name=p22 sig_type=std_logic lab=mid_qn}
T {27.6 ohm rhigh at minimum length. Arm 48 ohm with zero TC} 1480 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -540 0 0 {name=C1QN model=cap_cmim w=10.46u l=10.46u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -570 0 0 {name=p23 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1400 -510 0 0 {name=p24 sig_type=std_logic lab=mid_qn}
T {166 fF. Pole at 20 GHz} 1480 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -300 0 0 {name=RCMP w=0.5e-6 l=2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 0 {name=p25 sig_type=std_logic lab=FP}
C {lab_pin.sym} -100 -270 0 0 {name=p26 sig_type=std_logic lab=qcm}
T {6 kohm. Sets qcm at the LO common mode. No AC current by symmetry. Kept low for a clean operating point} -20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RCMN w=0.5e-6 l=2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=p27 sig_type=std_logic lab=FN}
C {lab_pin.sym} 400 -270 0 0 {name=p28 sig_type=std_logic lab=qcm}
T {6 kohm. Matches RCMP} 480 -330 0 0 0.2 0.2 {}
T {STAGE 2, POLE 50 GHZ, ZERO-TC ARMS} -100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -100 -120 0 0 {name=R2IPS w=2e-6 l=8.62e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -150 0 0 {name=p29 sig_type=std_logic lab=mid_ip}
C {lab_pin.sym} -100 -90 0 0 {name=p30 sig_type=std_logic lab=r2ip_mid}
T {34.5 ohm rsil. Sized with R2IPH so that the arm TC cancels} -20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 0 0 0 {name=R2IPH w=31.6u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=p31 sig_type=std_logic lab=r2ip_mid}
C {lab_pin.sym} -100 30 0 0 {name=p32 sig_type=std_logic lab=IP}
T {46.5 ohm rhigh at minimum length. Arm 81 ohm with zero TC} -20 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 140 0 0 {name=C2IP model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {lab_pin.sym} -100 110 0 0 {name=p33 sig_type=std_logic lab=mid_qn}
C {lab_pin.sym} -100 170 0 0 {name=p34 sig_type=std_logic lab=IP}
T {39 fF. With the off dummy bank, the stage 2 pole} -20 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -120 0 0 {name=R2QPS w=2e-6 l=8.62e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -150 0 0 {name=p35 sig_type=std_logic lab=mid_qp}
C {lab_pin.sym} 400 -90 0 0 {name=p36 sig_type=std_logic lab=r2qp_mid}
T {34.5 ohm rsil. Sized with R2QPH so that the arm TC cancels} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R2QPH w=31.6u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=p37 sig_type=std_logic lab=r2qp_mid}
C {lab_pin.sym} 400 30 0 0 {name=p38 sig_type=std_logic lab=QP}
T {46.5 ohm rhigh at minimum length. Arm 81 ohm with zero TC} 480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=C2QP model=cap_cmim w=1.57u l=1.57u m=1 spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=p39 sig_type=std_logic lab=mid_ip}
C {lab_pin.sym} 400 170 0 0 {name=p40 sig_type=std_logic lab=QP}
T {3.9 fF. Plus four trim units on and three off, equals the I side at code 4} 480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -120 0 0 {name=R2INS w=2e-6 l=8.62e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -150 0 0 {name=p41 sig_type=std_logic lab=mid_in}
C {lab_pin.sym} 900 -90 0 0 {name=p42 sig_type=std_logic lab=r2in_mid}
T {34.5 ohm rsil. Sized with R2INH so that the arm TC cancels} 980 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R2INH w=31.6u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p43 sig_type=std_logic lab=r2in_mid}
C {lab_pin.sym} 900 30 0 0 {name=p44 sig_type=std_logic lab=IN}
T {46.5 ohm rhigh at minimum length. Arm 81 ohm with zero TC} 980 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 140 0 0 {name=C2IN model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {lab_pin.sym} 900 110 0 0 {name=p45 sig_type=std_logic lab=mid_qp}
C {lab_pin.sym} 900 170 0 0 {name=p46 sig_type=std_logic lab=IN}
T {39 fF. With the off dummy bank, the stage 2 pole} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -120 0 0 {name=R2QNS w=2e-6 l=8.62e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -150 0 0 {name=p47 sig_type=std_logic lab=mid_qn}
C {lab_pin.sym} 1400 -90 0 0 {name=p48 sig_type=std_logic lab=r2qn_mid}
T {34.5 ohm rsil. Sized with R2QNH so that the arm TC cancels} 1480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R2QNH w=31.6u l=0.96e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=p49 sig_type=std_logic lab=r2qn_mid}
C {lab_pin.sym} 1400 30 0 0 {name=p50 sig_type=std_logic lab=QN}
T {46.5 ohm rhigh at minimum length. Arm 81 ohm with zero TC} 1480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 140 0 0 {name=C2QN model=cap_cmim w=1.57u l=1.57u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 110 0 0 {name=p51 sig_type=std_logic lab=mid_in}
C {lab_pin.sym} 1400 170 0 0 {name=p52 sig_type=std_logic lab=QN}
T {3.9 fF. Plus four trim units on and three off, equals the I side at code 4} 1480 110 0 0 0.2 0.2 {}
T {SKEW TRIM, ACROSS C2QP AND C2QN} -100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 380 0 0 {name=CT0PA model=cap_cmim w=3.73u l=3.73u m=1 spiceprefix=X}
C {lab_pin.sym} -100 350 0 0 {name=p53 sig_type=std_logic lab=mid_ip}
C {lab_pin.sym} -100 410 0 0 {name=p54 sig_type=std_logic lab=trim_p0_left}
T {21.5 fF x 1. Unit gives 2.3 to 6 degrees a code} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MT0P l=0.13u w=4.5u ng=2 m=1 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 410 0 1 {name=p55 sig_type=std_logic lab=trim_p0_left}
C {lab_pin.sym} 80 440 0 0 {name=p56 sig_type=std_logic lab=ST0}
C {lab_pin.sym} 120 470 0 1 {name=p57 sig_type=std_logic lab=trim_p0_right}
C {lab_pin.sym} 120 440 0 1 {name=p58 sig_type=std_logic lab=VSS}
T {4.5u x 1. Ron against junction load on QP and mid_ip} 200 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 520 0 0 {name=CT0PB model=cap_cmim w=3.73u l=3.73u m=1 spiceprefix=X}
C {lab_pin.sym} -100 490 0 0 {name=p59 sig_type=std_logic lab=trim_p0_right}
C {lab_pin.sym} -100 550 0 0 {name=p60 sig_type=std_logic lab=QP}
T {21.5 fF x 1. Same as CT0PA} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 580 0 0 {name=RT0PA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 550 0 0 {name=p61 sig_type=std_logic lab=trim_p0_left}
C {lab_pin.sym} 100 610 0 0 {name=p62 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 180 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 680 0 0 {name=RT0PB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 650 0 0 {name=p63 sig_type=std_logic lab=trim_p0_right}
C {lab_pin.sym} 100 710 0 0 {name=p64 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 380 0 0 {name=CT1PA model=cap_cmim w=3.73u l=3.73u m=2 spiceprefix=X}
C {lab_pin.sym} 600 350 0 0 {name=p65 sig_type=std_logic lab=mid_ip}
C {lab_pin.sym} 600 410 0 0 {name=p66 sig_type=std_logic lab=trim_p1_left}
T {21.5 fF x 2. Unit gives 2.3 to 6 degrees a code} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MT1P l=0.13u w=4.5u ng=2 m=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 410 0 1 {name=p67 sig_type=std_logic lab=trim_p1_left}
C {lab_pin.sym} 780 440 0 0 {name=p68 sig_type=std_logic lab=ST1}
C {lab_pin.sym} 820 470 0 1 {name=p69 sig_type=std_logic lab=trim_p1_right}
C {lab_pin.sym} 820 440 0 1 {name=p70 sig_type=std_logic lab=VSS}
T {4.5u x 2. Ron against junction load on QP and mid_ip} 900 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CT1PB model=cap_cmim w=3.73u l=3.73u m=2 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=p71 sig_type=std_logic lab=trim_p1_right}
C {lab_pin.sym} 600 550 0 0 {name=p72 sig_type=std_logic lab=QP}
T {21.5 fF x 2. Same as CT1PA} 680 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 580 0 0 {name=RT1PA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 550 0 0 {name=p73 sig_type=std_logic lab=trim_p1_left}
C {lab_pin.sym} 800 610 0 0 {name=p74 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 680 0 0 {name=RT1PB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 650 0 0 {name=p75 sig_type=std_logic lab=trim_p1_right}
C {lab_pin.sym} 800 710 0 0 {name=p76 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 380 0 0 {name=CT2PA model=cap_cmim w=3.73u l=3.73u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 0 {name=p77 sig_type=std_logic lab=mid_ip}
C {lab_pin.sym} 1300 410 0 0 {name=p78 sig_type=std_logic lab=trim_p2_left}
T {21.5 fF x 4. Unit gives 2.3 to 6 degrees a code} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MT2P l=0.13u w=4.5u ng=2 m=4 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 410 0 1 {name=p79 sig_type=std_logic lab=trim_p2_left}
C {lab_pin.sym} 1480 440 0 0 {name=p80 sig_type=std_logic lab=ST2}
C {lab_pin.sym} 1520 470 0 1 {name=p81 sig_type=std_logic lab=trim_p2_right}
C {lab_pin.sym} 1520 440 0 1 {name=p82 sig_type=std_logic lab=VSS}
T {4.5u x 4. Ron against junction load on QP and mid_ip} 1600 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CT2PB model=cap_cmim w=3.73u l=3.73u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=p83 sig_type=std_logic lab=trim_p2_right}
C {lab_pin.sym} 1300 550 0 0 {name=p84 sig_type=std_logic lab=QP}
T {21.5 fF x 4. Same as CT2PA} 1380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 580 0 0 {name=RT2PA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 550 0 0 {name=p85 sig_type=std_logic lab=trim_p2_left}
C {lab_pin.sym} 1500 610 0 0 {name=p86 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 1580 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 680 0 0 {name=RT2PB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 650 0 0 {name=p87 sig_type=std_logic lab=trim_p2_right}
C {lab_pin.sym} 1500 710 0 0 {name=p88 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 1580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 800 0 0 {name=CT0NA model=cap_cmim w=3.73u l=3.73u m=1 spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=p89 sig_type=std_logic lab=mid_in}
C {lab_pin.sym} -100 830 0 0 {name=p90 sig_type=std_logic lab=trim_n0_left}
T {21.5 fF x 1. Unit gives 2.3 to 6 degrees a code} -20 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 0 0 {name=MT0N l=0.13u w=4.5u ng=2 m=1 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 830 0 1 {name=p91 sig_type=std_logic lab=trim_n0_left}
C {lab_pin.sym} 80 860 0 0 {name=p92 sig_type=std_logic lab=ST0}
C {lab_pin.sym} 120 890 0 1 {name=p93 sig_type=std_logic lab=trim_n0_right}
C {lab_pin.sym} 120 860 0 1 {name=p94 sig_type=std_logic lab=VSS}
T {4.5u x 1. Ron against junction load on QP and mid_ip} 200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 940 0 0 {name=CT0NB model=cap_cmim w=3.73u l=3.73u m=1 spiceprefix=X}
C {lab_pin.sym} -100 910 0 0 {name=p95 sig_type=std_logic lab=trim_n0_right}
C {lab_pin.sym} -100 970 0 0 {name=p96 sig_type=std_logic lab=QN}
T {21.5 fF x 1. Same as CT0NA} -20 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 1000 0 0 {name=RT0NA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 970 0 0 {name=p97 sig_type=std_logic lab=trim_n0_left}
C {lab_pin.sym} 100 1030 0 0 {name=p98 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 180 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 1100 0 0 {name=RT0NB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 0 {name=p99 sig_type=std_logic lab=trim_n0_right}
C {lab_pin.sym} 100 1130 0 0 {name=p100 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 180 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CT1NA model=cap_cmim w=3.73u l=3.73u m=2 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=p101 sig_type=std_logic lab=mid_in}
C {lab_pin.sym} 600 830 0 0 {name=p102 sig_type=std_logic lab=trim_n1_left}
T {21.5 fF x 2. Unit gives 2.3 to 6 degrees a code} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MT1N l=0.13u w=4.5u ng=2 m=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 830 0 1 {name=p103 sig_type=std_logic lab=trim_n1_left}
C {lab_pin.sym} 780 860 0 0 {name=p104 sig_type=std_logic lab=ST1}
C {lab_pin.sym} 820 890 0 1 {name=p105 sig_type=std_logic lab=trim_n1_right}
C {lab_pin.sym} 820 860 0 1 {name=p106 sig_type=std_logic lab=VSS}
T {4.5u x 2. Ron against junction load on QP and mid_ip} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 940 0 0 {name=CT1NB model=cap_cmim w=3.73u l=3.73u m=2 spiceprefix=X}
C {lab_pin.sym} 600 910 0 0 {name=p107 sig_type=std_logic lab=trim_n1_right}
C {lab_pin.sym} 600 970 0 0 {name=p108 sig_type=std_logic lab=QN}
T {21.5 fF x 2. Same as CT1NA} 680 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1000 0 0 {name=RT1NA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=p109 sig_type=std_logic lab=trim_n1_left}
C {lab_pin.sym} 800 1030 0 0 {name=p110 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1100 0 0 {name=RT1NB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=p111 sig_type=std_logic lab=trim_n1_right}
C {lab_pin.sym} 800 1130 0 0 {name=p112 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 880 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CT2NA model=cap_cmim w=3.73u l=3.73u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=p113 sig_type=std_logic lab=mid_in}
C {lab_pin.sym} 1300 830 0 0 {name=p114 sig_type=std_logic lab=trim_n2_left}
T {21.5 fF x 4. Unit gives 2.3 to 6 degrees a code} 1380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MT2N l=0.13u w=4.5u ng=2 m=4 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 830 0 1 {name=p115 sig_type=std_logic lab=trim_n2_left}
C {lab_pin.sym} 1480 860 0 0 {name=p116 sig_type=std_logic lab=ST2}
C {lab_pin.sym} 1520 890 0 1 {name=p117 sig_type=std_logic lab=trim_n2_right}
C {lab_pin.sym} 1520 860 0 1 {name=p118 sig_type=std_logic lab=VSS}
T {4.5u x 4. Ron against junction load on QP and mid_ip} 1600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 940 0 0 {name=CT2NB model=cap_cmim w=3.73u l=3.73u m=4 spiceprefix=X}
C {lab_pin.sym} 1300 910 0 0 {name=p119 sig_type=std_logic lab=trim_n2_right}
C {lab_pin.sym} 1300 970 0 0 {name=p120 sig_type=std_logic lab=QN}
T {21.5 fF x 4. Same as CT2NA} 1380 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1000 0 0 {name=RT2NA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=p121 sig_type=std_logic lab=trim_n2_left}
C {lab_pin.sym} 1500 1030 0 0 {name=p122 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 1580 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1100 0 0 {name=RT2NB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1070 0 0 {name=p123 sig_type=std_logic lab=trim_n2_right}
C {lab_pin.sym} 1500 1130 0 0 {name=p124 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 1580 1070 0 0 0.2 0.2 {}
T {DUMMY TRIM, ACROSS C2IP AND C2IN, ALWAYS OFF} 2000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 380 0 0 {name=CDPA model=cap_cmim w=3.73u l=3.73u m=7 spiceprefix=X}
C {lab_pin.sym} 2000 350 0 0 {name=p125 sig_type=std_logic lab=mid_qn}
C {lab_pin.sym} 2000 410 0 0 {name=p126 sig_type=std_logic lab=dummy_p_left}
T {21.5 fF x 7. Copies the trim load onto I} 2080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 440 0 0 {name=MDP l=0.13u w=4.5u ng=2 m=7 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 410 0 1 {name=p127 sig_type=std_logic lab=dummy_p_left}
C {lab_pin.sym} 2180 440 0 0 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 470 0 1 {name=p129 sig_type=std_logic lab=dummy_p_right}
C {lab_pin.sym} 2220 440 0 1 {name=p130 sig_type=std_logic lab=VSS}
T {4.5u x 7. Off, gives I the same junction load as Q} 2300 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 520 0 0 {name=CDPB model=cap_cmim w=3.73u l=3.73u m=7 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=p131 sig_type=std_logic lab=dummy_p_right}
C {lab_pin.sym} 2000 550 0 0 {name=p132 sig_type=std_logic lab=IP}
T {21.5 fF x 7. Same as CDPA} 2080 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 580 0 0 {name=RDPA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 550 0 0 {name=p133 sig_type=std_logic lab=dummy_p_left}
C {lab_pin.sym} 2200 610 0 0 {name=p134 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 2280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 680 0 0 {name=RDPB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 650 0 0 {name=p135 sig_type=std_logic lab=dummy_p_right}
C {lab_pin.sym} 2200 710 0 0 {name=p136 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 2280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CDNA model=cap_cmim w=3.73u l=3.73u m=7 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=p137 sig_type=std_logic lab=mid_qp}
C {lab_pin.sym} 2000 830 0 0 {name=p138 sig_type=std_logic lab=dummy_n_left}
T {21.5 fF x 7. Copies the trim load onto I} 2080 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 860 0 0 {name=MDN l=0.13u w=4.5u ng=2 m=7 ad=0.855p as=1.53p pd=5.26u ps=10.36u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 830 0 1 {name=p139 sig_type=std_logic lab=dummy_n_left}
C {lab_pin.sym} 2180 860 0 0 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 890 0 1 {name=p141 sig_type=std_logic lab=dummy_n_right}
C {lab_pin.sym} 2220 860 0 1 {name=p142 sig_type=std_logic lab=VSS}
T {4.5u x 7. Off, gives I the same junction load as Q} 2300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 940 0 0 {name=CDNB model=cap_cmim w=3.73u l=3.73u m=7 spiceprefix=X}
C {lab_pin.sym} 2000 910 0 0 {name=p143 sig_type=std_logic lab=dummy_n_right}
C {lab_pin.sym} 2000 970 0 0 {name=p144 sig_type=std_logic lab=IN}
T {21.5 fF x 7. Same as CDNA} 2080 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 1000 0 0 {name=RDNA w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 970 0 0 {name=p145 sig_type=std_logic lab=dummy_n_left}
C {lab_pin.sym} 2200 1030 0 0 {name=p146 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 2280 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 1100 0 0 {name=RDNB w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1070 0 0 {name=p147 sig_type=std_logic lab=dummy_n_right}
C {lab_pin.sym} 2200 1130 0 0 {name=p148 sig_type=std_logic lab=VSS}
T {20 kohm. DC return} 2280 1070 0 0 0.2 0.2 {}
