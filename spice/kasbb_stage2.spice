.subckt kasbb_stage2 inp inn outp outn vcm ib c0 c1 c2 c3 c4 c5 vdd vss
xrc inp inn sb sa outp outn c0 c1 c2 c3 c4 c5 vss kasbb_stage2_rc
xota sb sa outn outp outn outp vcm ib vdd vss kasbb_ota
.ends kasbb_stage2

* the loop testbench opens the loop between this network and the ota
.subckt kasbb_stage2_rc inp inn sb sa outp outn c0 c1 c2 c3 c4 c5 vss

* r1 12 k, unity gain
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r2 12 k
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 6 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=24.85
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=24.85

* banks of 64 + code units, 0.711 to 1.411 of nominal, nominal at code 26
* nominal sits 4.0 % under the ideal values for 1.000 mhz, which the ota bandwidth takes back
* switch ron c at slow is a tenth of 1/(2 pi gbw), gbw up to 81 mhz

* c1 floating, 33.3 pf nominal as two halves, each half switched at the other's plate
* unit 184.9 ff, switch 2.4 um
xc1a xa xb c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=9.47 cap_l=9.46 switch_w=2.4
xc1b xb xa c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=9.47 cap_l=9.46 switch_w=2.4

* c2 4.88 pf nominal, plate on the output, switched at the ota input
* unit 54.2 ff, switch 0.7 um
xc2a outn sa c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=5.06 cap_l=5.05 switch_w=0.7
xc2b outp sb c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=5.06 cap_l=5.05 switch_w=0.7

* wire and bottom plate loads of the full banks, metal3 at 12 af/um2 under 127 units
cwxa xa vss 210f
cwxb xb vss 210f
cwsa sa vss 25f
cwsb sb vss 25f
cwoa outn vss 90f
cwob outp vss 90f

.ends kasbb_stage2_rc
