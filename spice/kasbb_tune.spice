.subckt kasbb_tune charge latch en t0 t1 t2 t3 t4 t5 cmp vdd vss centring=0.9805

* replica strip length
* 1.205 um of body matches one head, and centring scales the whole replica resistance (83.1 kohm
* at 1.0)
* at 0.9805 tt decides code 25, where the filter reads 0.998 mhz, and the nine corner and
* temperature points read 0.997 to 1.008 mhz at their codes
.param strip_l = {centring*32.749-1.205}

* control buffers
* small inverters, with l = 0.25 on every logic pfet
* a 0.15 um pfet leaks 45 na/um at ff and 85 c
xn_charge_bar charge_bar charge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_charge_bar charge_bar charge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_en_bar en_bar en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_en_bar en_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver
* 100/0.25 pfet, ron 66 ohm at ss, under 0.1 % of the replica resistor
* l = 0.25 because a 0.15 um pfet of this width leaks 2.5 ua at ff and 85 c
xp_drive drive charge_bar vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* 12 um nfet, ron 63 ohm, holds the strip end at vss
xn_drive drive charge_bar vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica resistor
* eleven strips of the filter width, each 7.55 kohm with a 2.9 % head share, close to the
* 3.0 % by which heads move the filter corner once r1 and q are counted
xr_replica1 drive strip1 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica2 strip1 strip2 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica3 strip2 strip3 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica4 strip3 strip4 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica5 strip4 strip5 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica6 strip5 strip6 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica7 strip6 strip7 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica8 strip7 strip8 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica9 strip8 strip9 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica10 strip9 strip10 vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}
xr_replica11 strip10 replica vss sky130_fd_pr__res_high_po w=1.41 l={strip_l}

* replica capacitor
* a and b units and switches of the stage-1 c1 half, b fixed part on as in the 1 mhz range
* 55 a and 56 b fixed units against the filter's 57 and 57 absorb the strip, load and comparator
* input, and tilt the tuned corner up by about 0.3 % from the lowest codes to the highest, which
* keeps the crossed extremes 2 lsb or more from either end (codes 2 to 60)
* off switches and second switches leaked at most 4.2 na at ff and 85 c (code 0) with the previous
* bank's 4 % narrower switches, 0.03 % of the charging current at the threshold
xbank replica vss
+ t0 t1 t2 t3 t4 t5 t0_off t1_off t2_off t3_off t4_off t5_off
+ t0 t1 t2 t3 t4 t5 t0_off t1_off t2_off t3_off t4_off t5_off
+ vdd vss vss kasbb_bank a_w=6.93 a_l=6.93 b_w=7.27 b_l=7.27 switch_a=1.31 switch_b=1.43 fixed_a=55 fixed_b=56
* bottom plates, metal3 at 12 af/um2 under 118 a units of 50.1 um2 and 119 b units of 55.1 um2
cw_replica replica vss 150f

* second switch gates
* 2 um for bits 4 and 5, which drive 32 and 64 keep gates
xn_t0_off t0_off t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_t0_off t0_off t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t1_off t1_off t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_t1_off t1_off t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t2_off t2_off t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_t2_off t2_off t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t3_off t3_off t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_t3_off t3_off t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_t4_off t4_off t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t4_off t4_off t4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_t5_off t5_off t5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_t5_off t5_off t5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* discharge switch
* 4 um, ron near 200 ohm, empties 24 pf in 5 ns against the 250 ns wait
xn_discharge replica charge_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold divider
* 3 um strips, 0.35 mv sigma at the tap from body and heads, 16 ua while en is high
* switches of near equal ron hold the tap within 0.13 mv of vdd/2 at rest
* at the latch edge, with the replica crossing it, the tap sits 0.4 to 1.6 mv above vdd/2 over the
* corners, under a quarter of an lsb, which the centring takes in
xp_divider divider_top en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr_upper1 divider_top upper1 vss sky130_fd_pr__res_high_po w=3 l=125
xr_upper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=3 l=125
xr_upper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=3 l=125
xr_upper4 upper3 threshold vss sky130_fd_pr__res_high_po w=3 l=125
xr_lower1 threshold lower1 vss sky130_fd_pr__res_high_po w=3 l=125
xr_lower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=3 l=125
xr_lower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=3 l=125
xr_lower4 lower3 divider_bottom vss sky130_fd_pr__res_high_po w=3 l=125
xn_divider divider_bottom en vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 2 pf against kickback, 55 ns with the 27 kohm source, within 4 uv after the 0.75 us wait
xc_threshold vss threshold sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* comparator
xcomparator replica threshold latch en cmp vdd vss kasbb_tune_comparator

.ends kasbb_tune

.subckt kasbb_tune_comparator inp inn latch en cmp vdd vss

* clock buffers
* the second inverter drives the latch tail and four reset gates
xn_latch_bar latch_bar latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_latch_bar latch_bar latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_clock clock latch_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_clock clock latch_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamplifier
* 32/0.75 pair, 24 um2 for 0.97 mv sigma, in weak inversion for gain
xn_pre_p pre_n inp pre_source vss sky130_fd_pr__nfet_01v8 w=32 l=0.75 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn_pre_n pre_p inn pre_source vss sky130_fd_pr__nfet_01v8 w=32 l=0.75 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 25 kohm loads as two strips each, gain 9 at tt and 6.4 at ss
xr_load_p1 vdd load_p vss sky130_fd_pr__res_high_po w=1.41 l=53
xr_load_p2 load_p pre_p vss sky130_fd_pr__res_high_po w=1.41 l=53
xr_load_n1 vdd load_n vss sky130_fd_pr__res_high_po w=1.41 l=53
xr_load_n2 load_n pre_n vss sky130_fd_pr__res_high_po w=1.41 l=53
* resistor tail, since the pair source sits only 0.13 v above vss at ss
* 6 kohm and a 4 um en switch of 190 ohm, 39 ua at tt, 19 ua at ss and 63 ua at ff
xr_tail pre_source tail vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xn_tail tail en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative latch
* small tail, cross pairs at l = 0.3 and minimum reset switches, which decide within 3.2 ns at ss
xn_sa_tail sa_source clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/0.3 pair, 3.1 mv sigma, a third of a millivolt behind the preamplifier
xn_sa_p sa_drain_p pre_p sa_source vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_sa_n sa_drain_n pre_n sa_source vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_cross_p decide_n decide_p sa_drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cross_n decide_p decide_n sa_drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_cross_p decide_n decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_cross_n decide_p decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_reset_p decide_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_n decide_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_drain_p sa_drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset_drain_n sa_drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset
* minimum inverters, which load both latch outputs alike
xn_set set decide_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_set set decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_reset reset decide_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_reset reset decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sr latch
* two minimum nor gates, which hold the decision while the latch resets
xn_q1 held reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_q2 held held_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_q1 q_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_q2 held held_bar q_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_qb1 held_bar set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_qb2 held_bar held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_qb1 qb_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_qb2 held_bar held qb_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* 2 um inverter, which drives the logic input
xn_cmp cmp held_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_cmp cmp held_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kasbb_tune_comparator
