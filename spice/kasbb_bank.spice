.subckt kasbb_bank plate switched c0 c1 c2 c3 c4 c5 vss cap_w=9.64 cap_l=9.64 switch_w=2.5 fixed=64

* the bottom plate faces the driven side, the top plate the switch
* m copies a unit, mult scales its mismatch to the copies' whole area
* the fixed part is the same unit, so a capacitor stays 64 + code units at every cap corner

* fixed part
xfixed switched plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m={fixed} mult={fixed}

* binary bits, one switch per unit
* an off unit's inner node is held only by its off switch and junction and rests near ground;
* a pull-down would load it in ac, but its swing below ground adds distortion at low codes
xunit0 inner0 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=1 mult=1
xunit1 inner1 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=2 mult=2
xunit2 inner2 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=4 mult=4
xunit3 inner3 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=8 mult=8
xunit4 inner4 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=16 mult=16
xunit5 inner5 plate sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l} m=32 mult=32

xswitch0 inner0 c0 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=1 mult=1
xswitch1 inner1 c1 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=2 mult=2
xswitch2 inner2 c2 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=4 mult=4
xswitch3 inner3 c3 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=8 mult=8
xswitch4 inner4 c4 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=16 mult=16
xswitch5 inner5 c5 switched vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf=1
+ ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58} m=32 mult=32

.ends kasbb_bank
