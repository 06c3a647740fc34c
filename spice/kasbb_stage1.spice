.subckt kasbb_stage1 inp inn outp outn vcm ib
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vdd vss
xrc inp inn sb sa outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_stage1_rc
xota sb sa outn outp outn outp vcm ib vdd vss kasbb_ota
.ends kasbb_stage1

* the loop testbench opens the loop between this network and the ota
.subckt kasbb_stage1_rc inp inn sb sa outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss

* r1 2.92 k, the 50 ohm source and the 34 ohm series switch make up 3.0 k
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

* r2 12 k, gain of 4
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 2.4 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=9.21
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=9.21

* banks of 57 + code units, 0.695 to 1.463 of nominal, nominal at code 25
* a is 0.4771 of each unit, which puts the 2 mhz range at 2.000 mhz at tt with the tt code
* nominal sits 4.0 % under the ideal values for 1.000 mhz, which the ota bandwidth takes back
* switch ron c at slow is a tenth of 1/(2 pi gbw), gbw up to 81 mhz

* c1 floating, 34.5 pf nominal as two halves, each half switched at the other's plate
* units 100.3 ff (a) and 110.1 ff (b), switches 1.31 and 1.43 um
xc1a xa xb
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=6.93 a_l=6.93 b_w=7.27 b_l=7.27 switch_a=1.31 switch_b=1.43
xc1b xb xa
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=6.93 a_l=6.93 b_w=7.27 b_l=7.27 switch_a=1.31 switch_b=1.43

* c2 11.8 pf nominal, plate on the output, switched at the ota input
* units 68.7 ff (a) and 75.2 ff (b), switches 0.89 and 0.98 um
xc2a outn sa
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=5.71 a_l=5.71 b_w=5.98 b_l=5.98 switch_a=0.89 switch_b=0.98
xc2b outp sb
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=5.71 a_l=5.71 b_w=5.98 b_l=5.98 switch_a=0.89 switch_b=0.98

* wire and bottom plate loads of the full banks, metal3 at 12 af/um2 under 120 units and the routes
cwxa xa vss 210f
cwxb xb vss 210f
cwsa sa vss 25f
cwsb sb vss 25f
cwoa outn vss 160f
cwob outp vss 160f

.ends kasbb_stage1_rc
