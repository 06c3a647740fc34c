kasbb channel ac response
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 vdd 0 kasbb_channel

vsigp sigp scm dc 0 ac 0.5
vsign sign scm dc 0 ac -0.5
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
ac dec 100 1k 100meg
let gain = vdb(outp,outn)
meas ac gain_dc_db find gain at=1k
let drop = gain - gain_dc_db
meas ac f3db when drop=-3 fall=1
meas ac gain_2mhz_db find gain at=2meg
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "gain_dc_db = $&gain_dc_db"
wrdata response.txt gain
.endc
.end
