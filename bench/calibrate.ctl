*ng_script
* d_cosim runs only in the first analysis of a run, so the calibration comes first
* and no operating point precedes it
optran 1 0 1 0 1u 0
save rst_n done code0 code1 code2 code3 code4 code5 i(vtune)

* bypass skips the devices that sit still, which is most of a channel in the same deck
if $?calibration_stop
else
  set calibration_stop = 11.5u
end
option bypass=1
tran 2n $calibration_stop 0 10n
option bypass=0

* code and done must end at clean levels
set calibrated = 1
let code = 0
let done_level = v(done)[length(v(done))-1]
if done_level lt 0.9*supply
  echo "error: calibration not done at the end of the transient"
  set calibrated = 0
end
foreach bit 0 1 2 3 4 5
  let level = v(code{$bit})[length(v(code{$bit}))-1]
  if abs(level - half) lt 0.8*half
    echo "error: code bit $bit at $&level V is at no clean level"
    set calibrated = 0
  end
  let code = code + (level gt half)*2^{$bit}
end

if $calibrated = 1
  meas tran release when v(rst_n)=$&half rise=1
  meas tran finish when v(done)=$&half rise=1
  meas tran active avg i(vtune) from=2u to=9.5u
  meas tran idle avg i(vtune) from=10.5u to=11.5u
  let margin = (code + (63 - code) - abs(code - (63 - code)))/2
  let elapsed_us = (finish - release)*1e6
  let active_ua = -active*1e6
  let idle_ua = -idle*1e6
  set code = "$&code"
  set code_margin = "$&margin"
  set elapsed_us = "$&elapsed_us"
  set active_ua = "$&active_ua"
  set idle_ua = "$&idle_ua"
end

* later analyses save every node again
delete all
