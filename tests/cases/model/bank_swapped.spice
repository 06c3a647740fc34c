.subckt kasbb_stage1_rc inp inn sb sa outp outn
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss

xr1a inp xa vss sky130_fd_pr__res_high_po w=1.41 l=11.45
xr1b inn xb vss sky130_fd_pr__res_high_po w=1.41 l=11.45

xc1b xb xa
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed bfixed_off
+ vss kasbb_bank a_w=6.79 a_l=6.79 b_w=7.07 b_l=7.07 switch_a=1.26 switch_b=1.36

* the b fixed part's two gates are swapped in the second bank
xc1a xa xb
+ a0 a1 a2 a3 a4 a5 a0_off a1_off a2_off a3_off a4_off a5_off
+ b0 b1 b2 b3 b4 b5 b0_off b1_off b2_off b3_off b4_off b5_off
+ bfixed_off bfixed
+ vss kasbb_bank a_w=6.79 a_l=6.79 b_w=7.07 b_l=7.07 switch_a=1.26 switch_b=1.36

.ends kasbb_stage1_rc
