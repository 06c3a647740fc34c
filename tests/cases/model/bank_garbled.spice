.subckt kasbb_stage1_rc inp inn sb sa outp outn c0 c1 c2 c3 c4 c5 vss

xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

* one gate of the bank is missing
xc1a xa xb c0 c1 c2 c3 c4 vss kasbb_bank cap_w=9.64 cap_l=9.64 switch_w=2.5
xc1b xb xa c0 c1 c2 c3 c4 c5 vss kasbb_bank cap_w=9.64 cap_l=9.64 switch_w=2.5

.ends kasbb_stage1_rc
