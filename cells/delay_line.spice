.subckt delay_line cke_in cko_in code0 code1 code2 code3 code4 code5 cke cko vdd vss
* code inversion shared by both paths
xp0 code_bar0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn0 code_bar0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xp1 code_bar1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn1 code_bar1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xp2 code_bar2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn2 code_bar2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xp3 code_bar3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn3 code_bar3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xp4 code_bar4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn4 code_bar4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter
xp5 code_bar5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum inverter
xn5 code_bar5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum inverter

* matched paths
xeven cke_in cke code_bar0 code_bar1 code_bar2 code_bar3 code_bar4 code_bar5 vdd vss delay_line_path
xodd cko_in cko code_bar0 code_bar1 code_bar2 code_bar3 code_bar4 code_bar5 vdd vss delay_line_path
.ends delay_line

.subckt delay_line_path in out code_bar0 code_bar1 code_bar2 code_bar3 code_bar4 code_bar5 vdd vss
* Each path drives its own code nets because the load gates return channel charge into them at every edge.
* Shared nets would let one path's edges move the other's delay.
xp0 load0 code_bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds 6 load units at vdd
xn0 load0 code_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds 6 load units at vss
xp1 load1 code_bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds 12 load units at vdd
xn1 load1 code_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds 12 load units at vss
xp2 load2 code_bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds 24 load units at vdd
xn2 load2 code_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds 24 load units at vss
xp3 load3 code_bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ holds 48 load units at vdd
xn3 load3 code_bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds 48 load units at vss
xp4 load4 code_bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds 96 load units at vdd
xn4 load4 code_bar4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds 96 load units at vss
xp5 load5 code_bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds 192 load units at vdd
xn5 load5 code_bar5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds 192 load units at vss

* six loaded stages
xs1 in n1 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage
xs2 n1 n2 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage
xs3 n2 n3 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage
xs4 n3 n4 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage
xs5 n4 n5 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage
xs6 n5 n6 load0 load1 load2 load3 load4 load5 vdd vss delay_line_stage

* output buffer
xpb1 b1 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input to keep the last stage like the others
xnb1 b1 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input to keep the last stage like the others
xpb2 out b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slicer clock and divider, about 25 fF, in 60 ps
xnb2 out b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slicer clock and divider, about 25 fF, in 60 ps
.ends delay_line_path

.subckt delay_line_stage in out load0 load1 load2 load3 load4 load5 vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the nmos for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sets about 2 ps per load unit per stage
* A load gate adds its channel only when its source and drain sit at vdd (bit set).
* At vss the channel cannot invert, which leaves the overlap and a depleted well.
xl0 load0 out load0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ one load unit, the smallest gate
xl1 load1 out load1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ binary weight from whole units
xl2 load2 out load2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ binary weight from whole units
xl3 load3 out load3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ binary weight from whole units
xl4 load4 out load4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ binary weight from whole units
xl5 load5 out load5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ binary weight from whole units
cw_out out vss 1f $ wire load, estimated: 10 um of met1 to the next stage
.ends delay_line_stage
