kasbb input offset
.include bench/fixture.spice
.options klu
xdut inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd 0 kasbb_channel
* banks at mid-scale from the fixture, since the code sets capacitors only and no dc figure moves with it

vsigp sigp scm dc 0
vsign sign scm dc 0
vshort short_drv 0 0
vobs1 obs1_drv 0 0
vobs2 obs2_drv 0 0

.control
* no transient fallback, so an operating point that does not converge voids the run
optran 1 0 1 0 1u 0

* zero input
op
let vout0 = v(outp)-v(outn)
let vs1 = v(xdut.s1p)-v(xdut.s1n)

* 1 mV differential
alter vsigp dc=0.5m
alter vsign dc=-0.5m
op
let gain = (v(outp)-v(outn)-op1.vout0)/1m

* sign convention: an input of -vos_in nulls the output
let vos = op1.vout0/gain*1e3
let vos_s1 = op1.vs1*1e3
echo "vos_in_mv = $&vos"
echo "vos_s1_mv = $&vos_s1"
echo "gain_dc = $&gain"
.endc
.end
