* Picvex top level
.subckt picvex VCC VDDD GND LOP LON OUTP OUTN IREF P0 P1 P2 P3 P4 GT0 GT1 GT2 GT3 ST0 ST1 ST2

* BIAS
xbias IREF GT0 GT1 GT2 GT3 nbhv nblv refi refq lpb vbce qon VCC VDDD GND bias

* LO PATH
xinbuf LOP LON fp fn vbce nbhv VCC GND inbuf
xcore fp fn sp sn sk0 sk1 sk2 sk3 sk4 sk5 sk6 im0 im1 im2 im3 imb0 imb1 imb2 imb3 ineg
+ qm0 qm1 qm2 qm3 qmb0 qmb1 qmb2 qmb3 qneg refi refq lpb qon nbhv nblv VCC VDDD GND core
xoutbuf sp sn OUTP OUTN nbhv VCC GND outbuf

* LOGIC
xdecoder VDDD GND P0 P1 P2 P3 P4 ST0 ST1 ST2 im0 im1 im2 im3 imb0 imb1 imb2 imb3 qm0 qm1 qm2 qm3 qmb0 qmb1 qmb2 qmb3 ineg qneg sk0 sk1 sk2 sk3 sk4 sk5 sk6 decoder

.ends picvex
