.subckt kasbb_channel inp inn outp outn testp testn vcm ibias short obs1 obs2 c0 c1 c2 c3 c4 c5 wide vdd vss

xbias ibias ib1 ib2 vcm vdd vss kasbb_bias
xmux inp inn xinp xinn s1p s1n outp outn testp testn short obs1 obs2 vdd vss kasbb_testmux
xrange c0 c1 c2 c3 c4 c5 wide
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off vdd vss kasbb_range
xs1 xinp xinn s1p s1n vcm ib1
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off vdd vss kasbb_stage1
xs2 s1p s1n outp outn vcm ib2
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off vdd vss kasbb_stage2
xroutes xinp xinn s1p s1n ib1 ib2 vcm vss kasbb_routes

.ends kasbb_channel

* wire loads of the routes between blocks, shared with the loop testbench
.subckt kasbb_routes xinp xinn s1p s1n ib1 ib2 vcm vss
cwx1 xinp vss 30f
cwx2 xinn vss 30f
cws1 s1p vss 50f
cws2 s1n vss 50f
cwi1 ib1 vss 20f
cwi2 ib2 vss 20f
cwvc vcm vss 60f
.ends kasbb_routes
