kasbb model: channel response on transistors
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 vdd 0 kasbb_channel

vsigp sigp scm dc 0 ac 0.5
vsign sign scm dc 0 ac -0.5
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
ac dec 200 10k 10meg
let gain = vdb(outp,outn)
meas ac gain_dc_db find gain at=10k
let drop = gain - gain_dc_db
meas ac f3db when drop=-3 fall=1
echo "f3db_hz = $&f3db"
.endc
.end
