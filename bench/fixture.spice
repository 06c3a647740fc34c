.include spice/kasbb_stage1.spice
.include spice/kasbb_stage2.spice
.include spice/kasbb_channel.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 ibias 10u

* source, 50 ohm a side, common mode from its own 0.3 vdd
vscm scm 0 {0.3*vdd}
rsp sigp inp 50
rsn sign inn 50

* controls through 1 kohm
rshort short_drv short 1k
robs1 obs1_drv obs1 1k
robs2 obs2_drv obs2 1k

* capacitor banks at mid-scale, code 100000
vcode0 code0_drv 0 0
vcode1 code1_drv 0 0
vcode2 code2_drv 0 0
vcode3 code3_drv 0 0
vcode4 code4_drv 0 0
vcode5 code5_drv 0 {vdd}
rcode0 code0_drv c0 1k
rcode1 code1_drv c1 1k
rcode2 code2_drv c2 1k
rcode3 code3_drv c3 1k
rcode4 code4_drv c4 1k
rcode5 code5_drv c5 1k

* 1 mhz range
vwide wide_drv 0 0
rwide wide_drv wide 1k

* adc load and tester
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 50k
rtestp testp 0 1meg
rtestn testn 0 1meg
ctestp testp 0 20p
ctestn testn 0 20p
