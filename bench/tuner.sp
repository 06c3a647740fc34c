kasbb rc tuning loop, calibration alone
.include bench/calibration.spice
.include bench/port_idle.spice

.control
source bench/calibrate.ctl

if $calibrated = 1
  echo "code = $code"
  echo "code_margin_lsb = $code_margin"
  echo "time_us = $elapsed_us"
  echo "active_ua = $active_ua"
  echo "idle_ua = $idle_ua"
end
.endc
.end
