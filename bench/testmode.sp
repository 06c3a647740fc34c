kasbb test mode offset
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 vdd 0 kasbb_channel

vsigp sigp scm dc 0
vsign sign scm dc 0

* normal to 10 us, stage-1 observe to 20 us, stage-2 observe to 30 us
* obs2 rises 10 ns after obs1 falls, so the two observe paths never overlap
vshort short_drv 0 pwl(0 0 10u 0 10.001u {vdd})
vobs1 obs1_drv 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
vobs2 obs2_drv 0 pwl(0 0 20.01u 0 20.011u {vdd})

.control
echo "controls come from testbench sources, not yet from the serial test controller"

* no transient fallback, so an operating point that does not converge voids the run
optran 1 1 1 0 1u 0

save xdut.s1p xdut.s1n outp outn testp testn
tran 1n 30u 0 10n

let s1 = v(xdut.s1p)-v(xdut.s1n)
let s2 = v(outp)-v(outn)
let test = v(testp)-v(testn)
let s1_cm = (v(xdut.s1p)+v(xdut.s1n))/2
let s2_cm = (v(outp)+v(outn))/2
let test_cm = (v(testp)+v(testn))/2

* last 3 us of each phase
meas tran s1_normal avg s1 from=7u to=10u
meas tran s2_normal avg s2 from=7u to=10u
meas tran test1 avg test from=17u to=20u
meas tran test1_cm avg test_cm from=17u to=20u
meas tran s1_cm_test avg s1_cm from=17u to=20u
meas tran test2 avg test from=27u to=30u
meas tran test2_cm avg test_cm from=27u to=30u
meas tran s2_cm_test avg s2_cm from=27u to=30u

let error1 = abs(test1-s1_normal)
let error2 = abs(test2-s2_normal)
let match = max(error1,error2)*1e6
let s1_normal_uv = s1_normal*1e6
let s2_normal_uv = s2_normal*1e6
let test1_uv = test1*1e6
let test2_uv = test2*1e6
let s1_gain_ratio = test1/s1_normal
echo "s1_normal_uv = $&s1_normal_uv"
echo "s2_normal_uv = $&s2_normal_uv"
echo "test1_uv = $&test1_uv"
echo "test2_uv = $&test2_uv"
echo "s1_gain_ratio = $&s1_gain_ratio"

* the tester load drops about 1.4 mV across the observe path, far more means an open path
let gap1 = abs(test1_cm-s1_cm_test)
let gap2 = abs(test2_cm-s2_cm_test)
if gap1 > 10m
  echo "test pin not connected to stage 1, common mode off by $&gap1 V"
else
  if gap2 > 10m
    echo "test pin not connected to stage 2, common mode off by $&gap2 V"
  else
    echo "vos_match_uv = $&match"
  end
end
.endc
.end
