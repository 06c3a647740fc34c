.subckt kasbb_ota inp inn outp outn sensep sensen vcm ib vdd vss

* local bias, 5 ua per w=5 unit
* w/l 10/0.5 diode keeps ib near 0.43 v at slow, above the kasbb_bias sink
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* input pair
* l=0.2 leaves the tail 0.2 v at slow with the gates at 0.486 v
* 128 um2 a side for 0.73 mV of pair offset, weak inversion at 50 ua
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126 ps=147
xm1 c1 inp tail tail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=32 ad=92.8 as=98.6 pd=658.6 ps=699.8
xm2 c2 inn tail tail sky130_fd_pr__pfet_01v8 w=640 l=0.2 nf=32 ad=92.8 as=98.6 pd=658.6 ps=699.8

* cascode, gate on vss
* its vsg holds the pair drain about 0.25 v below the common source at every corner
* and its gain lifts the short pair's output resistance tenfold for 60 dB at fast
xm1c x1 vss c1 c1 sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127
xm2c x2 vss c2 c2 sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127

* first stage loads, set by the cmfb alone
* 36 um2 each, gm3/gm1 near 0.4
xm3 x1 cmg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm4 x2 cmg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* bleed, 5 ua into each first stage output
* pulls x1 and x2 up whenever the loads turn off, so the cmfb leaves either rail
xm5a x1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm5b x2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* second stage, 250 ua a side
xm6 outp x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
xm7 outn x2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
xm8 outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=25 ad=34.8 as=37.7 pd=270 ps=290
xm9 outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=25 ad=34.8 as=37.7 pd=270 ps=290

* miller compensation
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrz1 x1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrz2 x2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=4

* common-mode sense
* 250 kohm each, bridged by 0.5 pf so the error amplifier gate pole drops out
xrs1 sensep cms vss sky130_fd_pr__res_high_po w=0.35 l=270
xrs2 sensen cms vss sky130_fd_pr__res_high_po w=0.35 l=270
xcs1 sensep cms sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcs2 sensen cms sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error amplifier, 80 ua tail
* short wide pair for the same headroom reason as the input pair
* its sense-side diode mirrors 4:3 into the loads, so the diode pole stays well above the cm crossover
xme tailc ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=85 ps=106
xmea cmg cms tailc tailc sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8 ad=11.6 as=14.5 pd=85 ps=106
xmeb cmr vcm tailc tailc sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8 ad=11.6 as=14.5 pd=85 ps=106
xmda cmg cmg vss vss sky130_fd_pr__nfet_01v8 w=6.05 l=5 nf=1 ad=1.75 as=1.75 pd=12.7 ps=12.7
xmdb cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=6.05 l=5 nf=1 ad=1.75 as=1.75 pd=12.7 ps=12.7

.ends kasbb_ota
