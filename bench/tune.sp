kasbb rc tuning loop
.include bench/calibration.spice

* tester on the serial port once the calibration is done: sclk at 10 mhz from 10 us, csn and sdi
* 10 ns after its falling edges. Frames: read, read (its readback is sampled), force 101010, release.
vsclk sclk 0 pulse(0 {vdd} 10u 1n 1n 49n 100n)
vcsn csn 0 pwl(0 {vdd} 10.06u {vdd} 10.061u 0 10.86u 0 10.861u {vdd} 11.26u {vdd} 11.261u 0
+ 12.06u 0 12.061u {vdd} 12.46u {vdd} 12.461u 0 14.06u 0 14.061u {vdd} 14.46u {vdd} 14.461u 0
+ 15.26u 0 15.261u {vdd})
vsdi sdi 0 pwl(0 0
+ 10.06u 0 10.061u {vdd} 10.16u {vdd} 10.161u 0 10.26u 0 10.261u {vdd} 10.36u {vdd} 10.361u 0
+ 10.46u 0 10.461u {vdd} 10.56u {vdd} 10.561u 0
+ 11.26u 0 11.261u {vdd} 11.36u {vdd} 11.361u 0 11.46u 0 11.461u {vdd} 11.56u {vdd} 11.561u 0
+ 11.66u 0 11.661u {vdd} 11.76u {vdd} 11.761u 0
+ 12.46u 0 12.461u {vdd} 12.56u {vdd} 12.561u 0 12.66u 0 12.661u {vdd} 12.76u {vdd} 12.761u 0
+ 12.86u 0 12.861u {vdd} 12.96u {vdd} 12.961u 0 13.06u 0 13.061u {vdd} 13.16u {vdd} 13.161u 0
+ 13.46u 0 13.461u {vdd} 13.56u {vdd} 13.561u 0 13.66u 0 13.661u {vdd} 13.76u {vdd} 13.761u 0
+ 13.86u 0 13.861u {vdd} 13.96u {vdd} 13.961u 0
+ 14.46u 0 14.461u {vdd} 14.56u {vdd} 14.561u 0 14.66u 0 14.661u {vdd} 14.76u {vdd} 14.761u 0
+ 14.86u 0 14.861u {vdd} 14.96u {vdd} 14.961u 0 15.06u 0 15.061u {vdd} 15.26u {vdd} 15.261u 0)
abridge_sdo [d_sdo] [sdo] to_level

.control
set calibration_stop = 16u
save sdo
source bench/calibrate.ctl

if $calibrated = 1
  echo "code = $code"
  echo "code_margin_lsb = $code_margin"
  echo "time_us = $elapsed_us"
  echo "active_ua = $active_ua"
  echo "idle_ua = $idle_ua"
end

* readback of the second frame, sampled 10 ns before each rising edge of sclk, and the code
* lines while it is read and once the force has crossed into clk
if $calibrated = 1
  let word = 0
  let bus = 0
  let forced = 0
  foreach bit 7 6 5 4 3 2 1 0
    let at_time = 11.29e-6 + (7 - $bit)*1e-7
    meas tran pin_level find v(sdo) at=$&at_time
    if abs(pin_level - half) lt 0.8*half
      echo "error: sdo bit $bit at $&pin_level V is at no clean level"
      set calibrated = 0
    end
    let word = word + (pin_level gt half)*2^$bit
  end
  foreach bit 0 1 2 3 4 5
    meas tran pin_level find v(code{$bit}) at=11.3u
    let bus = bus + (pin_level gt half)*2^$bit
    meas tran pin_level find v(code{$bit}) at=15.2u
    let forced = forced + (pin_level gt half)*2^$bit
  end
end

if $calibrated = 1
  let readback_error = floor(word/128)
  let readback_done = floor(word/64) - 2*readback_error
  let readback_code = word - 64*floor(word/64)
  let readback_lsb = readback_code - bus
  echo "readback_error = $&readback_error"
  echo "readback_done = $&readback_done"
  echo "readback_code = $&readback_code"
  echo "bus_code = $&bus"
  echo "readback_lsb = $&readback_lsb"
  let forced_lsb = forced - 42
  echo "forced_code = $&forced"
  echo "forced_lsb = $&forced_lsb"
end
.endc
.end
