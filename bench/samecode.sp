kasbb calibration of the whole circuit in one deck
.include bench/fixture.spice
.include bench/calibration.spice
.include bench/port_idle.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel

vsigp sigp scm dc 0
vsign sign scm dc 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
source bench/calibrate.ctl
if $calibrated = 1
  echo "code = $code"
end
.endc
.end
