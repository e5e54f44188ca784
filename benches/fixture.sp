* Picvex test fixture: supplies, LO source, trim codes and the mixer load
* Needs .param gt, st, iref, lo (EMF, V peak differential), flo, rvcc (supply source resistance),
* kick, kickcm and tkick (differential and common-mode input pulses, V) from the deck.

* SUPPLIES
* The zero-volt source reads the current at the macro's own VCC pin.
vcc vccsource 0 {vdd}
rvcc vccsource vcc {rvcc}
vccpin vcc vccdut 0
vddd vddd 0 {vddd}
iref vcc iref {iref}

* LO SOURCE
vlop lopx 0 dc 0 ac {lo/2} sin(0 {lo/2} {flo})
vlon lonx 0 dc 0 ac {-lo/2} sin(0 {-lo/2} {flo})
vkickp lopk lopx pulse(0 {kickcm+kick/2} {tkick} 10p 10p 20p 1)
vkickn lonk lonx pulse(0 {kickcm-kick/2} {tkick} 10p 10p 20p 1)
rlop lopk lop 50
rlon lonk lon 50

* TRIM CODES
vgt0 gt0s 0 {vddd*(floor(gt/1)%2)}
vgt1 gt1s 0 {vddd*(floor(gt/2)%2)}
vgt2 gt2s 0 {vddd*(floor(gt/4)%2)}
vgt3 gt3s 0 {vddd*(floor(gt/8)%2)}
vst0 st0s 0 {vddd*(floor(st/1)%2)}
vst1 st1s 0 {vddd*(floor(st/2)%2)}
vst2 st2s 0 {vddd*(floor(st/4)%2)}
rgt0 gt0s gt0 1k
rgt1 gt1s gt1 1k
rgt2 gt2s gt2 1k
rgt3 gt3s gt3 1k
rst0 st0s st0 1k
rst1 st1s st1 1k
rst2 st2s st2 1k

* DUT
xdut vccdut vddd 0 lop lon outp outn iref p0 p1 p2 p3 p4 gt0 gt1 gt2 gt3 st0 st1 st2 picvex

* MIXER QUAD LOAD
vmix vmix 0 {vdd}
xmix1 mixc1 outp mixe1 0 npn13G2 Nx=2
xmix2 mixc2 outn mixe1 0 npn13G2 Nx=2
xmix3 mixc2 outp mixe2 0 npn13G2 Nx=2
xmix4 mixc1 outn mixe2 0 npn13G2 Nx=2
imix1 mixe1 0 1m
imix2 mixe2 0 1m
rmix1 vmix mixc1 100
rmix2 vmix mixc2 100
