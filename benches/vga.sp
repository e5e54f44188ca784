* vga: step error of the VGA pair over the 32 states at 24.125 GHz
.param gt=8 iref=50u rfilter=100 cfilter=60f
.include build/sim/bias.spice
.include build/sim/outbuf.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vmix vmix 0 {vdd}
iref vcc iref {iref}

* BIAS AND GAIN TRIM
vgt0 gt0 0 {vddd*(floor(gt/1)%2)}
vgt1 gt1 0 {vddd*(floor(gt/2)%2)}
vgt2 gt2 0 {vddd*(floor(gt/4)%2)}
vgt3 gt3 0 {vddd*(floor(gt/8)%2)}
xbias iref gt0 gt1 gt2 gt3 nbhv nblv refi refq lpb vbce qon vcc vddd 0 bias

* FILTER OUTPUT STAND-IN
* The filter's outputs sit one follower Vbe below VCC - 0.25 V. Each is driven through
* the second stage's arm and capacitor in parallel, which is what the filter presents.
vlevel lvlb 0 {vdd-0.25}
xqlevel vcc lvlb lvl 0 npn13G2 Nx=4
ilevel lvl 0 3.3m
vip ipx lvl dc 0 ac 0.5 0
vin inx lvl dc 0 ac 0.5 180
vqp qpx lvl dc 0 ac 0.5 90
vqn qnx lvl dc 0 ac 0.5 270
rip ipx ip {rfilter}
rin inx in {rfilter}
rqp qpx qp {rfilter}
rqn qnx qn {rfilter}
cip ipx ip {cfilter}
cin inx in {cfilter}
cqp qpx qp {cfilter}
cqn qnx qn {cfilter}

* CODE LINES
vim0 im0s 0 0
vim1 im1s 0 0
vim2 im2s 0 0
vim3 im3s 0 0
vimb0 imb0s 0 0
vimb1 imb1s 0 0
vimb2 imb2s 0 0
vimb3 imb3s 0 0
vineg inegs 0 0
vqm0 qm0s 0 0
vqm1 qm1s 0 0
vqm2 qm2s 0 0
vqm3 qm3s 0 0
vqmb0 qmb0s 0 0
vqmb1 qmb1s 0 0
vqmb2 qmb2s 0 0
vqmb3 qmb3s 0 0
vqneg qnegs 0 0
rim0 im0s im0 1k
rim1 im1s im1 1k
rim2 im2s im2 1k
rim3 im3s im3 1k
rimb0 imb0s imb0 1k
rimb1 imb1s imb1 1k
rimb2 imb2s imb2 1k
rimb3 imb3s imb3 1k
rineg inegs ineg 1k
rqm0 qm0s qm0 1k
rqm1 qm1s qm1 1k
rqm2 qm2s qm2 1k
rqm3 qm3s qm3 1k
rqmb0 qmb0s qmb0 1k
rqmb1 qmb1s qmb1 1k
rqmb2 qmb2s qmb2 1k
rqmb3 qmb3s qmb3 1k
rqneg qnegs qneg 1k

* VGA PAIR AND SUMMING LOAD
xvgai ip in sp sn im0 im1 im2 im3 imb0 imb1 imb2 imb3 ineg refi lpb qon nbhv nblv vcc vddd 0 vga
xvgaq qp qn sp sn qm0 qm1 qm2 qm3 qmb0 qmb1 qmb2 qmb3 qneg refq lpb qon nbhv nblv vcc vddd 0 vga
xoutbuf sp sn outp outn nbhv vcc 0 outbuf

* MIXER QUAD LOAD
xmix1 mixc1 outp mixe1 0 npn13G2 Nx=2
xmix2 mixc2 outn mixe1 0 npn13G2 Nx=2
xmix3 mixc2 outp mixe2 0 npn13G2 Nx=2
xmix4 mixc1 outn mixe2 0 npn13G2 Nx=2
imix1 mixe1 0 1m
imix2 mixe2 0 1m
rmix1 vmix mixc1 100
rmix2 vmix mixc2 100

.control
set num_threads=1
option klu

* LOGIC LEVEL
op
let logic_level = v(vddd)
set high = "$&logic_level"
destroy all

* CODE TABLE
compose magnitude_a values 15 15 14 12 11 8 6 3
compose magnitude_b values 0 3 6 8 11 12 14 15

* The phasors go to their own file, because the simulator's notes on
* standard error can land inside a line of the log.
echo "* vga phasors: state, I code, Q code, re, im" > vga_phasors.txt
let state = 0
while state < 32
  let quadrant = floor(state / 8)
  let step = state - 8 * quadrant
  let odd = quadrant - 2 * floor(quadrant / 2)
  let upper = floor(quadrant / 2)
  let i_code = magnitude_a[step] + odd * (magnitude_b[step] - magnitude_a[step])
  let q_code = magnitude_b[step] + odd * (magnitude_a[step] - magnitude_b[step])
  let i_bits = $high * (floor(i_code / (2 ^ vector(4))) - 2 * floor(i_code / (2 ^ (vector(4) + 1))))
  let q_bits = $high * (floor(q_code / (2 ^ vector(4))) - 2 * floor(q_code / (2 ^ (vector(4) + 1))))
  let i_sign = $high * (odd + upper - 2 * odd * upper)
  let q_sign = $high * upper
  alter vim0 dc = i_bits[0]
  alter vim1 dc = i_bits[1]
  alter vim2 dc = i_bits[2]
  alter vim3 dc = i_bits[3]
  alter vimb0 dc = $high - i_bits[0]
  alter vimb1 dc = $high - i_bits[1]
  alter vimb2 dc = $high - i_bits[2]
  alter vimb3 dc = $high - i_bits[3]
  alter vineg dc = i_sign
  alter vqm0 dc = q_bits[0]
  alter vqm1 dc = q_bits[1]
  alter vqm2 dc = q_bits[2]
  alter vqm3 dc = q_bits[3]
  alter vqmb0 dc = $high - q_bits[0]
  alter vqmb1 dc = $high - q_bits[1]
  alter vqmb2 dc = $high - q_bits[2]
  alter vqmb3 dc = $high - q_bits[3]
  alter vqneg dc = q_sign

  op
  ac lin 1 24.125e9 24.125e9
  let output = v(outp) - v(outn)
  let re = real(output)
  let im = imag(output)
  echo "vga_phasor $&const.state $&const.i_code $&const.q_code $&re $&im" >> vga_phasors.txt
  destroy all
  let state = state + 1
end
.endc
.end
