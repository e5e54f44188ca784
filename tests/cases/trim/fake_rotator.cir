* fake vector-sum rotator for the trim tests
.param gt=8 st=4 state=0 vdd=2.25 vddd=1.32

* INJECTED ERRORS
.param ratio0=1.08 skew0=5 stepdeg=2.7
.param qslope=0.01        $ Q gain per ST code
.param iphase=0.312       $ I phase per GT code, degrees
.param tcgain=0.01        $ I gain per kelvin from 27 C

* GAINS AND STATE WEIGHTS
.param gain_i='ratio0*(1+0.026*(gt-8))*vdd/2.5'
.param gain_q='(1+qslope*(st-4))*vddd/1.2'
.param theta='state*11.25*3.141592653589793/180'
.param weight_i='gain_i*cos(theta)'
.param weight_q='gain_q*sin(theta)'

.option temp=85

vi i 0 dc 0 ac 1 {iphase*(gt-8)}
vq q 0 dc 0 ac 1 {90+skew0+stepdeg*(st-4)}
bp outp 0 V='0.5*(weight_i*(1+tcgain*(temper-27))*v(i)+weight_q*v(q))'
bn outn 0 V='-0.5*(weight_i*(1+tcgain*(temper-27))*v(i)+weight_q*v(q))'
.end
