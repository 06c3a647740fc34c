kasbb two-tone intermodulation at the tuned code in both ranges
.include bench/fixture.spice
.include bench/calibration.spice
.include bench/port_idle.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel

* 62.5 mv differential a tone at the input, 0.5 vppd a tone at the output, in both ranges
* tone_scale raises both tones together for the swing sweep of make sweep
.param tone_scale=1
vtonep1 sigp midp sin(0 {31.25m*tone_scale} 100k)
vtonep2 midp scm sin(0 {31.25m*tone_scale} 110k)
vtonen1 sign midn sin(0 {-31.25m*tone_scale} 100k)
vtonen2 midn scm sin(0 {-31.25m*tone_scale} 110k)
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
source bench/calibrate.ctl

if $calibrated = 1
  source bench/hold_code.ctl
  echo "code = $code"
  save outp outn

  * 1 mhz range, 10 us settling and one 100 us period
  tran 20n 110u 0 20n
  linearize v(outp) v(outn)
  wrdata im3.txt v(outp,outn)
  destroy all

  * 2 mhz range, 10 us settling and one 50 us period
  alter @vwide[dc] = supply
  let tone = @vtonep1[sin]
  let peak = tone[1]
  let peak_inverted = -tone[1]
  alter @vtonep1[sin] = [ 0 $&peak 200k ]
  alter @vtonep2[sin] = [ 0 $&peak 220k ]
  alter @vtonen1[sin] = [ 0 $&peak_inverted 200k ]
  alter @vtonen2[sin] = [ 0 $&peak_inverted 220k ]
  tran 10n 60u 0 10n
  linearize v(outp) v(outn)
  wrdata im3_2m.txt v(outp,outn)
  rusage time
end
.endc
.end
