v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -840 -960 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p1 lab=FP}
C {ipin.sym} -800 -400 0 0 {name=p2 lab=FN}
C {opin.sym} 2900 -800 0 0 {name=p11 lab=IP}
C {opin.sym} 2900 -400 0 0 {name=p13 lab=IN}
C {opin.sym} 2900 -600 0 0 {name=p12 lab=QP}
C {opin.sym} 2900 -200 0 0 {name=p14 lab=QN}
C {ipin.sym} -800 300 0 0 {name=p3 lab=SK0}
C {ipin.sym} -800 340 0 0 {name=p4 lab=SK1}
C {ipin.sym} -800 380 0 0 {name=p5 lab=SK2}
C {ipin.sym} -800 420 0 0 {name=p6 lab=SK3}
C {ipin.sym} -800 460 0 0 {name=p7 lab=SK4}
C {ipin.sym} -800 500 0 0 {name=p8 lab=SK5}
C {ipin.sym} -800 540 0 0 {name=p9 lab=SK6}
C {iopin.sym} -800 620 0 1 {name=p10 lab=VSS}
T {SK[n] is high for ST > n, so SK0 is the first unit switched on} -840 220 0 0 0.2 0.2 {}
N -800 -800 -30 -800 {lab=FP}
N -800 -400 -30 -400 {lab=FN}
T {QUADRATURE INPUT AT AC GROUND} -840 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -600 -700 0 0 {name=RCMP w=0.5e-6 l=2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {6 kohm. qcm sits at the LO common mode and carries no AC by symmetry} -780 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -300 0 0 {name=RCMN w=0.5e-6 l=2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {6 kohm. Matches RCMP} -780 -360 0 0 0.2 0.2 {}
N -600 -800 -600 -730 {lab=FP}
N -600 -670 -500 -670 {lab=qcm}
N -600 -400 -600 -330 {lab=FN}
N -600 -270 -500 -270 {lab=qcm}
N -500 -670 -500 -200 {lab=qcm}
N -500 -600 -30 -600 {lab=qcm}
N -500 -200 -30 -200 {lab=qcm}
C {lab_wire.sym} -300 -600 0 0 {name=p15 sig_type=std_logic lab=qcm}
T {STAGE 1, POLE 16.8 GHZ} -60 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -800 1 0 {name=R1IP w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -700 1 0 {name=C1IP model=cap_cmim w=7.91e-6 l=7.91e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 0 -600 1 0 {name=R1QP w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -500 1 0 {name=C1QP model=cap_cmim w=7.91e-6 l=7.91e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 0 -400 1 0 {name=R1IN w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -300 1 0 {name=C1IN model=cap_cmim w=7.91e-6 l=7.91e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 0 -200 1 0 {name=R1QN w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -100 1 0 {name=C1QN model=cap_cmim w=7.91e-6 l=7.91e-6 m=1 spiceprefix=X}
T {100 ohm rsil, 2 um wide for matching.
Input about 54 ohm a side with the drawn
wiring and the load, within the followers'
pull-down} -60 -1160 0 0 0.2 0.2 {}
T {95 fF, top plate on the output.
Pole below the band, sized with
stage 2 so that I/Q at ST = 4 is
1.042 to 1.059 over the corners on
the extracted layout, and its drift
from 27 C is shared by both corners} -60 -80 0 0 0.2 0.2 {}
N -30 -700 -60 -700 {lab=qcm}
N -60 -700 -60 -600 {lab=qcm}
N 30 -700 100 -700 {lab=mid_ip}
N 100 -700 100 -800 {lab=mid_ip}
N -30 -500 -100 -500 {lab=FP}
N -100 -500 -100 -800 {lab=FP}
N 30 -500 100 -500 {lab=mid_qp}
N 100 -500 100 -600 {lab=mid_qp}
N -30 -300 -140 -300 {lab=qcm}
N -140 -300 -140 -600 {lab=qcm}
N 30 -300 100 -300 {lab=mid_in}
N 100 -300 100 -400 {lab=mid_in}
N -30 -100 -180 -100 {lab=FN}
N -180 -100 -180 -400 {lab=FN}
N 30 -100 100 -100 {lab=mid_qn}
N 100 -100 100 -200 {lab=mid_qn}
N 30 -800 370 -800 {lab=mid_ip}
N 30 -600 370 -600 {lab=mid_qp}
N 30 -400 370 -400 {lab=mid_in}
N 30 -200 370 -200 {lab=mid_qn}
C {lab_wire.sym} 250 -800 0 0 {name=p16 sig_type=std_logic lab=mid_ip}
C {lab_wire.sym} 250 -600 0 0 {name=p17 sig_type=std_logic lab=mid_qp}
C {lab_wire.sym} 250 -400 0 0 {name=p18 sig_type=std_logic lab=mid_in}
C {lab_wire.sym} 250 -200 0 0 {name=p19 sig_type=std_logic lab=mid_qn}
T {STAGE 2, POLE 27 GHZ AT ST = 4} 340 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 400 -800 1 0 {name=R2IP w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -700 1 0 {name=C2IP model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 400 -600 1 0 {name=R2QP w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 400 -400 1 0 {name=R2IN w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -300 1 0 {name=C2IN model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 400 -200 1 0 {name=R2QN w=2e-6 l=27.42e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {100 ohm rsil, same cell as stage 1} 340 -1120 0 0 0.2 0.2 {}
T {C2IP, C2IN 4.95 um plates: with the
always-off bank they equal the Q branch at
ST = 4, so the skew is near zero there at tt.
The Q branch has no fixed second-stage
capacitor: the skew bank alone sets it, which
keeps the steps large enough at slow passives} 340 -80 0 0 0.2 0.2 {}
N 370 -700 340 -700 {lab=mid_qn}
N 340 -700 340 -200 {lab=mid_qn}
N 430 -700 500 -700 {lab=IP}
N 500 -700 500 -800 {lab=IP}
N 370 -300 260 -300 {lab=mid_qp}
N 260 -300 260 -600 {lab=mid_qp}
N 430 -300 500 -300 {lab=IN}
N 500 -300 500 -400 {lab=IN}
N 430 -800 2900 -800 {lab=IP}
N 430 -600 2900 -600 {lab=QP}
N 430 -400 2900 -400 {lab=IN}
N 430 -200 2900 -200 {lab=QN}
N 150 -800 150 300 {lab=mid_ip}
N 120 -400 120 900 {lab=mid_in}
N 180 -200 180 -1400 {lab=mid_qn}
N 160 -600 160 -1800 {lab=mid_qp}
N 2700 -600 2700 600 {lab=QP}
N 2750 -200 2750 1200 {lab=QN}
N 2680 -800 2680 -1100 {lab=IP}
N 2720 -400 2720 -1500 {lab=IN}
T {ALWAYS-OFF BANKS ACROSS C2IP AND C2IN} 200 -1960 0 0 0.3 0.3 {}
T {Copies of the skew units with their gates held off, so I sees the junction and plate load
that the Q branch sees. The mid-code difference is set by C2IP and C2IN} 200 -1920 0 0 0.2 0.2 {}
N 160 -1800 2460 -1800 {lab=mid_qp}
N 300 -1500 2720 -1500 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 300 -1740 0 0 {name=CDN0A model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -1650 0 0 {name=MDN0 l=0.13u w=1.69u ng=1 m=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 300 -1560 2 0 {name=CDN0B model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 -1670 0 0 {name=RDN0A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 480 -1570 0 0 {name=RDN0B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 300 -1800 300 -1770 {lab=mid_qp}
N 300 -1710 300 -1680 {lab=dummy_n0_a}
N 300 -1620 300 -1590 {lab=dummy_n0_b}
N 300 -1530 300 -1500 {lab=IN}
N 300 -1700 400 -1700 {lab=dummy_n0_a}
N 300 -1600 480 -1600 {lab=dummy_n0_b}
N 300 -1650 340 -1650 {lab=VSS}
N 260 -1650 230 -1650 {lab=VSS}
C {lab_pin.sym} 340 -1650 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -1650 0 0 {name=p161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -1640 0 1 {name=p162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -1540 0 1 {name=p163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -1740 0 0 {name=CDN1A model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1650 0 0 {name=MDN1 l=0.13u w=1.92u ng=1 m=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 660 -1560 2 0 {name=CDN1B model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 -1670 0 0 {name=RDN1A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 -1570 0 0 {name=RDN1B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 660 -1800 660 -1770 {lab=mid_qp}
N 660 -1710 660 -1680 {lab=dummy_n1_a}
N 660 -1620 660 -1590 {lab=dummy_n1_b}
N 660 -1530 660 -1500 {lab=IN}
N 660 -1700 760 -1700 {lab=dummy_n1_a}
N 660 -1600 840 -1600 {lab=dummy_n1_b}
N 660 -1650 700 -1650 {lab=VSS}
N 620 -1650 590 -1650 {lab=VSS}
C {lab_pin.sym} 700 -1650 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -1650 0 0 {name=p165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -1640 0 1 {name=p166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -1540 0 1 {name=p167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1020 -1740 0 0 {name=CDN2A model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1650 0 0 {name=MDN2 l=0.13u w=2.16u ng=1 m=1 ad=0.7344p as=0.7344p pd=5u ps=5u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1020 -1560 2 0 {name=CDN2B model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 -1670 0 0 {name=RDN2A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 -1570 0 0 {name=RDN2B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 -1800 1020 -1770 {lab=mid_qp}
N 1020 -1710 1020 -1680 {lab=dummy_n2_a}
N 1020 -1620 1020 -1590 {lab=dummy_n2_b}
N 1020 -1530 1020 -1500 {lab=IN}
N 1020 -1700 1120 -1700 {lab=dummy_n2_a}
N 1020 -1600 1200 -1600 {lab=dummy_n2_b}
N 1020 -1650 1060 -1650 {lab=VSS}
N 980 -1650 950 -1650 {lab=VSS}
C {lab_pin.sym} 1060 -1650 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 -1650 0 0 {name=p169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -1640 0 1 {name=p170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -1540 0 1 {name=p171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1380 -1740 0 0 {name=CDN3A model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -1650 0 0 {name=MDN3 l=0.13u w=2.50u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1380 -1560 2 0 {name=CDN3B model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1480 -1670 0 0 {name=RDN3A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1570 0 0 {name=RDN3B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1380 -1800 1380 -1770 {lab=mid_qp}
N 1380 -1710 1380 -1680 {lab=dummy_n3_a}
N 1380 -1620 1380 -1590 {lab=dummy_n3_b}
N 1380 -1530 1380 -1500 {lab=IN}
N 1380 -1700 1480 -1700 {lab=dummy_n3_a}
N 1380 -1600 1560 -1600 {lab=dummy_n3_b}
N 1380 -1650 1420 -1650 {lab=VSS}
N 1340 -1650 1310 -1650 {lab=VSS}
C {lab_pin.sym} 1420 -1650 0 1 {name=p172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -1650 0 0 {name=p173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -1640 0 1 {name=p174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -1540 0 1 {name=p175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1740 -1740 0 0 {name=CDN4A model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -1650 0 0 {name=MDN4 l=0.13u w=4.22u ng=1 m=1 ad=1.435p as=1.435p pd=9.12u ps=9.12u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1740 -1560 2 0 {name=CDN4B model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1840 -1670 0 0 {name=RDN4A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1920 -1570 0 0 {name=RDN4B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1740 -1800 1740 -1770 {lab=mid_qp}
N 1740 -1710 1740 -1680 {lab=dummy_n4_a}
N 1740 -1620 1740 -1590 {lab=dummy_n4_b}
N 1740 -1530 1740 -1500 {lab=IN}
N 1740 -1700 1840 -1700 {lab=dummy_n4_a}
N 1740 -1600 1920 -1600 {lab=dummy_n4_b}
N 1740 -1650 1780 -1650 {lab=VSS}
N 1700 -1650 1670 -1650 {lab=VSS}
C {lab_pin.sym} 1780 -1650 0 1 {name=p176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -1650 0 0 {name=p177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -1640 0 1 {name=p178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -1540 0 1 {name=p179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -1740 0 0 {name=CDN5A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -1650 0 0 {name=MDN5 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2100 -1560 2 0 {name=CDN5B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2200 -1670 0 0 {name=RDN5A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2280 -1570 0 0 {name=RDN5B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 -1800 2100 -1770 {lab=mid_qp}
N 2100 -1710 2100 -1680 {lab=dummy_n5_a}
N 2100 -1620 2100 -1590 {lab=dummy_n5_b}
N 2100 -1530 2100 -1500 {lab=IN}
N 2100 -1700 2200 -1700 {lab=dummy_n5_a}
N 2100 -1600 2280 -1600 {lab=dummy_n5_b}
N 2100 -1650 2140 -1650 {lab=VSS}
N 2060 -1650 2030 -1650 {lab=VSS}
C {lab_pin.sym} 2140 -1650 0 1 {name=p180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 -1650 0 0 {name=p181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -1640 0 1 {name=p182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -1540 0 1 {name=p183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2460 -1740 0 0 {name=CDN6A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -1650 0 0 {name=MDN6 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2460 -1560 2 0 {name=CDN6B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2560 -1670 0 0 {name=RDN6A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2640 -1570 0 0 {name=RDN6B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2460 -1800 2460 -1770 {lab=mid_qp}
N 2460 -1710 2460 -1680 {lab=dummy_n6_a}
N 2460 -1620 2460 -1590 {lab=dummy_n6_b}
N 2460 -1530 2460 -1500 {lab=IN}
N 2460 -1700 2560 -1700 {lab=dummy_n6_a}
N 2460 -1600 2640 -1600 {lab=dummy_n6_b}
N 2460 -1650 2500 -1650 {lab=VSS}
N 2420 -1650 2390 -1650 {lab=VSS}
C {lab_pin.sym} 2500 -1650 0 1 {name=p184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 -1650 0 0 {name=p185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -1640 0 1 {name=p186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -1540 0 1 {name=p187 sig_type=std_logic lab=VSS}
T {ACROSS C2IP} 200 -1460 0 0 0.3 0.3 {}
N 180 -1400 2460 -1400 {lab=mid_qn}
N 300 -1100 2680 -1100 {lab=IP}
C {sg13g2_pr/cap_cmim.sym} 300 -1340 0 0 {name=CDP0A model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -1250 0 0 {name=MDP0 l=0.13u w=1.69u ng=1 m=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 300 -1160 2 0 {name=CDP0B model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 -1270 0 0 {name=RDP0A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 480 -1170 0 0 {name=RDP0B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 300 -1400 300 -1370 {lab=mid_qn}
N 300 -1310 300 -1280 {lab=dummy_p0_a}
N 300 -1220 300 -1190 {lab=dummy_p0_b}
N 300 -1130 300 -1100 {lab=IP}
N 300 -1300 400 -1300 {lab=dummy_p0_a}
N 300 -1200 480 -1200 {lab=dummy_p0_b}
N 300 -1250 340 -1250 {lab=VSS}
N 260 -1250 230 -1250 {lab=VSS}
C {lab_pin.sym} 340 -1250 0 1 {name=p130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -1250 0 0 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -1240 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -1140 0 1 {name=p133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -1340 0 0 {name=CDP1A model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1250 0 0 {name=MDP1 l=0.13u w=1.92u ng=1 m=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 660 -1160 2 0 {name=CDP1B model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 -1270 0 0 {name=RDP1A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 -1170 0 0 {name=RDP1B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 660 -1400 660 -1370 {lab=mid_qn}
N 660 -1310 660 -1280 {lab=dummy_p1_a}
N 660 -1220 660 -1190 {lab=dummy_p1_b}
N 660 -1130 660 -1100 {lab=IP}
N 660 -1300 760 -1300 {lab=dummy_p1_a}
N 660 -1200 840 -1200 {lab=dummy_p1_b}
N 660 -1250 700 -1250 {lab=VSS}
N 620 -1250 590 -1250 {lab=VSS}
C {lab_pin.sym} 700 -1250 0 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -1250 0 0 {name=p135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -1240 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -1140 0 1 {name=p137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1020 -1340 0 0 {name=CDP2A model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1250 0 0 {name=MDP2 l=0.13u w=2.16u ng=1 m=1 ad=0.7344p as=0.7344p pd=5u ps=5u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1020 -1160 2 0 {name=CDP2B model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 -1270 0 0 {name=RDP2A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 -1170 0 0 {name=RDP2B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 -1400 1020 -1370 {lab=mid_qn}
N 1020 -1310 1020 -1280 {lab=dummy_p2_a}
N 1020 -1220 1020 -1190 {lab=dummy_p2_b}
N 1020 -1130 1020 -1100 {lab=IP}
N 1020 -1300 1120 -1300 {lab=dummy_p2_a}
N 1020 -1200 1200 -1200 {lab=dummy_p2_b}
N 1020 -1250 1060 -1250 {lab=VSS}
N 980 -1250 950 -1250 {lab=VSS}
C {lab_pin.sym} 1060 -1250 0 1 {name=p138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 -1250 0 0 {name=p139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -1240 0 1 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -1140 0 1 {name=p141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1380 -1340 0 0 {name=CDP3A model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -1250 0 0 {name=MDP3 l=0.13u w=2.50u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1380 -1160 2 0 {name=CDP3B model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1480 -1270 0 0 {name=RDP3A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1170 0 0 {name=RDP3B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1380 -1400 1380 -1370 {lab=mid_qn}
N 1380 -1310 1380 -1280 {lab=dummy_p3_a}
N 1380 -1220 1380 -1190 {lab=dummy_p3_b}
N 1380 -1130 1380 -1100 {lab=IP}
N 1380 -1300 1480 -1300 {lab=dummy_p3_a}
N 1380 -1200 1560 -1200 {lab=dummy_p3_b}
N 1380 -1250 1420 -1250 {lab=VSS}
N 1340 -1250 1310 -1250 {lab=VSS}
C {lab_pin.sym} 1420 -1250 0 1 {name=p142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -1250 0 0 {name=p143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -1240 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -1140 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1740 -1340 0 0 {name=CDP4A model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -1250 0 0 {name=MDP4 l=0.13u w=4.22u ng=1 m=1 ad=1.435p as=1.435p pd=9.12u ps=9.12u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1740 -1160 2 0 {name=CDP4B model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1840 -1270 0 0 {name=RDP4A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1920 -1170 0 0 {name=RDP4B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1740 -1400 1740 -1370 {lab=mid_qn}
N 1740 -1310 1740 -1280 {lab=dummy_p4_a}
N 1740 -1220 1740 -1190 {lab=dummy_p4_b}
N 1740 -1130 1740 -1100 {lab=IP}
N 1740 -1300 1840 -1300 {lab=dummy_p4_a}
N 1740 -1200 1920 -1200 {lab=dummy_p4_b}
N 1740 -1250 1780 -1250 {lab=VSS}
N 1700 -1250 1670 -1250 {lab=VSS}
C {lab_pin.sym} 1780 -1250 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -1250 0 0 {name=p147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -1240 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -1140 0 1 {name=p149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -1340 0 0 {name=CDP5A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -1250 0 0 {name=MDP5 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2100 -1160 2 0 {name=CDP5B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2200 -1270 0 0 {name=RDP5A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2280 -1170 0 0 {name=RDP5B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 -1400 2100 -1370 {lab=mid_qn}
N 2100 -1310 2100 -1280 {lab=dummy_p5_a}
N 2100 -1220 2100 -1190 {lab=dummy_p5_b}
N 2100 -1130 2100 -1100 {lab=IP}
N 2100 -1300 2200 -1300 {lab=dummy_p5_a}
N 2100 -1200 2280 -1200 {lab=dummy_p5_b}
N 2100 -1250 2140 -1250 {lab=VSS}
N 2060 -1250 2030 -1250 {lab=VSS}
C {lab_pin.sym} 2140 -1250 0 1 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 -1250 0 0 {name=p151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -1240 0 1 {name=p152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -1140 0 1 {name=p153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2460 -1340 0 0 {name=CDP6A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -1250 0 0 {name=MDP6 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2460 -1160 2 0 {name=CDP6B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2560 -1270 0 0 {name=RDP6A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2640 -1170 0 0 {name=RDP6B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2460 -1400 2460 -1370 {lab=mid_qn}
N 2460 -1310 2460 -1280 {lab=dummy_p6_a}
N 2460 -1220 2460 -1190 {lab=dummy_p6_b}
N 2460 -1130 2460 -1100 {lab=IP}
N 2460 -1300 2560 -1300 {lab=dummy_p6_a}
N 2460 -1200 2640 -1200 {lab=dummy_p6_b}
N 2460 -1250 2500 -1250 {lab=VSS}
N 2420 -1250 2390 -1250 {lab=VSS}
C {lab_pin.sym} 2500 -1250 0 1 {name=p154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 -1250 0 0 {name=p155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -1240 0 1 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -1140 0 1 {name=p157 sig_type=std_logic lab=VSS}
T {SKEW BANK FROM MID_IP TO QP, ST UP MAKES Q LAG} 200 140 0 0 0.3 0.3 {}
T {Each unit is two plates of twice its value in series through the switch. Units 0 to 3 give about
2.3 deg a step and units 4 to 6 about 2.4 to 3.4 at tt on the extracted layout, with both halves of
the range equal at ss with wcs passives and 27 C, where the reach is shortest. The upper units are at
the largest plate that the bank rows hold inside the filter's outline. Switch width is 0.2 um a fF of unit: wider switches add junction load, which shrinks the steps
and the LO at both outputs, and narrower ones make the unit lossy and move the skew at ST = 4 with
the corner. 20 kohm rhigh returns hold the switch at 0 V} 200 180 0 0 0.2 0.2 {}
N 150 300 2460 300 {lab=mid_ip}
N 300 600 2700 600 {lab=QP}
C {sg13g2_pr/cap_cmim.sym} 300 360 0 0 {name=CSP0A model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 450 0 0 {name=MSP0 l=0.13u w=1.69u ng=1 m=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 300 540 2 0 {name=CSP0B model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 430 0 0 {name=RSP0A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 480 530 0 0 {name=RSP0B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 300 300 300 330 {lab=mid_ip}
N 300 390 300 420 {lab=skew_p0_a}
N 300 480 300 510 {lab=skew_p0_b}
N 300 570 300 600 {lab=QP}
N 300 400 400 400 {lab=skew_p0_a}
N 300 500 480 500 {lab=skew_p0_b}
N 300 450 340 450 {lab=VSS}
N 260 450 230 450 {lab=SK0}
C {lab_pin.sym} 340 450 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 450 0 0 {name=p31 sig_type=std_logic lab=SK0}
C {lab_pin.sym} 400 460 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 560 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {8.44 fF unit: 3.30 um plates, 1.69 um switch} 240 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 360 0 0 {name=CSP1A model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 450 0 0 {name=MSP1 l=0.13u w=1.92u ng=1 m=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 660 540 2 0 {name=CSP1B model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 430 0 0 {name=RSP1A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 530 0 0 {name=RSP1B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 660 300 660 330 {lab=mid_ip}
N 660 390 660 420 {lab=skew_p1_a}
N 660 480 660 510 {lab=skew_p1_b}
N 660 570 660 600 {lab=QP}
N 660 400 760 400 {lab=skew_p1_a}
N 660 500 840 500 {lab=skew_p1_b}
N 660 450 700 450 {lab=VSS}
N 620 450 590 450 {lab=SK1}
C {lab_pin.sym} 700 450 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 450 0 0 {name=p35 sig_type=std_logic lab=SK1}
C {lab_pin.sym} 760 460 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 560 0 1 {name=p37 sig_type=std_logic lab=VSS}
T {9.59 fF unit: 3.52 um plates, 1.92 um switch} 600 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 360 0 0 {name=CSP2A model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MSP2 l=0.13u w=2.16u ng=1 m=1 ad=0.7344p as=0.7344p pd=5u ps=5u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1020 540 2 0 {name=CSP2B model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 430 0 0 {name=RSP2A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 530 0 0 {name=RSP2B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 300 1020 330 {lab=mid_ip}
N 1020 390 1020 420 {lab=skew_p2_a}
N 1020 480 1020 510 {lab=skew_p2_b}
N 1020 570 1020 600 {lab=QP}
N 1020 400 1120 400 {lab=skew_p2_a}
N 1020 500 1200 500 {lab=skew_p2_b}
N 1020 450 1060 450 {lab=VSS}
N 980 450 950 450 {lab=SK2}
C {lab_pin.sym} 1060 450 0 1 {name=p38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 450 0 0 {name=p39 sig_type=std_logic lab=SK2}
C {lab_pin.sym} 1120 460 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 560 0 1 {name=p41 sig_type=std_logic lab=VSS}
T {10.80 fF unit: 3.74 um plates, 2.16 um switch} 960 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 360 0 0 {name=CSP3A model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 450 0 0 {name=MSP3 l=0.13u w=2.50u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1380 540 2 0 {name=CSP3B model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1480 430 0 0 {name=RSP3A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 530 0 0 {name=RSP3B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1380 300 1380 330 {lab=mid_ip}
N 1380 390 1380 420 {lab=skew_p3_a}
N 1380 480 1380 510 {lab=skew_p3_b}
N 1380 570 1380 600 {lab=QP}
N 1380 400 1480 400 {lab=skew_p3_a}
N 1380 500 1560 500 {lab=skew_p3_b}
N 1380 450 1420 450 {lab=VSS}
N 1340 450 1310 450 {lab=SK3}
C {lab_pin.sym} 1420 450 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 450 0 0 {name=p43 sig_type=std_logic lab=SK3}
C {lab_pin.sym} 1480 460 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 560 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {12.51 fF unit: 4.03 um plates, 2.50 um switch} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 360 0 0 {name=CSP4A model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 450 0 0 {name=MSP4 l=0.13u w=4.22u ng=1 m=1 ad=1.435p as=1.435p pd=9.12u ps=9.12u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1740 540 2 0 {name=CSP4B model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1840 430 0 0 {name=RSP4A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1920 530 0 0 {name=RSP4B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1740 300 1740 330 {lab=mid_ip}
N 1740 390 1740 420 {lab=skew_p4_a}
N 1740 480 1740 510 {lab=skew_p4_b}
N 1740 570 1740 600 {lab=QP}
N 1740 400 1840 400 {lab=skew_p4_a}
N 1740 500 1920 500 {lab=skew_p4_b}
N 1740 450 1780 450 {lab=VSS}
N 1700 450 1670 450 {lab=SK4}
C {lab_pin.sym} 1780 450 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 450 0 0 {name=p47 sig_type=std_logic lab=SK4}
C {lab_pin.sym} 1840 460 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 560 0 1 {name=p49 sig_type=std_logic lab=VSS}
T {21.09 fF unit: 5.25 um plates, 4.22 um switch} 1680 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 360 0 0 {name=CSP5A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 450 0 0 {name=MSP5 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2100 540 2 0 {name=CSP5B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2200 430 0 0 {name=RSP5A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2280 530 0 0 {name=RSP5B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 300 2100 330 {lab=mid_ip}
N 2100 390 2100 420 {lab=skew_p5_a}
N 2100 480 2100 510 {lab=skew_p5_b}
N 2100 570 2100 600 {lab=QP}
N 2100 400 2200 400 {lab=skew_p5_a}
N 2100 500 2280 500 {lab=skew_p5_b}
N 2100 450 2140 450 {lab=VSS}
N 2060 450 2030 450 {lab=SK5}
C {lab_pin.sym} 2140 450 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 450 0 0 {name=p51 sig_type=std_logic lab=SK5}
C {lab_pin.sym} 2200 460 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 560 0 1 {name=p53 sig_type=std_logic lab=VSS}
T {25.69 fF unit: 5.80 um plates, 5.14 um switch} 2040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 360 0 0 {name=CSP6A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 450 0 0 {name=MSP6 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2460 540 2 0 {name=CSP6B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2560 430 0 0 {name=RSP6A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2640 530 0 0 {name=RSP6B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2460 300 2460 330 {lab=mid_ip}
N 2460 390 2460 420 {lab=skew_p6_a}
N 2460 480 2460 510 {lab=skew_p6_b}
N 2460 570 2460 600 {lab=QP}
N 2460 400 2560 400 {lab=skew_p6_a}
N 2460 500 2640 500 {lab=skew_p6_b}
N 2460 450 2500 450 {lab=VSS}
N 2420 450 2390 450 {lab=SK6}
C {lab_pin.sym} 2500 450 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 450 0 0 {name=p55 sig_type=std_logic lab=SK6}
C {lab_pin.sym} 2560 460 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 560 0 1 {name=p57 sig_type=std_logic lab=VSS}
T {25.69 fF unit: 5.80 um plates, 5.14 um switch} 2400 620 0 0 0.2 0.2 {}
T {SKEW BANK FROM MID_IN TO QN, SAME UNITS} 200 740 0 0 0.3 0.3 {}
N 120 900 2460 900 {lab=mid_in}
N 300 1200 2750 1200 {lab=QN}
C {sg13g2_pr/cap_cmim.sym} 300 960 0 0 {name=CSN0A model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1050 0 0 {name=MSN0 l=0.13u w=1.69u ng=1 m=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 300 1140 2 0 {name=CSN0B model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 1030 0 0 {name=RSN0A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 480 1130 0 0 {name=RSN0B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 300 900 300 930 {lab=mid_in}
N 300 990 300 1020 {lab=skew_n0_a}
N 300 1080 300 1110 {lab=skew_n0_b}
N 300 1170 300 1200 {lab=QN}
N 300 1000 400 1000 {lab=skew_n0_a}
N 300 1100 480 1100 {lab=skew_n0_b}
N 300 1050 340 1050 {lab=VSS}
N 260 1050 230 1050 {lab=SK0}
C {lab_pin.sym} 340 1050 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1050 0 0 {name=p61 sig_type=std_logic lab=SK0}
C {lab_pin.sym} 400 1060 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1160 0 1 {name=p63 sig_type=std_logic lab=VSS}
T {8.44 fF unit: 3.30 um plates, 1.69 um switch} 240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 960 0 0 {name=CSN1A model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1050 0 0 {name=MSN1 l=0.13u w=1.92u ng=1 m=1 ad=0.6528p as=0.6528p pd=4.52u ps=4.52u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 660 1140 2 0 {name=CSN1B model=cap_cmim w=3.52e-6 l=3.52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 760 1030 0 0 {name=RSN1A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 840 1130 0 0 {name=RSN1B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 660 900 660 930 {lab=mid_in}
N 660 990 660 1020 {lab=skew_n1_a}
N 660 1080 660 1110 {lab=skew_n1_b}
N 660 1170 660 1200 {lab=QN}
N 660 1000 760 1000 {lab=skew_n1_a}
N 660 1100 840 1100 {lab=skew_n1_b}
N 660 1050 700 1050 {lab=VSS}
N 620 1050 590 1050 {lab=SK1}
C {lab_pin.sym} 700 1050 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 1050 0 0 {name=p65 sig_type=std_logic lab=SK1}
C {lab_pin.sym} 760 1060 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1160 0 1 {name=p67 sig_type=std_logic lab=VSS}
T {9.59 fF unit: 3.52 um plates, 1.92 um switch} 600 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 960 0 0 {name=CSN2A model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MSN2 l=0.13u w=2.16u ng=1 m=1 ad=0.7344p as=0.7344p pd=5u ps=5u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1020 1140 2 0 {name=CSN2B model=cap_cmim w=3.74e-6 l=3.74e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1120 1030 0 0 {name=RSN2A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1200 1130 0 0 {name=RSN2B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 900 1020 930 {lab=mid_in}
N 1020 990 1020 1020 {lab=skew_n2_a}
N 1020 1080 1020 1110 {lab=skew_n2_b}
N 1020 1170 1020 1200 {lab=QN}
N 1020 1000 1120 1000 {lab=skew_n2_a}
N 1020 1100 1200 1100 {lab=skew_n2_b}
N 1020 1050 1060 1050 {lab=VSS}
N 980 1050 950 1050 {lab=SK2}
C {lab_pin.sym} 1060 1050 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 1050 0 0 {name=p69 sig_type=std_logic lab=SK2}
C {lab_pin.sym} 1120 1060 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 1160 0 1 {name=p71 sig_type=std_logic lab=VSS}
T {10.80 fF unit: 3.74 um plates, 2.16 um switch} 960 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 960 0 0 {name=CSN3A model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1050 0 0 {name=MSN3 l=0.13u w=2.50u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1380 1140 2 0 {name=CSN3B model=cap_cmim w=4.03e-6 l=4.03e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1480 1030 0 0 {name=RSN3A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 1130 0 0 {name=RSN3B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1380 900 1380 930 {lab=mid_in}
N 1380 990 1380 1020 {lab=skew_n3_a}
N 1380 1080 1380 1110 {lab=skew_n3_b}
N 1380 1170 1380 1200 {lab=QN}
N 1380 1000 1480 1000 {lab=skew_n3_a}
N 1380 1100 1560 1100 {lab=skew_n3_b}
N 1380 1050 1420 1050 {lab=VSS}
N 1340 1050 1310 1050 {lab=SK3}
C {lab_pin.sym} 1420 1050 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 1050 0 0 {name=p73 sig_type=std_logic lab=SK3}
C {lab_pin.sym} 1480 1060 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 1160 0 1 {name=p75 sig_type=std_logic lab=VSS}
T {12.51 fF unit: 4.03 um plates, 2.50 um switch} 1320 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 960 0 0 {name=CSN4A model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1050 0 0 {name=MSN4 l=0.13u w=4.22u ng=1 m=1 ad=1.435p as=1.435p pd=9.12u ps=9.12u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1740 1140 2 0 {name=CSN4B model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1840 1030 0 0 {name=RSN4A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1920 1130 0 0 {name=RSN4B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1740 900 1740 930 {lab=mid_in}
N 1740 990 1740 1020 {lab=skew_n4_a}
N 1740 1080 1740 1110 {lab=skew_n4_b}
N 1740 1170 1740 1200 {lab=QN}
N 1740 1000 1840 1000 {lab=skew_n4_a}
N 1740 1100 1920 1100 {lab=skew_n4_b}
N 1740 1050 1780 1050 {lab=VSS}
N 1700 1050 1670 1050 {lab=SK4}
C {lab_pin.sym} 1780 1050 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 1050 0 0 {name=p77 sig_type=std_logic lab=SK4}
C {lab_pin.sym} 1840 1060 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1160 0 1 {name=p79 sig_type=std_logic lab=VSS}
T {21.09 fF unit: 5.25 um plates, 4.22 um switch} 1680 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 960 0 0 {name=CSN5A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1050 0 0 {name=MSN5 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2100 1140 2 0 {name=CSN5B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2200 1030 0 0 {name=RSN5A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2280 1130 0 0 {name=RSN5B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2100 900 2100 930 {lab=mid_in}
N 2100 990 2100 1020 {lab=skew_n5_a}
N 2100 1080 2100 1110 {lab=skew_n5_b}
N 2100 1170 2100 1200 {lab=QN}
N 2100 1000 2200 1000 {lab=skew_n5_a}
N 2100 1100 2280 1100 {lab=skew_n5_b}
N 2100 1050 2140 1050 {lab=VSS}
N 2060 1050 2030 1050 {lab=SK5}
C {lab_pin.sym} 2140 1050 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 1050 0 0 {name=p81 sig_type=std_logic lab=SK5}
C {lab_pin.sym} 2200 1060 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 1160 0 1 {name=p83 sig_type=std_logic lab=VSS}
T {25.69 fF unit: 5.80 um plates, 5.14 um switch} 2040 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 960 0 0 {name=CSN6A model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1050 0 0 {name=MSN6 l=0.13u w=5.14u ng=1 m=1 ad=1.748p as=1.748p pd=10.96u ps=10.96u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2460 1140 2 0 {name=CSN6B model=cap_cmim w=5.80e-6 l=5.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2560 1030 0 0 {name=RSN6A w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2640 1130 0 0 {name=RSN6B w=0.5e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 2460 900 2460 930 {lab=mid_in}
N 2460 990 2460 1020 {lab=skew_n6_a}
N 2460 1080 2460 1110 {lab=skew_n6_b}
N 2460 1170 2460 1200 {lab=QN}
N 2460 1000 2560 1000 {lab=skew_n6_a}
N 2460 1100 2640 1100 {lab=skew_n6_b}
N 2460 1050 2500 1050 {lab=VSS}
N 2420 1050 2390 1050 {lab=SK6}
C {lab_pin.sym} 2500 1050 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2390 1050 0 0 {name=p85 sig_type=std_logic lab=SK6}
C {lab_pin.sym} 2560 1060 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1160 0 1 {name=p87 sig_type=std_logic lab=VSS}
T {25.69 fF unit: 5.80 um plates, 5.14 um switch} 2400 1220 0 0 0.2 0.2 {}
