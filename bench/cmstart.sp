kasbb common-mode start-up from either rail and from power-up, and recovery from a bank code step or a range change
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel
.csparam supply = {vdd}

vsigp sigp scm 0
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

* one stage starts at a rail and the other at 0.3 vdd, or both start at 0 v,
* or both start settled and the bank code steps from mid-scale to either end,
* or the range changes at mid-scale
.param start1=0 start2=0
.ic v(xdut.s1p)={start1*vdd} v(xdut.s1n)={start1*vdd} v(outp)={start2*vdd} v(outn)={start2*vdd}

* 50 ns steps and klu cut a run to less than half, and at tt every settling time stays within 3 ns
* of the 5 ns run
.options klu

.control
let settle_worst = 0
let vcm_startup_us = 0
foreach case 1 2 3 4 5 6 7 8 9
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
  if $case = 5
    alterparam start1 = 0
    alterparam start2 = 0
  end
  if $case > 5
    alterparam start1 = 0.3
    alterparam start2 = 0.3
  end
  reset

  let origin = 0
  let stop = 20u
  if $case < 5
    tran 50n $&stop
  end
  if $case > 5
    let origin = 2u
    let stop = 12u
    let edge_end = origin + 1n
  end
  if $case = 6 | $case = 7
    * all six gates step together, case 6 to code 0 and case 7 to code 63
    * units that close in case 7 sit at their plate's level, so their charge kicks the switched nodes
    let level_end = supply*($case eq 7)
    foreach bit 0 1 2 3 4 5
      let level_mid = supply*($bit eq 5)
      alter @vcode{$bit}[pwl] = [ 0 $&level_mid $&origin $&level_mid $&edge_end $&level_end ]
    end
    tran 50n $&stop
  end
  if $case > 7
    * wide rises in case 8 and falls in case 9, which reconnects b's fixed part and its set bits
    let level_start = supply*($case eq 9)
    let level_end = supply*($case eq 8)
    alter @vwide[pwl] = [ 0 $&level_start $&origin $&level_start $&edge_end $&level_end ]
    tran 50n $&stop
  end
  if $case = 5
    * supply, reference and source common mode ramp up from 0 v, every node starting at 0 v
    let origin = 5u
    let stop = 25u
    let supply_top = supply
    let scm_top = 0.3*supply
    alter @vdd[pwl] = [ 0 0 $&origin $&supply_top ]
    alter @iref[pwl] = [ 0 0 $&origin 10u ]
    alter @vscm[pwl] = [ 0 0 $&origin $&scm_top ]
    tran 50n $&stop uic
  end

  let cm1 = (v(xdut.s1p)+v(xdut.s1n))/2
  let cm2 = (v(outp)+v(outn))/2
  let end_from = stop - 2u
  meas tran cm1_end avg cm1 from=$&end_from to=$&stop
  meas tran cm2_end avg cm2 from=$&end_from to=$&stop
  let vcm_end = v(vcm)[length(v(vcm))-1]
  let stuck1 = abs(cm1_end - vcm_end)
  let stuck2 = abs(cm2_end - vcm_end)
  let stuck = (stuck1 + stuck2 + abs(stuck1 - stuck2))/2

  * vcm keeps rising with its divider for microseconds after power-up, so that case
  * compares each stage with v(vcm) at the same instant and counts from the end of the ramp
  if $case = 5
    let err1 = abs(cm1 - v(vcm))
    let err2 = abs(cm2 - v(vcm))
  else
    let err1 = abs(cm1 - cm1_end)
    let err2 = abs(cm2 - cm2_end)
  end
  let err = (err1 + err2 + abs(err1 - err2))/2
  let err_after = err*(time ge origin)
  let err_last = err[length(err)-1]
  if $case < 5
    let start_err = err[0]
  else
    meas tran start_err find err at=$&origin
  end
  echo "case $case starts $&start_err v away"
  if $case > 5
    let peak_err = vecmax(err_after)
    echo "case $case steps the code or the range and peaks $&peak_err v away"
  end

  let window_us = (stop - origin)*1e6
  if stuck > 0.025 | err_last > 0.01
    echo "case $case ends $&stuck v away from vcm and never settles within the run"
    let settle_us = window_us
  else
    if vecmax(err_after) > 0.01
      meas tran settle when err_after=0.01 cross=last
      let settle_us = (settle - origin)*1e6
    else
      let settle_us = 0
    end
    echo "case $case settles in $&settle_us us"
  end
  if settle_us > settle_worst
    let settle_worst = settle_us
  end

  if $case = 5
    let vcm_err = abs(v(vcm) - vcm_end)
    meas tran vcm_startup when vcm_err=0.01 cross=last
    let vcm_startup_us = vcm_startup*1e6
  end
  destroy all
end
echo "settle_us = $&settle_worst"
echo "vcm_startup_us = $&vcm_startup_us"
.endc
.end
