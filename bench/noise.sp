kasbb channel input-referred noise in both ranges at the tuned code
.include bench/fixture.spice
.include bench/replica_idle.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel

* one floating source sets the differential input, so .noise refers to it
vsig sigp sign dc 0 ac 1
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0
.csparam supply = {vdd}

.control
* bench/tuned.py sets $code, from its own run of the tuner, and $homotopy above this line
* no klu here, since .noise fails with it
optran $homotopy
source bench/set_code.ctl

* 1 mhz range, 10 khz to 1 mhz
noise v(outp,outn) vsig dec 50 10k 1meg
setplot noise2
let vn_in_uv = inoise_total*1e6
let vn_out_uv = onoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"
setplot noise1
wrdata noise_density.txt inoise_spectrum

* 2 mhz range, 10 khz to 2 mhz
source bench/fresh_op.ctl
alter @vwide[dc] = supply
noise v(outp,outn) vsig dec 50 10k 2meg
setplot noise4
let vn_in_2m_uv = inoise_total*1e6
let vn_out_2m_uv = onoise_total*1e6
echo "vn_in_2m_uv = $&vn_in_2m_uv"
echo "vn_out_2m_uv = $&vn_out_2m_uv"
setplot noise3
wrdata noise_density_2m.txt inoise_spectrum
.endc
.end
