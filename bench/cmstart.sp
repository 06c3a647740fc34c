kasbb common-mode start-up from either rail
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 vdd 0 kasbb_channel

vsigp sigp scm 0
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

* one stage starts at a rail, the other at 0.3 vdd
.param start1=0 start2=0
.ic v(xdut.s1p)={start1*vdd} v(xdut.s1n)={start1*vdd} v(outp)={start2*vdd} v(outn)={start2*vdd}

.control
let settle_worst = 0
foreach case 1 2 3 4
  if $case = 1
    alterparam start1 = 1
    alterparam start2 = 0.3
  end
  if $case = 2
    alterparam start1 = 0
    alterparam start2 = 0.3
  end
  if $case = 3
    alterparam start1 = 0.3
    alterparam start2 = 1
  end
  if $case = 4
    alterparam start1 = 0.3
    alterparam start2 = 0
  end
  reset
  tran 5n 20u
  let cm1 = (v(xdut.s1p)+v(xdut.s1n))/2
  let cm2 = (v(outp)+v(outn))/2
  meas tran cm1_end avg cm1 from=18u to=20u
  meas tran cm2_end avg cm2 from=18u to=20u
  let vcm_end = v(vcm)[length(v(vcm))-1]
  let stuck1 = abs(cm1_end - vcm_end)
  let stuck2 = abs(cm2_end - vcm_end)
  let stuck = (stuck1 + stuck2 + abs(stuck1 - stuck2))/2
  let err1 = abs(cm1 - cm1_end)
  let err2 = abs(cm2 - cm2_end)
  let err = (err1 + err2 + abs(err1 - err2))/2
  let start_err = err[0]
  echo "case $case starts $&start_err v away"
  if stuck > 0.025
    echo "case $case ends $&stuck v away from vcm and never settles within the run"
    let settle_us = 20
  else
    meas tran settle when err=0.01 cross=last
    let settle_us = settle*1e6
    echo "case $case settles in $&settle_us us"
  end
  if settle_us > settle_worst
    let settle_worst = settle_us
  end
  destroy all
end
echo "settle_us = $&settle_worst"
.endc
.end
