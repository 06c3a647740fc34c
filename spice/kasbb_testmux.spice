.subckt kasbb_testmux inp inn xinp xinn s1p s1n s2p s2n testp testn short obs1 obs2 vdd vss

* control drivers
* equal drivers on series and replica gates keep their ron alike
xn_short_bar short_bar short vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_short_bar short_bar short vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_short_on short_on short_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_short_on short_on short_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small inverters, the observe gates switch within 1 ns at slow
xn_obs1_bar obs1_bar obs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_obs1_bar obs1_bar obs1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_obs1_on obs1_on obs1_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_obs1_on obs1_on obs1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_obs2_bar obs2_bar obs2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_obs2_bar obs2_bar obs2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_obs2_on obs2_on obs2_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_obs2_on obs2_on obs2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* series switches
* at 0.3 vdd only the nfet conducts, 40 um for ron near 45 ohm at ss
xn_series_p inp short_bar xinp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet stays off at 0.3 vdd, kept small
xp_series_p inp short_on xinp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_series_n inn short_bar xinn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp_series_n inn short_on xinn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input short
* copies of the series switch, so ron tracks over corners
xn_short_p xinp short_on replica_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp_short_p xinp short_bar replica_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_short_n xinn short_on replica_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp_short_n xinn short_bar replica_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 ohm as ten 500 ohm strips, since one 1.41 um head alone is 220 ohm
xr_short_p replica_p junction vss sky130_fd_pr__res_high_po w=1.41 l=0.96 mult=10 m=10
xr_short_n replica_n junction vss sky130_fd_pr__res_high_po w=1.41 l=0.96 mult=10 m=10

* observe paths
* 2 kohm isolation, 2.85 um wide so head and body mismatch stay near 10 ohm
xr_obs1_p s1p isolated1_p vss sky130_fd_pr__res_high_po w=2.85 l=15.3
xr_obs1_n s1n isolated1_n vss sky130_fd_pr__res_high_po w=2.85 l=15.3
xr_obs2_p s2p isolated2_p vss sky130_fd_pr__res_high_po w=2.85 l=15.3
xr_obs2_n s2n isolated2_n vss sky130_fd_pr__res_high_po w=2.85 l=15.3
* the tester draws 0.5 ua through each path, so ron mismatch shows as offset
* 16 um nfets keep ron small and its mismatch to a few ohm
xn_obs1_p isolated1_p obs1_on testp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xp_obs1_p isolated1_p obs1_bar testp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_obs1_n isolated1_n obs1_on testn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xp_obs1_n isolated1_n obs1_bar testn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_obs2_p isolated2_p obs2_on testp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xp_obs2_p isolated2_p obs2_bar testp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_obs2_n isolated2_n obs2_on testn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xp_obs2_n isolated2_n obs2_bar testn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
