.subckt kasbb_bias ibias ib1 ib2 vcm vdd vss

* reference mirror
* long 32/8 diode, vdsat 0.11 v at ss for the low ib node
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sinks equal the diode, 9.8 to 10.2 ua from 0.3 to 1.2 v
xsink1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* vcm divider
* ten equal 100 kohm units, 7 over 3, so heads and sheet corner cancel in the ratio
xr1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr5 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr6 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr7 top6 vcm vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr8 vcm bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr9 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr10 bottom2 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* vcm bypass
* four 30 um plates, 6.4 pf even at low cap
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
