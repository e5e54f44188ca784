* fake vector-sum rotator for the trim tests
.param gt=8 st=4 state=0 vdd=2.25 vddd=1.32

* INJECTED ERRORS
.param ratio0=1.08 skew0=5 stepdeg=2.7
.param qslope=0.01        $ Q gain per ST code
.param iphase=0.312       $ I phase per GT code, degrees
.param tcgain=0.01        $ I gain per kelvin from 27 C
.param gtstep=0.0205      $ I gain per GT code, as the drawn circuit measured
.param gtbow=0            $ bow of the GT DAC, per code squared

* CODE PINS AS IN THE MACRO'S FIXTURE
vp0 p0 0 {vddd*(floor(state/1)%2)}
vp1 p1 0 {vddd*(floor(state/2)%2)}
vp2 p2 0 {vddd*(floor(state/4)%2)}
vp3 p3 0 {vddd*(floor(state/8)%2)}
vp4 p4 0 {vddd*(floor(state/16)%2)}
vgt0 gt0 0 {vddd*(floor(gt/1)%2)}
vgt1 gt1 0 {vddd*(floor(gt/2)%2)}
vgt2 gt2 0 {vddd*(floor(gt/4)%2)}
vgt3 gt3 0 {vddd*(floor(gt/8)%2)}
vst0 st0 0 {vddd*(floor(st/1)%2)}
vst1 st1 0 {vddd*(floor(st/2)%2)}
vst2 st2 0 {vddd*(floor(st/4)%2)}

* DECODED CODES
bword word 0 V='(v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4))/vddd'
bgt gtcode 0 V='(v(gt0) + 2*v(gt1) + 4*v(gt2) + 8*v(gt3))/vddd'
bst stcode 0 V='(v(st0) + 2*v(st1) + 4*v(st2))/vddd'

* GAINS AND STATE WEIGHTS
* The I phase moves with GT and the Q phase with ST: a phasor X turned by a
* is cos(a) X + sin(a) jX, with jX from a second source at +90 degrees.
vi i 0 dc 0 ac 1 0
vij ij 0 dc 0 ac 1 90
vq q 0 dc 0 ac 1 {90+skew0}
vqj qj 0 dc 0 ac 1 {180+skew0}
.param rad=0.017453292519943295
bisum isum 0 V='ratio0*(1+gtstep*(v(gtcode)-8)+gtbow*(v(gtcode)-8)*(v(gtcode)-8))*vdd/2.5*(1+tcgain*(temper-27))*cos(v(word)*11.25*rad)
+ *(cos(iphase*(v(gtcode)-8)*rad)*v(i) + sin(iphase*(v(gtcode)-8)*rad)*v(ij))'
bqsum qsum 0 V='(1+qslope*(v(stcode)-4))*vddd/1.2*sin(v(word)*11.25*rad)
+ *(cos(stepdeg*(v(stcode)-4)*rad)*v(q) + sin(stepdeg*(v(stcode)-4)*rad)*v(qj))'
bp outp 0 V='0.5*(v(isum)+v(qsum))'
bn outn 0 V='-0.5*(v(isum)+v(qsum))'

.option temp=85
.end
