* Picvex core: the filter and both VGAs, drawn as one cell
.subckt core FP FN SP SN SK0 SK1 SK2 SK3 SK4 SK5 SK6
+ IM0 IM1 IM2 IM3 IMB0 IMB1 IMB2 IMB3 INEG QM0 QM1 QM2 QM3 QMB0 QMB1 QMB2 QMB3 QNEG
+ REFI REFQ LPB QON NBHV NBLV VCC VDDD VSS
xppf FP FN ip in qp qn SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS ppf
xvgai ip in SP SN IM0 IM1 IM2 IM3 IMB0 IMB1 IMB2 IMB3 INEG REFI LPB QON NBHV NBLV VCC VDDD VSS vga
xvgaq qp qn SP SN QM0 QM1 QM2 QM3 QMB0 QMB1 QMB2 QMB3 QNEG REFQ LPB QON NBHV NBLV VCC VDDD VSS vga
.ends core
