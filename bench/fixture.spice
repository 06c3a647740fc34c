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

* adc load and tester
cloadp outp 0 2p
cloadn outn 0 2p
rload outp outn 50k
rtestp testp 0 1meg
rtestn testn 0 1meg
ctestp testp 0 20p
ctestn testn 0 20p
