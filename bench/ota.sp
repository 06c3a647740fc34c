kasbb ota open-loop gain and noise
vdd vdd 0 {vdd}
vcm vcm 0 {0.3*vdd}
iref ib 0 10u
xdut inp inn outp outn outp outn vcm ib vdd 0 kasbb_ota
* one ota alone, with no bank, since the gain is a dc figure that the code does not move

* dc feedback only, through 1 meg-henry chokes
lfbp outp inn 1e6
lfbn outn inp 1e6
cinp inp drive 10
cinn inn 0 10
vdrive drive 0 dc 0 ac 1

.control
op
let idd_ua = -i(vdd)*1e6
let vout_cm = (v(outp)+v(outn))/2
let ib_v = v(ib)
echo "ota_idd_ua = $&idd_ua"
echo "ota_out_cm_v = $&vout_cm"
echo "ota_ib_node_v = $&ib_v"

ac dec 20 1 1g
let gain = vdb(outp,outn)
meas ac gain_db find gain at=10
meas ac ugf when gain=0
let ugf_mhz = ugf/1e6
echo "ota_ugf_mhz = $&ugf_mhz"

noise v(outp,outn) vdrive dec 10 1k 1meg
setplot noise1
let vn = inoise_spectrum*1e9
* dec 10 from 1 khz puts 10 khz at index 10 and 100 khz at index 20
let vn_10k_nv = vn[10]
let vn_100k_nv = vn[20]
let f_check = frequency[10]*frequency[20]
if abs(f_check/1e9 - 1) > 1e-6
  echo "ota: noise frequency grid is off"
  quit 1
end
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
