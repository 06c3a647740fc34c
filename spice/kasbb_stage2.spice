.subckt kasbb_stage2 inp inn outp outn vcm ib
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vdd vss
xrc inp inn sb sa outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_stage2_rc
xota sb sa outn outp outn outp vcm ib vdd vss kasbb_ota
.ends kasbb_stage2

* the loop testbench opens the loop between this network and the ota
.subckt kasbb_stage2_rc inp inn sb sa outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss

* r1 12 k, unity gain
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r2 12 k
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 6 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=24.85
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* banks of 57 + code units, 0.695 to 1.463 of nominal, nominal at code 25
* a is 0.4771 of each unit, which puts the 2 mhz range at 2.000 mhz at tt with the tt code
* nominal sits 4.0 % under the ideal values for 1.000 mhz, which the ota bandwidth takes back
* switch ron c at slow is a tenth of 1/(2 pi gbw), gbw up to 81 mhz

* c1 floating, 33.3 pf nominal as two halves, each half switched at the other's plate
* units 96.9 ff (a) and 106.0 ff (b), switches 1.26 and 1.38 um
xc1a xa xb
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=6.81 a_l=6.81 b_w=7.13 b_l=7.13 switch_a=1.26 switch_b=1.38
xc1b xb xa
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=6.81 a_l=6.81 b_w=7.13 b_l=7.13 switch_a=1.26 switch_b=1.38

* c2 4.88 pf nominal, plate on the output, switched at the ota input
* units 28.4 ff (a) and 31.1 ff (b), switches 0.42 um, the kit's least width
xc2a outn sa
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=3.62 a_l=3.62 b_w=3.79 b_l=3.79 switch_a=0.42 switch_b=0.42
xc2b outp sb
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=3.62 a_l=3.62 b_w=3.79 b_l=3.79 switch_a=0.42 switch_b=0.42

* wire and bottom plate loads of the full banks, metal3 at 12 af/um2 under 120 units and the routes
cwxa xa vss 210f
cwxb xb vss 210f
cwsa sa vss 25f
cwsb sb vss 25f
cwoa outn vss 90f
cwob outp vss 90f

.ends kasbb_stage2_rc
