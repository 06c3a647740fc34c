.subckt kasbb_bank plate switched
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off vss
+ a_w=6.93 a_l=6.93 b_w=7.27 b_l=7.27 switch_a=1.31 switch_b=1.43 fixed_a=57 fixed_b=57

* every unit has an a part and a b part, so switching b off leaves a's share of the capacitor
* the bottom plate faces the driven side, the top plate the switch
* m copies a unit, mult scales its mismatch to the copies' whole area
* each unit's second switch ties its inner node to its own plate while the unit is off, so an off
* unit carries no signal and its inner node stays within the rails
* second switches carry no signal current, 0.42/1 um for low leakage where the replica's plate charges

* a fixed part, always on
xfixed_a switched plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m={fixed_a} mult={fixed_a}

* a bits
xunit_a0 inner_a0 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=1 mult=1
xswitch_a0 inner_a0 a0 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=1 mult=1
xkeep_a0 inner_a0 a0_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xunit_a1 inner_a1 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=2 mult=2
xswitch_a1 inner_a1 a1 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=2 mult=2
xkeep_a1 inner_a1 a1_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xunit_a2 inner_a2 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=4 mult=4
xswitch_a2 inner_a2 a2 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=4 mult=4
xkeep_a2 inner_a2 a2_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xunit_a3 inner_a3 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=8 mult=8
xswitch_a3 inner_a3 a3 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=8 mult=8
xkeep_a3 inner_a3 a3_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xunit_a4 inner_a4 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=16 mult=16
xswitch_a4 inner_a4 a4 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=16 mult=16
xkeep_a4 inner_a4 a4_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xunit_a5 inner_a5 plate sky130_fd_pr__cap_mim_m3_1 w={a_w} l={a_l} m=32 mult=32
xswitch_a5 inner_a5 a5 switched vss sky130_fd_pr__nfet_01v8 w={switch_a} l=0.15 nf=1
+ ad={0.29*switch_a} as={0.29*switch_a} pd={2*switch_a+0.58} ps={2*switch_a+0.58} m=32 mult=32
xkeep_a5 inner_a5 a5_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32

* b fixed part, off in the 2 mhz range
xunit_bfixed inner_bfixed plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m={fixed_b} mult={fixed_b}
xswitch_bfixed inner_bfixed bfixed switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m={fixed_b} mult={fixed_b}
xkeep_bfixed inner_bfixed bfixed_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fixed_b} mult={fixed_b}

* b bits
xunit_b0 inner_b0 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=1 mult=1
xswitch_b0 inner_b0 b0 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=1 mult=1
xkeep_b0 inner_b0 b0_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xunit_b1 inner_b1 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=2 mult=2
xswitch_b1 inner_b1 b1 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=2 mult=2
xkeep_b1 inner_b1 b1_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xunit_b2 inner_b2 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=4 mult=4
xswitch_b2 inner_b2 b2 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=4 mult=4
xkeep_b2 inner_b2 b2_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xunit_b3 inner_b3 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=8 mult=8
xswitch_b3 inner_b3 b3 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=8 mult=8
xkeep_b3 inner_b3 b3_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xunit_b4 inner_b4 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=16 mult=16
xswitch_b4 inner_b4 b4 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=16 mult=16
xkeep_b4 inner_b4 b4_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xunit_b5 inner_b5 plate sky130_fd_pr__cap_mim_m3_1 w={b_w} l={b_l} m=32 mult=32
xswitch_b5 inner_b5 b5 switched vss sky130_fd_pr__nfet_01v8 w={switch_b} l=0.15 nf=1
+ ad={0.29*switch_b} as={0.29*switch_b} pd={2*switch_b+0.58} ps={2*switch_b+0.58} m=32 mult=32
xkeep_b5 inner_b5 b5_off plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32

.ends kasbb_bank
