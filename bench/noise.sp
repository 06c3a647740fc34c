kasbb channel input-referred noise
.include bench/fixture.spice
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 vdd 0 kasbb_channel

* one floating source sets the differential input, so .noise refers to it
vsig sigp sign dc 0 ac 1
vsign sign scm 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
noise v(outp,outn) vsig dec 50 10k 1meg
setplot noise2
let vn_in_uv = inoise_total*1e6
let vn_out_uv = onoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
