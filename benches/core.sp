* core: skew trim reach at the summing output, the drawn core between the input and output stages
.param gt=8 iref=50u lo=0.2 rvcc=0.1
.include build/sim/inbuf.spice
.include build/sim/bias.spice
.include build/sim/outbuf.spice

* SUPPLIES
vcc vccsource 0 {vdd}
rvcc vccsource vcc {rvcc}
vddd vddd 0 {vddd}
vmix vmix 0 {vdd}
iref vcc iref {iref}

* LO SOURCE, 50 OHM A SIDE, AS IN THE MACRO'S FIXTURE
vlop lopx 0 dc 0 ac {lo/2}
vlon lonx 0 dc 0 ac {-lo/2}
rlop lopx lop 50
rlon lonx lon 50

* BIAS AND GAIN TRIM
vgt0 gt0s 0 {vddd*(floor(gt/1)%2)}
vgt1 gt1s 0 {vddd*(floor(gt/2)%2)}
vgt2 gt2s 0 {vddd*(floor(gt/4)%2)}
vgt3 gt3s 0 {vddd*(floor(gt/8)%2)}
rgt0 gt0s gt0 1k
rgt1 gt1s gt1 1k
rgt2 gt2s gt2 1k
rgt3 gt3s gt3 1k
xbias iref gt0 gt1 gt2 gt3 nbhv nblv refi refq lpb vbce qon vcc vddd 0 bias

* DECODER LINES, THROUGH 1 KOHM AS THE FIXTURE'S CODE PINS
* Set by the control section: the I-only state 0 (I code 15, Q code 0) or the Q-only
* state 8 (I code 0 with its sign, Q code 15), and the skew thermometer of ST.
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
vsk0 sk0s 0 0
vsk1 sk1s 0 0
vsk2 sk2s 0 0
vsk3 sk3s 0 0
vsk4 sk4s 0 0
vsk5 sk5s 0 0
vsk6 sk6s 0 0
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
rsk0 sk0s sk0 1k
rsk1 sk1s sk1 1k
rsk2 sk2s sk2 1k
rsk3 sk3s sk3 1k
rsk4 sk4s sk4 1k
rsk5 sk5s sk5 1k
rsk6 sk6s sk6 1k

* INPUT STAGE, CORE, OUTPUT STAGE
xinbuf lop lon fp fn vbce nbhv vcc 0 inbuf
xcore fp fn sp sn sk0 sk1 sk2 sk3 sk4 sk5 sk6 im0 im1 im2 im3 imb0 imb1 imb2 imb3 ineg
+ qm0 qm1 qm2 qm3 qmb0 qmb1 qmb2 qmb3 qneg refi refq lpb qon nbhv nblv vcc vddd 0 core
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

setplot new
set keep = $curplot
let skew = vector(8)
let i_amp = vector(8)
let q_amp = vector(8)
let okrun = 0*vector(8)

* SKEW CODES
* Every code runs the I-only and the Q-only state, each by AC at its own operating point.
* The result store is written only from vectors of the run's plots, so a failed run leaves
* okrun at zero and no figure rests on it.
foreach code 0 1 2 3 4 5 6 7
  setplot $keep
  let units = vector(7)
  let lines = $high * ($code gt units)
  alter vsk0 dc = lines[0]
  alter vsk1 dc = lines[1]
  alter vsk2 dc = lines[2]
  alter vsk3 dc = lines[3]
  alter vsk4 dc = lines[4]
  alter vsk5 dc = lines[5]
  alter vsk6 dc = lines[6]

  * I ONLY (state 0)
  alter vim0 dc = $high
  alter vim1 dc = $high
  alter vim2 dc = $high
  alter vim3 dc = $high
  alter vimb0 dc = 0
  alter vimb1 dc = 0
  alter vimb2 dc = 0
  alter vimb3 dc = 0
  alter vineg dc = 0
  alter vqm0 dc = 0
  alter vqm1 dc = 0
  alter vqm2 dc = 0
  alter vqm3 dc = 0
  alter vqmb0 dc = $high
  alter vqmb1 dc = $high
  alter vqmb2 dc = $high
  alter vqmb3 dc = $high
  alter vqneg dc = 0
  ac lin 1 24.125e9 24.125e9
  set i_run = $curplot
  let out_i = v(outp) - v(outn)

  * Q ONLY (state 8): I code 0 with the sign of its quadrant, Q code 15
  alter vim0 dc = 0
  alter vim1 dc = 0
  alter vim2 dc = 0
  alter vim3 dc = 0
  alter vimb0 dc = $high
  alter vimb1 dc = $high
  alter vimb2 dc = $high
  alter vimb3 dc = $high
  alter vineg dc = $high
  alter vqm0 dc = $high
  alter vqm1 dc = $high
  alter vqm2 dc = $high
  alter vqm3 dc = $high
  alter vqmb0 dc = 0
  alter vqmb1 dc = 0
  alter vqmb2 dc = 0
  alter vqmb3 dc = 0
  ac lin 1 24.125e9 24.125e9
  set q_run = $curplot
  let out_q = v(outp) - v(outn)
  let skew_st$code = 180/pi*ph(out_q/{$i_run}.out_i)
  let complete = length(frequency)*length({$i_run}.frequency)
  print skew_st$code

  setplot $keep
  let skew[$code] = {$q_run}.skew_st$code
  let i_amp[$code] = abs({$i_run}.out_i)
  let q_amp[$code] = abs({$q_run}.out_q)
  let okrun[$code] = {$q_run}.complete
  destroy $i_run
  destroy $q_run
end

* SUMMARY
setplot $keep
if mean(okrun) > 0.99
  let direction = (skew[7] - skew[0])/abs(skew[7] - skew[0])
  let skew_range_low = direction*(skew[4] - skew[0])
  let skew_range_high = direction*(skew[7] - skew[4])
  let skew_reach_deg = (skew_range_low + skew_range_high - abs(skew_range_low - skew_range_high))/2
  let skew_st4_deg = skew[4]
  let ratio_st4 = i_amp[4]/q_amp[4]
  let i_out_mv = 1000*i_amp[4]
  let q_out_mv = 1000*q_amp[4]
  print skew_range_low
  print skew_range_high
  print skew_reach_deg
  print skew_st4_deg
  print ratio_st4
  print i_out_mv
  print q_out_mv
end
.endc
.end
