kasbb channel ac response in both ranges at the tuned code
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
* bench/tuned.py sets $code, from its own run of the tuner, and $homotopy above this line
optran $homotopy
source bench/set_code.ctl
save outp outn inp inn i(vsigp)

* 1 mhz range at the run's temperature
ac dec 100 1k 100meg
let gain = vdb(outp,outn)
meas ac gain_dc_db find gain at=1k
let drop = gain - gain_dc_db
meas ac f3db when drop=-3 fall=1
meas ac drop_2mhz find drop at=2meg
meas ac drop_3mhz find drop at=3meg
meas ac drop_4mhz find drop at=4meg
let zin = abs((v(inp) - v(inn))/i(vsigp))
meas ac zin_100k find zin at=100k
meas ac zin_1meg find zin at=1meg
let f3db_mhz = f3db/1e6
let attenuation_2mhz_db = -drop_2mhz
let attenuation_3mhz_db = -drop_3mhz
let attenuation_4mhz_db = -drop_4mhz
let zin_100khz_kohm = zin_100k/1e3
let zin_1mhz_kohm = zin_1meg/1e3
echo "f3db_mhz = $&f3db_mhz"
echo "gain_dc_db = $&gain_dc_db"
echo "attenuation_2mhz_db = $&attenuation_2mhz_db"
echo "attenuation_3mhz_db = $&attenuation_3mhz_db"
echo "attenuation_4mhz_db = $&attenuation_4mhz_db"
echo "zin_100khz_kohm = $&zin_100khz_kohm"
echo "zin_1mhz_kohm = $&zin_1mhz_kohm"
wrdata response.txt gain

* 2 mhz range, same code
source bench/fresh_op.ctl
alter @vwide[dc] = supply
save outp outn
ac dec 100 1k 100meg
let gain = vdb(outp,outn)
meas ac gain_dc_2m_db find gain at=1k
let drop = gain - gain_dc_2m_db
meas ac f3db_2m when drop=-3 fall=1
meas ac drop_4mhz find drop at=4meg
meas ac drop_6mhz find drop at=6meg
meas ac drop_8mhz find drop at=8meg
let f3db_2m_mhz = f3db_2m/1e6
let attenuation_2m_4mhz_db = -drop_4mhz
let attenuation_2m_6mhz_db = -drop_6mhz
let attenuation_2m_8mhz_db = -drop_8mhz
echo "f3db_2m_mhz = $&f3db_2m_mhz"
echo "gain_dc_2m_db = $&gain_dc_2m_db"
echo "attenuation_2m_4mhz_db = $&attenuation_2m_4mhz_db"
echo "attenuation_2m_6mhz_db = $&attenuation_2m_6mhz_db"
echo "attenuation_2m_8mhz_db = $&attenuation_2m_8mhz_db"
wrdata response_2m.txt gain

* drift with the code held, at -40 and 85 c
* half the density above, since the drift rows are far wider than a step
set held = ( )
set held_2m = ( )
foreach temperature -40 85
  source bench/fresh_op.ctl
  option temp=$temperature
  save outp outn
  ac dec 50 1k 4meg
  let gain = vdb(outp,outn)
  meas ac held_dc find gain at=1k
  let drop = gain - held_dc
  meas ac held_f3db when drop=-3 fall=1
  set held = ( $held $&held_f3db )

  source bench/fresh_op.ctl
  option temp=$temperature
  alter @vwide[dc] = supply
  save outp outn
  ac dec 50 1k 8meg
  let gain = vdb(outp,outn)
  meas ac held_dc find gain at=1k
  let drop = gain - held_dc
  meas ac held_f3db when drop=-3 fall=1
  set held_2m = ( $held_2m $&held_f3db )
end

let cold = $held[1]/1e6
let hot = $held[2]/1e6
let cold_2m = $held_2m[1]/1e6
let hot_2m = $held_2m[2]/1e6
let f3db_drift_min_mhz = (cold + hot - abs(cold - hot))/2
let f3db_drift_max_mhz = (cold + hot + abs(cold - hot))/2
let f3db_2m_drift_min_mhz = (cold_2m + hot_2m - abs(cold_2m - hot_2m))/2
let f3db_2m_drift_max_mhz = (cold_2m + hot_2m + abs(cold_2m - hot_2m))/2
echo "f3db_cold_mhz = $&cold"
echo "f3db_hot_mhz = $&hot"
echo "f3db_2m_cold_mhz = $&cold_2m"
echo "f3db_2m_hot_mhz = $&hot_2m"
echo "f3db_drift_min_mhz = $&f3db_drift_min_mhz"
echo "f3db_drift_max_mhz = $&f3db_drift_max_mhz"
echo "f3db_2m_drift_min_mhz = $&f3db_2m_drift_min_mhz"
echo "f3db_2m_drift_max_mhz = $&f3db_2m_drift_max_mhz"
.endc
.end
