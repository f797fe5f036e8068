.subckt phase_sel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 cke cko vdd vss
* select decode
xps0 sel_bar0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xns0 sel_bar0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xps1 sel_bar1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xns1 sel_bar1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xps2 sel_bar2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xns2 sel_bar2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xwant0 sel_bar0 sel_bar1 sel_bar2 want0 vdd vss phase_sel_and3
xwant1 sel0 sel_bar1 sel_bar2 want1 vdd vss phase_sel_and3
xwant2 sel_bar0 sel1 sel_bar2 want2 vdd vss phase_sel_and3
xwant3 sel0 sel1 sel_bar2 want3 vdd vss phase_sel_and3
xwant4 sel_bar0 sel_bar1 sel2 want4 vdd vss phase_sel_and3
xwant5 sel0 sel_bar1 sel2 want5 vdd vss phase_sel_and3
xwant6 sel_bar0 sel1 sel2 want6 vdd vss phase_sel_and3
xwant7 sel0 sel1 sel2 want7 vdd vss phase_sel_and3

* tap pairs (k, k+4 mod 8) through two equal banks
xeven ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 want0 want1 want2 want3 want4 want5 want6 want7 cke vdd vss phase_sel_bank
xodd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 want4 want5 want6 want7 want0 want1 want2 want3 cko vdd vss phase_sel_bank
.ends phase_sel

.subckt phase_sel_bank ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 want0 want1 want2 want3 want4 want5 want6 want7 out vdd vss
* Taps 7 and 0 are neighbours in time, so the enables close the ring.
xtap0 ph0 want0 want1 enable_bar1 want7 enable_bar7 enable0 enable_bar0 gated_bar0 vdd vss phase_sel_tap
xtap1 ph1 want1 want2 enable_bar2 want0 enable_bar0 enable1 enable_bar1 gated_bar1 vdd vss phase_sel_tap
xtap2 ph2 want2 want3 enable_bar3 want1 enable_bar1 enable2 enable_bar2 gated_bar2 vdd vss phase_sel_tap
xtap3 ph3 want3 want4 enable_bar4 want2 enable_bar2 enable3 enable_bar3 gated_bar3 vdd vss phase_sel_tap
xtap4 ph4 want4 want5 enable_bar5 want3 enable_bar3 enable4 enable_bar4 gated_bar4 vdd vss phase_sel_tap
xtap5 ph5 want5 want6 enable_bar6 want4 enable_bar4 enable5 enable_bar5 gated_bar5 vdd vss phase_sel_tap
xtap6 ph6 want6 want7 enable_bar7 want5 enable_bar5 enable6 enable_bar6 gated_bar6 vdd vss phase_sel_tap
xtap7 ph7 want7 want0 enable_bar0 want6 enable_bar6 enable7 enable_bar7 gated_bar7 vdd vss phase_sel_tap

* or of the gated taps
* A tree of two-input gates, each input stack split in two with its inputs swapped, gives every tap
* the same gates at the same positions on its way to out, so the delay does not depend on the pair.
xpair0 gated_bar0 gated_bar1 pair0 vdd vss phase_sel_nand
xpair1 gated_bar2 gated_bar3 pair1 vdd vss phase_sel_nand
xpair2 gated_bar4 gated_bar5 pair2 vdd vss phase_sel_nand
xpair3 gated_bar6 gated_bar7 pair3 vdd vss phase_sel_nand
xquad0 pair0 pair1 quad_bar0 vdd vss phase_sel_nor
xquad1 pair2 pair3 quad_bar1 vdd vss phase_sel_nor
xout quad_bar0 quad_bar1 out vdd vss phase_sel_driver
cw_pair0 pair0 vss 0.5f $ wire load, estimated: 5 um of met1 between two taps
cw_pair1 pair1 vss 0.5f $ wire load, estimated: 5 um of met1 between two taps
cw_pair2 pair2 vss 0.5f $ wire load, estimated: 5 um of met1 between two taps
cw_pair3 pair3 vss 0.5f $ wire load, estimated: 5 um of met1 between two taps
cw_quad0 quad_bar0 vss 1f $ wire load, estimated: 10 um of met1 across four taps
cw_quad1 quad_bar1 vss 1f $ wire load, estimated: 10 um of met1 across four taps
.ends phase_sel_bank

.subckt phase_sel_tap ph want want_up enable_bar_up want_down enable_bar_down enable enable_bar gated_bar vdd vss
* next enable
* The enable stays set while a wanted neighbour is not yet enabled, so a pair change
* always passes through both taps together and never through none.
xn1 next_bar want vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xn2 next_bar enable x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xn3 x want_up y_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xn4 y_up enable_bar_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xn5 x want_down y_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xn6 y_down enable_bar_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xp1 u want vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xp2 next_bar enable u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xp3 v want_up u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xp4 v enable_bar_up u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xp5 next_bar want_down v vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xp6 next_bar enable_bar_down v vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* enable register, loads on the falling edge of its own tap
xregister ph next_bar enable enable_bar vdd vss phase_sel_register

* gate
xpg1 gated_bar ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, tap side
xpg2 gated_bar enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static side
xng1 gated_bar ph g vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two; tap on the output side for speed
xng2 g enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
.ends phase_sel_tap

.subckt phase_sel_nand a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, carries the rising tap edge
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, carries the rising tap edge
xna1 out a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, a on top
xnb1 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, a on top
xnb2 out b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, b on top
xna2 n2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, b on top
.ends phase_sel_nand

.subckt phase_sel_nor a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum, carries the rising tap edge
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum, carries the rising tap edge
xpa1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stack, a on top
xpb1 out b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stack, a on top
xpb2 p2 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stack, b on top
xpa2 out a p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stack, b on top
.ends phase_sel_nor

.subckt phase_sel_driver a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the delay line input and 20 um of wire
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the delay line input and 20 um of wire
xna1 out a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, a on top
xnb1 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, a on top
xnb2 out b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, b on top
xna2 n2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split stack, minimum, b on top
.ends phase_sel_driver

.subckt phase_sel_register clock data_bar q q_bar vdd vss
xpk clock_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock inverter, minimum
xnk clock_bar clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverter, minimum
* master, open while the tap is high
xpm1 m1 data_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, minimum
xpm2 master clock_bar m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, minimum
xnm2 master clock m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum
xnm1 m2 data_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum
* slave, open while the tap is low, held static while it is high
xps1 s1 master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, minimum
xps2 q_bar clock s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter, minimum
xns2 q_bar clock_bar s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum
xns1 s2 master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter, minimum
xpq q q_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnq q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xph1 h1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xph2 q_bar clock_bar h1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnh2 q_bar clock h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnh1 h2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends phase_sel_register

.subckt phase_sel_and3 a b c out vdd vss
xpa out_bar a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xpb out_bar b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xpc out_bar c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xna out_bar a na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnb na b nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnc nb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpo out out_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xno out out_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends phase_sel_and3
