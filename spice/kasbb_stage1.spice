.subckt kasbb_stage1 inp inn outp outn vcm ib c0 c1 c2 c3 c4 c5 vdd vss
xrc inp inn sb sa outp outn c0 c1 c2 c3 c4 c5 vss kasbb_stage1_rc
xota sb sa outn outp outn outp vcm ib vdd vss kasbb_ota
.ends kasbb_stage1

* the loop testbench opens the loop between this network and the ota
.subckt kasbb_stage1_rc inp inn sb sa outp outn c0 c1 c2 c3 c4 c5 vss

* r1 2.92 k, the 50 ohm source and the 34 ohm series switch make up 3.0 k
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

* r2 12 k, gain of 4
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 2.4 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=9.21
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=9.21

* banks of 64 + code units, 0.711 to 1.411 of nominal, nominal at code 26
* nominal sits 4.0 % under the ideal values for 1.000 mhz, which the ota bandwidth takes back
* switch ron c at slow is a tenth of 1/(2 pi gbw), gbw up to 81 mhz

* c1 floating, 34.5 pf nominal as two halves, each half switched at the other's plate
* unit 191.7 ff, switch 2.5 um
xc1a xa xb c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=9.64 cap_l=9.64 switch_w=2.5
xc1b xb xa c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=9.64 cap_l=9.64 switch_w=2.5

* c2 11.8 pf nominal, plate on the output, switched at the ota input
* unit 131.1 ff, switch 1.7 um
xc2a outn sa c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=7.95 cap_l=7.94 switch_w=1.7
xc2b outp sb c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=7.95 cap_l=7.94 switch_w=1.7

* wire and bottom plate loads of the full banks, metal3 at 12 af/um2 under 127 units
cwxa xa vss 210f
cwxb xb vss 210f
cwsa sa vss 25f
cwsb sb vss 25f
cwoa outn vss 160f
cwob outp vss 160f

.ends kasbb_stage1_rc
