* ppf testbench: quadrature phase, skew trim, I/Q ratio, loss and temperature drift at 24 GHz

.param code=4
.include build/sim/bias.spice
.include build/sim/inbuf.spice
.include build/netlist/vga.spice
.include build/sim/outbuf.spice

* SUPPLIES, BIAS AND TRIM
Vcc vcc 0 {vdd}
Vddd vddd 0 {vddd}
Iref vcc iref 50u
xbias iref gt0 gt1 gt2 gt3 nbhv nblv refi refq lpb vbce qon vcc vddd 0 bias
* GT = 8
Vgt0 gt0 0 0
Vgt1 gt1 0 0
Vgt2 gt2 0 0
Vgt3 gt3 0 {vddd}

* LO SOURCE AND INPUT STAGE
Vlop srcp 0 dc 0 ac 0.5
Vlon srcn 0 dc 0 ac 0.5 180
Rsp srcp lop 50
Rsn srcn lon 50
xinbuf lop lon FP FN vbce nbhv vcc 0 inbuf

xppf FP FN IP IN QP QN SK0 SK1 SK2 SK3 SK4 SK5 SK6 0 ppf

* VGAS AND OUTPUT STAGE AT STATE 0
* Every unit loads its VGA's input alike whether it is on or off, so one
* state serves every skew code.
Vhigh high 0 {vddd}
Vlow low 0 0
xvgai IP IN sp sn high high high high low low low low low refi lpb qon nbhv nblv vcc vddd 0 vga
xvgaq QP QN sp sn low low low low high high high high low refq lpb qon nbhv nblv vcc vddd 0 vga
xoutbuf sp sn outp outn nbhv vcc 0 outbuf

* SKEW CODE, THERMOMETER LINES AS THE DECODER DRIVES THEM
Vsk0 drive0 0 {vddd*min(max(code-0,0),1)}
Vsk1 drive1 0 {vddd*min(max(code-1,0),1)}
Vsk2 drive2 0 {vddd*min(max(code-2,0),1)}
Vsk3 drive3 0 {vddd*min(max(code-3,0),1)}
Vsk4 drive4 0 {vddd*min(max(code-4,0),1)}
Vsk5 drive5 0 {vddd*min(max(code-5,0),1)}
Vsk6 drive6 0 {vddd*min(max(code-6,0),1)}
Rsk0 drive0 SK0 1k
Rsk1 drive1 SK1 1k
Rsk2 drive2 SK2 1k
Rsk3 drive3 SK3 1k
Rsk4 drive4 SK4 1k
Rsk5 drive5 SK5 1k
Rsk6 drive6 SK6 1k

* TEMPERATURE PROBE
* The AC gain of this source equals the simulation temperature, so every
* AC run records the temperature it ran at.
Vtemp tempin 0 dc 0 ac 1
Btemp tempout 0 V=temper*v(tempin)
Rtemp tempout 0 1k

.control
setplot new
set keep = $curplot
let skew = vector(8)
let qmag = vector(8)
let okrun = 0*vector(8)

* CODE SWEEP
* Every code runs in its own plot, and the result store is written only
* from vectors of that plot, so a failed run leaves okrun at zero.
foreach c 0 1 2 3 4 5 6 7
  setplot $keep
  alterparam code = $c
  reset
  ac lin 3 24.0g 24.25g
  set run = $curplot
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let skew_st$c = 180/pi*ph(vq/vi*j(-1))[1]
  let ratio_st$c = abs(vi[1])/abs(vq[1])
  let qmag_st$c = abs(vq[1])
  let complete = length(frequency)/3
  print skew_st$c
  print ratio_st$c
  setplot $keep
  let skew[$c] = {$run}.skew_st$c
  let qmag[$c] = {$run}.qmag_st$c
  let okrun[$c] = {$run}.complete
end

* NOMINAL CODE DETAIL
setplot $keep
alterparam code = 4
reset
ac lin 3 24.0g 24.25g
let vf = v(fp) - v(fn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ratio_st4_24000mhz = abs(vi[0])/abs(vq[0])
let ratio_st4_24125mhz = abs(vi[1])/abs(vq[1])
let ratio_st4_24250mhz = abs(vi[2])/abs(vq[2])
let skew_st4_24000mhz = 180/pi*ph(vq/vi*j(-1))[0]
let skew_st4_24250mhz = 180/pi*ph(vq/vi*j(-1))[2]
let loss_db = -20*log10(abs(vi[1])/abs(vf[1]))
let i_out_mv = 1000*abs(vi[1])
print ratio_st4_24000mhz
print ratio_st4_24125mhz
print ratio_st4_24250mhz
print skew_st4_24000mhz
print skew_st4_24250mhz
print loss_db
print i_out_mv

* TEMPERATURE DRIFT AT ST = 4
* An option temp set before a reset is lost, so it is set after one. The
* following reset restores the corner's own .temp for the second run.
setplot $keep
let drift_ratio = vector(2)
let drift_skew = vector(2)
let drift_temp = vector(2)
let okdrift = 0*vector(2)
foreach k 0 1
  setplot $keep
  reset
  if $k = 0
    option temp = 27
  end
  ac lin 3 24.0g 24.25g
  set run = $curplot
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let ratio_t = abs(vi[1])/abs(vq[1])
  let skew_t = 180/pi*ph(vq/vi*j(-1))[1]
  let temp_t = real(v(tempout)[1])
  let complete = length(frequency)/3
  setplot $keep
  let drift_ratio[$k] = {$run}.ratio_t
  let drift_skew[$k] = {$run}.skew_t
  let drift_temp[$k] = {$run}.temp_t
  let okdrift[$k] = {$run}.complete
end

* SUMMARY
setplot $keep
foreach c 0 1 2 3 4 5 6 7
  if okrun[$c] > 0.5 and okrun[4] > 0.5
    let qamp_st$c = 100*(qmag[$c]/qmag[4] - 1)
    print qamp_st$c
  end
end
if mean(okrun) > 0.99
  let direction = (skew[7] - skew[0])/abs(skew[7] - skew[0])
  let steps = direction*(skew[1,7] - skew[0,6])
  let skew_range_low = direction*(skew[4] - skew[0])
  let skew_range_high = direction*(skew[7] - skew[4])
  let skew_reach_deg = (skew_range_low + skew_range_high - abs(skew_range_low - skew_range_high))/2
  let skew_step_max = vecmax(steps)
  let skew_step_min = vecmin(steps)
  let step_ratio = skew_step_max/mean(steps)
  let qamp_step_max = 100*vecmax(abs(qmag[1,7]/qmag[0,6] - 1))
  print skew_range_low
  print skew_range_high
  print skew_reach_deg
  print skew_step_max
  print skew_step_min
  print step_ratio
  print qamp_step_max
end
if mean(okdrift) > 0.99 and abs(drift_temp[0] - 27) < 1e-6
  let temp_ref = drift_temp[0]
  let temp_corner = drift_temp[1]
  let ratio_drift_pct = 100*abs(drift_ratio[1]/drift_ratio[0] - 1)
  let skew_drift_deg = abs(drift_skew[1] - drift_skew[0])
  print temp_ref
  print temp_corner
  print ratio_drift_pct
  print skew_drift_deg
end
.endc
