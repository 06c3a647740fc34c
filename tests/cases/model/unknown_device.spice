.subckt kasbb_stage1_rc inp inn sb sa outp outn vss

* r1 2.92 k, the 50 ohm source and the 34 ohm series switch make up 3.0 k
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

* r2 12 k, gain of 4
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss nokit_resistor w=1.41 l=50.9

* r3 2.4 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=9.21
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=9.21

* c1 floating, 35.9 pf as two halves with opposite bottom plates
* c1 and c2 sit 4.0 % under the ideal table, which the ota bandwidth takes back,
* sized for 0.960 mhz at tt with the ota extracted
xc1a xa xb sky130_fd_pr__cap_mim_m3_1 w=94.62 l=94.62
xc1b xb xa sky130_fd_pr__cap_mim_m3_1 w=94.62 l=94.62

* c2 12.3 pf, bottom plate on the output
xc2a sa outn sky130_fd_pr__cap_mim_m3_1 w=78.25 l=78.25
xc2b sb outp sky130_fd_pr__cap_mim_m3_1 w=78.25 l=78.25

* wire and bottom plate loads, metal3 at 12 af/um2
cwxa xa vss 140f
cwxb xb vss 140f
cwsa sa vss 15f
cwsb sb vss 15f
cwoa outn vss 110f
cwob outp vss 110f

.ends kasbb_stage1_rc
