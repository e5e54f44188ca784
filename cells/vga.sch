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
C {sg13g2_pr/cap_cmim.sym} 220 90 0 0 {name=Ccp w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
T {1.35 pF, the generator's largest plate, against about 200 fF of bases and wiring on bp} 230 30 0 0 0.25 0.25 {}
N 220 120 220 150 {lab=bp}
N 220 150 300 150 {lab=bp}
N 300 150 300 180 {lab=bp}
C {lab_pin.sym} 300 150 0 1 {name=l7 sig_type=std_logic lab=bp}
C {sg13g2_pr/rppd.sym} 300 210 0 0 {name=Rbp w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5 kohm from the base level, 12 mV of base-current drop} 230 260 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 240 0 1 {name=l8 sig_type=std_logic lab=LPB}
C {sg13g2_pr/cap_cmim.sym} 520 90 0 0 {name=Ccn w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
N 520 120 520 150 {lab=bn}
N 520 150 600 150 {lab=bn}
N 600 150 600 180 {lab=bn}
C {lab_pin.sym} 600 150 0 1 {name=l9 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 600 210 0 0 {name=Rbn w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as Ccp and Rbp} 530 30 0 0 0.25 0.25 {}
C {lab_pin.sym} 600 240 0 1 {name=l10 sig_type=std_logic lab=LPB}
T {FOLLOWER SINKS} 40 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 0 {name=Mfp w=100u l=0.45u ng=10 m=1 ad=19p as=22p pd=103.8u ps=124.4u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {1 mA, ten times Mn1; 100 um keeps the saturation voltage near 0.2 V, under the 0.3 V emitter at slow_cold; ten fingers of Mn1's 10 um, because the model's current depends on the finger width; thick oxide, node follows VCC} 40 440 0 0 0.25 0.25 {}
C {lab_pin.sym} 140 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=Mfn w=100u l=0.45u ng=10 m=1 ad=19p as=22p pd=103.8u ps=124.4u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=Mn1 w=10u l=0.45u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {10 um at 0.1 mA puts the sinks near 0.2 V of saturation voltage at slow_cold, where the sink line itself needs 0.34 V; one finger, as wide as a sink finger} 1000 220 0 0 0.25 0.25 {}
C {lab_pin.sym} 980 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {SLICES} 1560 -480 0 0 0.4 0.4 {}
T {every slice is its weight in identical units, so its devices, bleeds and wiring scale with the weight; they stand in the drawn order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8} 1720 -440 0 0 0.25 0.25 {}
C {vga_unit.sym} 1600 -200 0 0 {name=xu8a}
C {lab_pin.sym} 1520 -320 0 0 {name=l200 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 -300 0 0 {name=l201 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 -260 0 0 {name=l202 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 -240 0 0 {name=l203 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 -220 0 0 {name=l204 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 -180 0 0 {name=l205 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 -160 0 0 {name=l206 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 -120 0 0 {name=l207 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 -100 0 0 {name=l208 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 -320 0 1 {name=l209 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 -300 0 1 {name=l210 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 -360 0 1 {name=l211 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 -40 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 200 0 0 {name=xu4a}
C {lab_pin.sym} 1520 80 0 0 {name=l213 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 100 0 0 {name=l214 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 140 0 0 {name=l215 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 160 0 0 {name=l216 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 180 0 0 {name=l217 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 220 0 0 {name=l218 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 240 0 0 {name=l219 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1520 280 0 0 {name=l220 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 300 0 0 {name=l221 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 80 0 1 {name=l222 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 100 0 1 {name=l223 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 40 0 1 {name=l224 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 360 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 600 0 0 {name=xu8b}
C {lab_pin.sym} 1520 480 0 0 {name=l226 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 500 0 0 {name=l227 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 540 0 0 {name=l228 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 560 0 0 {name=l229 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 580 0 0 {name=l230 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 620 0 0 {name=l231 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 640 0 0 {name=l232 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 680 0 0 {name=l233 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 700 0 0 {name=l234 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 480 0 1 {name=l235 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 500 0 1 {name=l236 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 440 0 1 {name=l237 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 760 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 1000 0 0 {name=xu2a}
C {lab_pin.sym} 1520 880 0 0 {name=l239 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 900 0 0 {name=l240 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 940 0 0 {name=l241 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 960 0 0 {name=l242 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 980 0 0 {name=l243 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 1020 0 0 {name=l244 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 1040 0 0 {name=l245 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1520 1080 0 0 {name=l246 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 1100 0 0 {name=l247 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 880 0 1 {name=l248 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 900 0 1 {name=l249 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 840 0 1 {name=l250 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 1160 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 1400 0 0 {name=xu8c}
C {lab_pin.sym} 1520 1280 0 0 {name=l252 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 1300 0 0 {name=l253 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 1340 0 0 {name=l254 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 1360 0 0 {name=l255 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 1380 0 0 {name=l256 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 1420 0 0 {name=l257 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 1440 0 0 {name=l258 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 1480 0 0 {name=l259 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 1500 0 0 {name=l260 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 1280 0 1 {name=l261 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 1300 0 1 {name=l262 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 1240 0 1 {name=l263 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 1560 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 1800 0 0 {name=xu4b}
C {lab_pin.sym} 1520 1680 0 0 {name=l265 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 1700 0 0 {name=l266 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 1740 0 0 {name=l267 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 1760 0 0 {name=l268 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 1780 0 0 {name=l269 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 1820 0 0 {name=l270 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 1840 0 0 {name=l271 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1520 1880 0 0 {name=l272 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 1900 0 0 {name=l273 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 1680 0 1 {name=l274 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 1700 0 1 {name=l275 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 1640 0 1 {name=l276 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 1960 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 2200 0 0 {name=xu8d}
C {lab_pin.sym} 1520 2080 0 0 {name=l278 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 2100 0 0 {name=l279 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 2140 0 0 {name=l280 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 2160 0 0 {name=l281 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 2180 0 0 {name=l282 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 2220 0 0 {name=l283 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 2240 0 0 {name=l284 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 2280 0 0 {name=l285 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 2300 0 0 {name=l286 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 2080 0 1 {name=l287 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 2100 0 1 {name=l288 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 2040 0 1 {name=l289 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 2360 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 2600 0 0 {name=xu1}
C {lab_pin.sym} 1520 2480 0 0 {name=l291 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 2500 0 0 {name=l292 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 2540 0 0 {name=l293 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 2560 0 0 {name=l294 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 2580 0 0 {name=l295 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 2620 0 0 {name=l296 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1520 2640 0 0 {name=l297 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1520 2680 0 0 {name=l298 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 2700 0 0 {name=l299 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 2480 0 1 {name=l300 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 2500 0 1 {name=l301 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 2440 0 1 {name=l302 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 2760 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 3000 0 0 {name=xu8e}
C {lab_pin.sym} 1520 2880 0 0 {name=l304 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 2900 0 0 {name=l305 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 2940 0 0 {name=l306 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 2960 0 0 {name=l307 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 2980 0 0 {name=l308 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 3020 0 0 {name=l309 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 3040 0 0 {name=l310 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 3080 0 0 {name=l311 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 3100 0 0 {name=l312 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 2880 0 1 {name=l313 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 2900 0 1 {name=l314 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 2840 0 1 {name=l315 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 3160 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 3400 0 0 {name=xu4c}
C {lab_pin.sym} 1520 3280 0 0 {name=l317 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 3300 0 0 {name=l318 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 3340 0 0 {name=l319 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 3360 0 0 {name=l320 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 3380 0 0 {name=l321 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 3420 0 0 {name=l322 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 3440 0 0 {name=l323 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1520 3480 0 0 {name=l324 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 3500 0 0 {name=l325 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 3280 0 1 {name=l326 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 3300 0 1 {name=l327 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 3240 0 1 {name=l328 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 3560 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 3800 0 0 {name=xu8f}
C {lab_pin.sym} 1520 3680 0 0 {name=l330 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 3700 0 0 {name=l331 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 3740 0 0 {name=l332 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 3760 0 0 {name=l333 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 3780 0 0 {name=l334 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 3820 0 0 {name=l335 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 3840 0 0 {name=l336 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 3880 0 0 {name=l337 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 3900 0 0 {name=l338 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 3680 0 1 {name=l339 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 3700 0 1 {name=l340 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 3640 0 1 {name=l341 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 3960 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 4200 0 0 {name=xu2b}
C {lab_pin.sym} 1520 4080 0 0 {name=l343 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 4100 0 0 {name=l344 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 4140 0 0 {name=l345 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 4160 0 0 {name=l346 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 4180 0 0 {name=l347 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 4220 0 0 {name=l348 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 4240 0 0 {name=l349 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1520 4280 0 0 {name=l350 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 4300 0 0 {name=l351 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 4080 0 1 {name=l352 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 4100 0 1 {name=l353 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 4040 0 1 {name=l354 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 4360 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 4600 0 0 {name=xu8g}
C {lab_pin.sym} 1520 4480 0 0 {name=l356 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 4500 0 0 {name=l357 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 4540 0 0 {name=l358 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 4560 0 0 {name=l359 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 4580 0 0 {name=l360 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 4620 0 0 {name=l361 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 4640 0 0 {name=l362 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 4680 0 0 {name=l363 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 4700 0 0 {name=l364 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 4480 0 1 {name=l365 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 4500 0 1 {name=l366 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 4440 0 1 {name=l367 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 4760 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 5000 0 0 {name=xu4d}
C {lab_pin.sym} 1520 4880 0 0 {name=l369 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 4900 0 0 {name=l370 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 4940 0 0 {name=l371 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 4960 0 0 {name=l372 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 4980 0 0 {name=l373 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 5020 0 0 {name=l374 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 5040 0 0 {name=l375 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1520 5080 0 0 {name=l376 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 5100 0 0 {name=l377 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 4880 0 1 {name=l378 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 4900 0 1 {name=l379 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 4840 0 1 {name=l380 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 5160 0 1 {name=l381 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1600 5400 0 0 {name=xu8h}
C {lab_pin.sym} 1520 5280 0 0 {name=l382 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 5300 0 0 {name=l383 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1520 5340 0 0 {name=l384 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 5360 0 0 {name=l385 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 5380 0 0 {name=l386 sig_type=std_logic lab=QON}
C {lab_pin.sym} 1520 5420 0 0 {name=l387 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1520 5440 0 0 {name=l388 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1520 5480 0 0 {name=l389 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1520 5500 0 0 {name=l390 sig_type=std_logic lab=nblf}
C {lab_pin.sym} 1680 5280 0 1 {name=l391 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 5300 0 1 {name=l392 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 5240 0 1 {name=l393 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1600 5560 0 1 {name=l394 sig_type=std_logic lab=VSS}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 0 0 0 {name=Mb w=20u l=0.45u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {Mb and Ma thick oxide because the drains sit near VCC; wide so that 1.08 V switches them fully; one finger each, since a switch needs no mirror match and every extracted finger costs simulation time} 3000 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 3260 0 0 0 {name=l86 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 3300 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 0 0 0 {name=Ma w=20u l=0.45u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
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
T {SIGN HOLD} 4300 -560 0 0 0.4 0.4 {}
T {Both sign switches are off while VDDD is absent. Mh then takes the tail through R0, so the quad bases wait at the on level instead of VCC when the DAC switches turn on} 4300 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 4340 -400 0 0 {name=Rh1 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {200 kohm each. Hold sits at half VCC, so st stays under 0.4 V and Mt far under 1.2 V} 4380 -460 0 0 0.25 0.25 {}
C {lab_pin.sym} 4340 -430 0 0 {name=l400 sig_type=std_logic lab=VCC}
N 4340 -370 4340 -300 {lab=hold}
N 4340 -300 4340 -230 {lab=hold}
C {sg13g2_pr/rhigh.sym} 4340 -200 0 0 {name=Rh2 w=0.5u l=73u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4340 -170 0 0 {name=l401 sig_type=std_logic lab=VSS}
N 4340 -300 4520 -300 {lab=hold}
N 4520 -300 4520 -270 {lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -240 0 0 {name=Mhd w=2u l=0.45u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {2 um holds hold at 20 to 35 mV against the 12.5 uA of Rh1 once VDDD is up. hold crosses VDDD at about 0.7 V, where Ma or Mb takes the tail over without a gap} 4560 -200 0 0 0.25 0.25 {}
C {lab_pin.sym} 4480 -240 0 0 {name=l402 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 4520 -240 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -210 0 1 {name=l404 sig_type=std_logic lab=VSS}
N 4520 -300 4640 -300 {lab=hold}
N 4640 -300 4640 0 {lab=hold}
N 4640 0 4680 0 {lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 0 0 0 {name=Mh w=20u l=0.45u ng=1 m=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {as Ma} 4760 40 0 0 0.25 0.25 {}
C {lab_pin.sym} 4720 -30 0 1 {name=l405 sig_type=std_logic lab=gx}
C {lab_pin.sym} 4720 0 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 30 0 1 {name=l407 sig_type=std_logic lab=st}
C {lab_wire.sym} 4340 -300 0 0 {name=l408 sig_type=std_logic lab=hold}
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
