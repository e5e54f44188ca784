* swing: differential output amplitude and second harmonic into the mixer quad
.param gt=8 st=4 iref=50u lo=0.2 flo=24.125e9 state=0
.param rvcc=0.1 kick=0 kickcm=0 tkick=0
.include spice/picvex.spice
.include benches/fixture.sp
.include benches/state.sp
.options method=gear reltol=1e-4

.control
save outp outn
setplot new
set keep = $curplot
let amplitude = 1e9
let h2worst = -1e9

* CARDINAL STATES AND LO FREQUENCIES
foreach s 0 8 16 24
  let index = 0
  foreach f 24.0e9 24.125e9 24.25e9
    setplot $keep
    let index = index + 1
    set k = $&index
    alterparam state = $s
    alterparam flo = $f
    reset
    tran 2p 1.2n 0
    set transient = $curplot
    let complete = time[length(time) - 1] / 1.2e-9

    * PEAKS
    * Window of ten LO periods ending at the last point
    let vd = v(outp) - v(outn)
    let ta = time[length(time) - 1] - 10 / $f
    let tb = time[length(time) - 1]
    let positive = -1e9
    let negative = 1e9
    meas tran positive max vd from=$&ta to=$&tb
    meas tran negative min vd from=$&ta to=$&tb
    let amp = 1000 * abs(positive)
    if abs(negative) < abs(positive)
      let amp = 1000 * abs(negative)
    end
    if (positive < -1e8) | (negative > 1e8)
      let amp = -1
    end

    * Uniform 2 ps grid for the Fourier sums
    linearize outp outn
    let vd = v(outp) - v(outn)
    let n = length(time)
    let dt = time[1] - time[0]
    let omega = 2 * pi * $f
    let ta = time[n - 1] - 10 / $f
    let first = ceil((ta - time[0]) / dt)
    let w = vd[first, n - 1]
    let tw = time[first, n - 1]
    let m = length(w)

    * HARMONICS
    * Trapezoidal Fourier sums over exactly ten periods, the part interval
    * before the first grid point taken by linear interpolation.
    let r = tw[0] - ta
    let xa = w[0] - (w[0] - vd[first - 1]) * r / dt
    let c1w = w * cos(omega * tw)
    let s1w = w * sin(omega * tw)
    let c2w = w * cos(2 * omega * tw)
    let s2w = w * sin(2 * omega * tw)
    let c1 = dt * (mean(c1w) * m - (c1w[0] + c1w[m - 1]) / 2) + r / 2 * (c1w[0] + xa * cos(omega * ta))
    let s1 = dt * (mean(s1w) * m - (s1w[0] + s1w[m - 1]) / 2) + r / 2 * (s1w[0] + xa * sin(omega * ta))
    let c2 = dt * (mean(c2w) * m - (c2w[0] + c2w[m - 1]) / 2) + r / 2 * (c2w[0] + xa * cos(2 * omega * ta))
    let s2 = dt * (mean(s2w) * m - (s2w[0] + s2w[m - 1]) / 2) + r / 2 * (s2w[0] + xa * sin(2 * omega * ta))
    let h2 = 10 * log10((c2^2 + s2^2) / (c1^2 + s1^2))
    set run = $curplot

    * Sentinels stay in place when a run left no result
    setplot $keep
    let complete = 0
    let amp = -1
    let h2 = 999
    let complete = {$transient}.complete
    let amp = {$transient}.amp
    let h2 = {$run}.h2
    if (complete < 0.999999) | (amp < 0) | (h2 > 900)
      echo "swing: no result for state $s at $f Hz"
      quit 1
    else
      echo "amp_s{$s}_f$k = $&amp"
      echo "h2_s{$s}_f$k = $&h2"
      if amp < amplitude
        let amplitude = amp
      end
      if h2 > h2worst
        let h2worst = h2
      end
    end
    destroy $run
    destroy $transient
  end
end

* SUMMARY
setplot $keep
echo "amplitude_mv = $&amplitude"
echo "h2_dbc = $&h2worst"
.endc
.end
