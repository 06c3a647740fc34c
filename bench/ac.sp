kasbb channel ac response at the tuned code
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
  echo "code = $code"

  ac dec 100 1k 100meg
  let gain = vdb(outp,outn)
  meas ac gain_dc_db find gain at=1k
  let drop = gain - gain_dc_db
  meas ac f3db when drop=-3 fall=1
  let f3db_mhz = f3db/1e6
  echo "f3db_mhz = $&f3db_mhz"
  echo "gain_dc_db = $&gain_dc_db"

  * attenuation against dc, and the differential input impedance
  foreach frequency 2 3 4
    meas ac drop_at find drop at={$frequency}meg
    let attenuation = -drop_at
    echo "attenuation_{$frequency}mhz_db = $&attenuation"
  end
  let zin = abs((v(inp) - v(inn))/i(vsigp))
  meas ac zin_100k find zin at=100k
  meas ac zin_1meg find zin at=1meg
  let zin_100k_kohm = zin_100k/1e3
  let zin_1meg_kohm = zin_1meg/1e3
  echo "zin_100khz_kohm = $&zin_100k_kohm"
  echo "zin_1mhz_kohm = $&zin_1meg_kohm"
  wrdata response.txt gain

  * drift with the code held after a calibration at the run's temperature
  set drift = ( )
  foreach temperature -40 85
    option temp=$temperature
    ac dec 100 1k 10meg
    let gain = vdb(outp,outn)
    meas ac gain_dc_db find gain at=1k
    let drop = gain - gain_dc_db
    meas ac f3db when drop=-3 fall=1
    let f3db_mhz = f3db/1e6
    echo "f3db_held_at_{$temperature}c_mhz = $&f3db_mhz"
    set drift = ( $drift $&f3db_mhz )
  end
  let cold = $drift[1]
  let hot = $drift[2]
  let drift_min = (cold + hot - abs(cold - hot))/2
  let drift_max = (cold + hot + abs(cold - hot))/2
  echo "f3db_drift_min_mhz = $&drift_min"
  echo "f3db_drift_max_mhz = $&drift_max"
end
.endc
.end
