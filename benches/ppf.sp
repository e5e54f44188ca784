* ppf testbench: quadrature phase, skew trim, loss and temperature drift at 24 GHz

.param code=4
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}

* LO SOURCE AND INPUT FOLLOWERS
Vcc vcc 0 {vdd}
Vlop srcp 0 dc {vdd-0.25} ac 0.5
Vlon srcn 0 dc {vdd-0.25} ac 0.5 180
Rsp srcp basep 50
Rsn srcn basen 50
Xbufp vcc basep FP 0 npn13G2 Nx=4
Xbufn vcc basen FN 0 npn13G2 Nx=4
Ibufp FP 0 2.6m
Ibufn FN 0 2.6m

xppf FP FN IP IN QP QN ST0 ST1 ST2 0 ppf

* VGA INPUT FOLLOWERS
Vcol vcol 0 {vdd-0.8}
Xvgaip vcol IP eip 0 npn13G2 Nx=2
Xvgain vcol IN ein 0 npn13G2 Nx=2
Xvgaqp vcol QP eqp 0 npn13G2 Nx=2
Xvgaqn vcol QN eqn 0 npn13G2 Nx=2
Iip eip 0 0.8m
Iin ein 0 0.8m
Iqp eqp 0 0.8m
Iqn eqn 0 0.8m
Cip eip 0 60f
Cin ein 0 60f
Cqp eqp 0 60f
Cqn eqn 0 60f

* SKEW CODE
Vst0 drive0 0 {vddd*bit0}
Vst1 drive1 0 {vddd*bit1}
Vst2 drive2 0 {vddd*bit2}
Rst0 drive0 ST0 1k
Rst1 drive1 ST1 1k
Rst2 drive2 ST2 1k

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
print ratio_st4_24000mhz
print ratio_st4_24125mhz
print ratio_st4_24250mhz
print skew_st4_24000mhz
print skew_st4_24250mhz
print loss_db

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
  let skew_step_max = vecmax(steps)
  let skew_step_min = vecmin(steps)
  let qamp_step_max = 100*vecmax(abs(qmag[1,7]/qmag[0,6] - 1))
  print skew_range_low
  print skew_range_high
  print skew_step_max
  print skew_step_min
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
