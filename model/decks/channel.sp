kasbb model: channel response on transistors at the tuned code, 1 mhz range
.include bench/fixture.spice
.include bench/replica_idle.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel

vsigp sigp scm dc 0 ac 0.5
vsign sign scm dc 0 ac -0.5
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0
.csparam supply = {vdd}

.control
* model/bench.py sets $code, from its own run of the tuner, and $homotopy above this line
optran $homotopy
source bench/set_code.ctl
save outp outn
ac dec 200 10k 10meg
let gain = vdb(outp,outn)
meas ac gain_dc_db find gain at=10k
let drop = gain - gain_dc_db
meas ac f3db when drop=-3 fall=1
echo "f3db_hz = $&f3db"
.endc
.end
