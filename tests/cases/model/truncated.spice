.subckt kasbb_stage1_rc inp inn sb sa outp outn vss

* r1 2.92 k, the 50 ohm source and the 34 ohm series switch make up 3.0 k
xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

* r2 12 k, gain of 4
xr2a xa outn vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xr2b xb outp vss sky130_fd_pr__res_high_po w=1.41 l=50.9

* r3 2.4 k
xr3a xa sa vss sky130_fd_pr__res_high_po w=1.41 l=9.21
xr3b xb sb vss sky130_fd_pr__res_high_po w=1.41 l=9.21
