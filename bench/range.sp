kasbb corner of both ranges at mid-scale
.include bench/fixture.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel
.csparam supply = {vdd}

vsigp sigp scm dc 0 ac 0.5
vsign sign scm dc 0 ac -0.5
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
* gmin stepping first, because source stepping starts from supplies at which every bank switch
* is off and the units' inner nodes float, and it failed at slow with b's fixed-part lines swapped
optran 1 1 1 0 1u 0
save outp outn

* 1 mhz range
ac dec 100 1k 10meg
let gain = vdb(outp,outn)
meas ac gain_1m_db find gain at=1k
let drop = gain - gain_1m_db
meas ac f3db_1m when drop=-3 fall=1
let f3db_1m_mhz = f3db_1m/1e6
set f3db_1m_mhz = "$&f3db_1m_mhz"
set gain_1m_db = "$&gain_1m_db"
destroy all

* 2 mhz range
alter @vwide[dc] = supply
ac dec 100 1k 10meg
let gain = vdb(outp,outn)
meas ac gain_2m_db find gain at=1k
let drop = gain - gain_2m_db
meas ac f3db_2m when drop=-3 fall=1
let f3db_2m_mhz = f3db_2m/1e6
let ratio = f3db_2m_mhz/$f3db_1m_mhz

echo "f3db_1m_mhz = $f3db_1m_mhz"
echo "f3db_2m_mhz = $&f3db_2m_mhz"
echo "ratio = $&ratio"
echo "gain_1m_db = $gain_1m_db"
echo "gain_2m_db = $&gain_2m_db"
rusage time
.endc
.end
