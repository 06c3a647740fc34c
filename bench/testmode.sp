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

let s1_uv = (v(xdut.s1p)-v(xdut.s1n))*1e6
let s2_uv = (v(outp)-v(outn))*1e6
let test_uv = (v(testp)-v(testn))*1e6
let s1_cm = (v(xdut.s1p)+v(xdut.s1n))/2
let s2_cm = (v(outp)+v(outn))/2
let test_cm = (v(testp)+v(testn))/2

* last 3 us of each phase
meas tran s1_normal_uv avg s1_uv from=7u to=10u
meas tran s2_normal_uv avg s2_uv from=7u to=10u
meas tran test1_uv avg test_uv from=17u to=20u
meas tran test1_cm avg test_cm from=17u to=20u
meas tran s1_cm_test avg s1_cm from=17u to=20u
meas tran test2_uv avg test_uv from=27u to=30u
meas tran test2_cm avg test_cm from=27u to=30u
meas tran s2_cm_test avg s2_cm from=27u to=30u

* the ratio means little once the offset nears the mode-to-mode error
if abs(s1_normal_uv) > 10
  let ratio = test1_uv/s1_normal_uv
  echo "s1_gain_ratio = $&ratio"
else
  echo "no stage-1 gain ratio, normal-mode stage-1 offset below 10 uV"
end

* the tester load drops about 1.4 mV across a closed observe path, so more means an open one
let gap1 = abs(test1_cm-s1_cm_test)
let gap2 = abs(test2_cm-s2_cm_test)
let match = max(abs(test1_uv-s1_normal_uv), abs(test2_uv-s2_normal_uv))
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
