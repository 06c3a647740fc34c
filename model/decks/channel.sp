kasbb model: channel response on transistors at the tuned code
.include bench/fixture.spice
.include bench/calibration.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel

vsigp sigp scm dc 0 ac 0.5
vsign sign scm dc 0 ac -0.5
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
source bench/calibrate.ctl

if $calibrated = 1
  source bench/hold_code.ctl
  ac dec 200 10k 10meg
  let gain = vdb(outp,outn)
  meas ac gain_dc_db find gain at=10k
  let drop = gain - gain_dc_db
  meas ac f3db when drop=-3 fall=1
  echo "code = $code"
  echo "f3db_hz = $&f3db"
end
.endc
.end
