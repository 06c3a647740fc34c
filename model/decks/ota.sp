kasbb model: ota open loop and noise
vdd vdd 0 {vdd}
iref 0 ibias 10u
xbias ibias ib1 ib2 vcm vdd 0 kasbb_bias

* open loop, dc held by 1 meg-henry chokes
xac inp inn outp outn outp outn vcm ib1 vdd 0 kasbb_ota
lfbp outp inn 1e6
lfbn outn inp 1e6
cinp inp drive 10
cinn inn 0 10
vdrive drive 0 dc 0 ac 1

.control
* model/bench.py sets $homotopy above this line
* no transient op: where source stepping alone lost the open-loop ota's operating point in a
* mismatch sample, the transient op that followed had not ended after 15 minutes
optran $homotopy
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

ac dec 20 10 1g
let gain = vdb(outp,outn)
let phase = 180/pi*cph(v(outp)-v(outn))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_ugf_deg find phase when gain=0
meas ac gain_100k_db find gain at=100k
meas ac phase_100k_deg find phase at=100k
meas ac gain_1meg_db find gain at=1meg
meas ac phase_1meg_deg find phase at=1meg
meas ac gain_10meg_db find gain at=10meg
meas ac phase_10meg_deg find phase at=10meg
echo "ota_gain_db = $&gain_db"
echo "ota_ugf_hz = $&ugf_hz"
echo "ota_phase_ugf_deg = $&phase_ugf_deg"
echo "ota_gain_100k_db = $&gain_100k_db"
echo "ota_phase_100k_deg = $&phase_100k_deg"
echo "ota_gain_1meg_db = $&gain_1meg_db"
echo "ota_phase_1meg_deg = $&phase_1meg_deg"
echo "ota_gain_10meg_db = $&gain_10meg_db"
echo "ota_phase_10meg_deg = $&phase_10meg_deg"

noise v(outp,outn) vdrive dec 10 1k 10meg
setplot noise1
* dec 10 from 1 khz: 10 khz, 100 khz and 1 mhz at indices 10, 20 and 30
let vn = inoise_spectrum
let f_check = frequency[10]*frequency[30]/1e10
if abs(f_check - 1) > 1e-6
  echo "model: ota noise frequency grid is off"
  quit 1
end
let vn_1k = vn[0]
let vn_10k = vn[10]
let vn_100k = vn[20]
let vn_1meg = vn[30]
echo "ota_vn_1k = $&vn_1k"
echo "ota_vn_10k = $&vn_10k"
echo "ota_vn_100k = $&vn_100k"
echo "ota_vn_1meg = $&vn_1meg"
.endc
.end
