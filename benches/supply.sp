* supply: mean VCC and VDDD current with the LO on, worst of eight states
.param gt=8 st=4 iref=50u lo=0.2 flo=24.125e9 state=0
.param rvcc=0.1 kick=0 kickcm=0 tkick=0
.include spice/picvex.spice
.include benches/fixture.sp
.include benches/state.sp
.options method=gear reltol=1e-4
.control
save vcc#branch vddd#branch
let worst = 0
let k = 0
while k < 32
  alterparam state = $&k
  reset
  tran 2p 1n 0
  meas tran icc avg vcc#branch from=0.6n to=1n
  meas tran iddd avg vddd#branch from=0.6n to=1n
  let total = -(icc + iddd) * 1000
  if total > worst
    let worst = total
  end
  let k = k + 4
end
echo "current_ma = $&worst"
.endc
.end
