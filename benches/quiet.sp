* quiet: ringing after input, tap and supply kicks with the LO off
.param gt=8 st=4 iref=50u lo=0 flo=24.125e9 state=0
.param rvcc=1 kick=0 kickcm=0 tkick=0.2n
.param kicktap=0 kicksupply=0
.include spice/picvex.spice
.include benches/fixture.sp
.include benches/state.sp
.options method=gear reltol=1e-4

* TAP AND SUPPLY KICKS
itap 0 xdut.xinbuf.ct pulse(0 {kicktap} 4.3n 10p 10p 20p 1)
isupply 0 vcc pulse(0 {kicksupply} 8.4n 10p 10p 20p 1)

.control
save outp outn xdut.fp xdut.fn
setplot new
set keep = $curplot
set labels = ( input common tap supply )
let ring = 0
let ringcm = 0

foreach s 0 4
  foreach r 1 2
    setplot $keep
    alterparam state = $s
    if $r = 1
      alterparam kick = 0.2
      alterparam kickcm = 0
      alterparam kicktap = 0
      alterparam kicksupply = 0
      let stop = 4.2e-9
      set kicks = ( 1 )
    else
      alterparam kick = 0
      alterparam kickcm = 0.2
      alterparam kicktap = 1m
      alterparam kicksupply = 0.1
      let stop = 12.4e-9
      set kicks = ( 2 3 4 )
    end
    reset

    * Gear at a 2 ps step damps a 40 GHz ring by six decades in 3 ns, so a slowly
    * growing oscillation would never reach the window. The trapezoidal rule keeps
    * it at full amplitude. The option must follow reset, which restores gear.
    option method=trap
    tran 2p $&stop 0 2p
    set transient = $curplot
    let complete = time[length(time) - 1] / {$keep}.stop
    let vd = v(outp) - v(outn)

    * WINDOWS 3 TO 4 NS AFTER EACH KICK
    let first = $kicks[1]
    foreach kick $kicks
      setplot $transient
      let tk = 0.2e-9 + 4.1e-9 * ($kick - first)
      let window = (time ge tk + 3e-9) and (time le tk + 4e-9)
      let before = (time ge tk - 0.1e-9) and (time lt tk)
      let bad = (mean(window) * length(time) lt 100) or (mean(before) * length(time) lt 2)
      let differential = 1000 * vecmax(abs(vd) * window)

      * Single-ended excursion from the mean of the 100 ps before the kick
      let single = 0
      foreach node outp outn xdut.fp xdut.fn
        let base = mean(v($node) * before) / mean(before)
        let excursion = 1000 * vecmax(abs(v($node) - base) * window)
        if excursion > single
          let single = excursion
        end
      end

      * Sentinels stay in place when a run left no result
      setplot $keep
      let complete = 0
      let bad = 1
      let complete = {$transient}.complete
      let bad = {$transient}.bad
      let differential = {$transient}.differential
      let single = {$transient}.single
      if (complete < 0.999999) | (bad > 0)
        echo "quiet: no result for state $s, kick $labels[$kick]"
        quit 1
      end
      echo "ring_s{$s}_$labels[$kick] = $&differential"
      echo "ring_cm_s{$s}_$labels[$kick] = $&single"
      if differential > ring
        let ring = differential
      end
      if single > ringcm
        let ringcm = single
      end
    end
    destroy $transient
  end
end

* SUMMARY
setplot $keep
echo "ring_mv = $&ring"
echo "ring_cm_mv = $&ringcm"
.endc
.end
