.subckt kasbb_ota inp inn outp outn sensep sensen vcm ib vdd vss

* local bias, 5 ua per 5 um of w at l=0.5
* 10/0.5 diode keeps ib at 0.43 v at slow, above the kasbb_bias sink
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=4 as=2 pd=21.6 ps=10.8

* input pair
* tail of 24 units gives about 100 ua with only 0.2 v across it at slow
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126 ps=147
* l=0.2 keeps vsg at 0.93 v at slow, 128 um2 a side for 0.73 mv of offset
xm1 c1 inp tail tail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=32 ad=92.8 as=98.6 pd=658.6 ps=699.8
xm2 c2 inn tail tail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=32 ad=92.8 as=98.6 pd=658.6 ps=699.8

* cascode, gate on vss
* its vsg holds the pair drain 0.25 v below the common source at every corner,
* and its gain lifts the short pair's output resistance tenfold for 60 dB at fast
xm1c x1 vss c1 c1 sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127
xm2c x2 vss c2 c2 sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127

* first stage loads, set by the cmfb alone
* 50 um2 at 0.5 v overdrive, gm3/gm1 of 0.26, because their flicker noise dominates.
* low vt puts cmg 0.11 v lower, which the cmfb pair needs for its vds at ff, 85 c, 1.62 v
* two fingers each, drawn abba
xm3 x1 cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=2 ad=4 as=2 pd=21.6 ps=10.8
xm4 x2 cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=2 ad=4 as=2 pd=21.6 ps=10.8

* bleed, 2 ua into each first stage output
* it pulls x1 and x2 up whenever the loads are off, so the cmfb leaves either rail.
* 19 kohm of degeneration cuts its mismatch share of the input offset from 0.41 to 0.11 mv
xm5a x1 ib bleed1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm5b x2 ib bleed2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xr5a vdd bleed1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr5b vdd bleed2 vss sky130_fd_pr__res_high_po w=0.35 l=20

* second stage, 250 ua a side
* 40/0.5 gives 2.8 ms at 0.13 v of vdsat, so the output reaches 0.24 v at slow
xm6 outp x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
xm7 outn x2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
* 50 units of the bias mirror
xm8 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=25 ad=34.8 as=37.7 pd=270 ps=290
xm9 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=25 ad=34.8 as=37.7 pd=270 ps=290

* miller compensation, 2.45 pf a side
* 1.1 kohm, about three times 1/gm6, puts the zero in the left half plane
* two plates a side, since the drawn mim plate stops at 30 um
xcc1a z1 outp sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xcc1b z1 outp sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xcc2a z2 outn sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xcc2b z2 outn sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xrz1 x1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrz2 x2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=4

* common-mode sense
* 270 kohm each, bridged by 0.5 pf so the error amplifier's gate pole drops out.
* drawn as nine 30 um strips in series, whose heads add about 5 %
xrs1a sensep sense1_1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1b sense1_1 sense1_2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1c sense1_2 sense1_3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1d sense1_3 sense1_4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1e sense1_4 sense1_5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1f sense1_5 sense1_6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1g sense1_6 sense1_7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1h sense1_7 sense1_8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs1i sense1_8 cms vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2a sensen sense2_1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2b sense2_1 sense2_2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2c sense2_2 sense2_3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2d sense2_3 sense2_4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2e sense2_4 sense2_5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2f sense2_5 sense2_6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2g sense2_6 sense2_7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2h sense2_7 sense2_8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrs2i sense2_8 cms vss sky130_fd_pr__res_high_po w=0.35 l=30
xcs1 sensep cms sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcs2 sensen cms sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error amplifier, 120 ua tail
* the diode carries more than the loads, so its pole sits well above the cm crossover
xme tailc ib vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126 ps=147
* well on vdd, so body effect lifts tailc above cmg (0.92 v at ff, 85 c, 1.62 v).
* 360/0.18 lowers vsg again for the tail at sf, -40 c
xmea cmg cms tailc vdd sky130_fd_pr__pfet_01v8 w=360 l=0.18 nf=24 ad=52.2 as=56.55 pd=383 ps=414
xmeb cmr vcm tailc vdd sky130_fd_pr__pfet_01v8 w=360 l=0.18 nf=24 ad=52.2 as=56.55 pd=383 ps=414
* end dummies of the pair row, held off by the well's vdd on their gates
xmed tailc vdd tailc vdd sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=2 ad=4.35 as=8.7 pd=31.2 ps=62.4
* w=9.45 balances the pair with the loads at 52 ua, so the output common mode lands on vcm
* two fingers each, drawn abba like the loads
xmda cmg cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=9.45 l=5 nf=2 ad=3.78 as=1.89 pd=20.5 ps=10.25
xmdb cmr cmr vss vss sky130_fd_pr__nfet_01v8_lvt w=9.45 l=5 nf=2 ad=3.78 as=1.89 pd=20.5 ps=10.25

.ends kasbb_ota
