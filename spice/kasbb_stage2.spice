.subckt kasbb_stage2 inp inn outp outn vcm ib vdd vss
xrc inp inn sb sa outp outn vss kasbb_stage2_rc
xota sb sa outn outp outn outp vcm ib vdd vss kasbb_ota
.ends kasbb_stage2

* the loop testbench opens the loop between this network and the ota
.subckt kasbb_stage2_rc inp inn sb sa outp outn vss

* r1 12 k, unity gain
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r2 12 k
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 6 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=24.85
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* c1 floating, 34.7 pf as two halves with opposite bottom plates
* c1 and c2 sit 4.0 % under the ideal table, which the ota bandwidth takes back,
* sized for 0.960 mhz at tt with the ota extracted
xc1a xa xb sky130_fd_pr__cap_mim_m3_1 w=92.95 l=92.95
xc1b xb xa sky130_fd_pr__cap_mim_m3_1 w=92.95 l=92.95

* c2 5.1 pf, bottom plate on the output
xc2a sa outn sky130_fd_pr__cap_mim_m3_1 w=50.25 l=50.25
xc2b sb outp sky130_fd_pr__cap_mim_m3_1 w=50.25 l=50.25

* wire and bottom plate loads, metal3 at 12 af/um2
cwxa xa vss 140f
cwxb xb vss 140f
cwsa sa vss 15f
cwsb sb vss 15f
cwoa outn vss 60f
cwob outp vss 60f

.ends kasbb_stage2_rc
