kasbb channel supply current
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel
* banks at mid-scale from the fixture, since the code switches no dc current

vsigp sigp scm 0
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
tran 10n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
