.subckt delay_line cke_in cko_in code0 code1 code2 code3 code4 code5 cke cko iref vdd vss
* bias from the ring's reference
* The sinks are starved from a copy of the ring's reference current less a copy of the ring's supply sink.
* The sink's share rises with vdd, so the line slows as vdd rises and takes back part of the rest of the
* clock path's speed-up, most at the slow corners where the sink is below its cap.
xmirror biasp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units against the ring's seven-unit diode, 8/7 of the reference less the ring's sink
xdiodep biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit against six in xcopyp
xcopyp biasn biasp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six units, so the nmos diode runs stiff against the sinks' kickback
xdioden biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six units against nine in each stage sink, so a sink carries 1.5 times the diode current
xhold biasn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf keeps biasn within a few mV of its operating point while the stages switch
xdecoupp vdd biasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitance of about 150 fF holds biasp against the sense copy's steps
xdecoupn vss biasn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitance of about 150 fF, with xhold

* copy of the ring's supply sink
* Each device repeats its twin in the ring, so the sense current here follows the one taken out of iref.
xlimitref limitp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring's xlimitref
xlimitdiode limitp limitp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the ring's xlimitdiode
xlimit limit limitp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the ring's xlimit
xsense sense vss limit vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring's xsense
xsensediode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring's xsensediode
xsensecopy share sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy of the sense current
xsharediode share share vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units against four in xinject
xinject biasp share vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the whole sense current into biasp, so the diode carries that much less

* matched paths
xeven cke_in cke code0 code1 code2 code3 code4 code5 biasn vdd vss delay_line_path
xodd cko_in cko code0 code1 code2 code3 code4 code5 biasn vdd vss delay_line_path
.ends delay_line

.subckt delay_line_path in out code0 code1 code2 code3 code4 code5 biasn vdd vss
* Each path drives its own load nets because the load gates return channel charge into them at every edge.
* Shared nets would let one path's edges move the other's delay.
xp0 load0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 2 load gates at vdd
xn0 load0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds 2 load gates at vss
xp1 load1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 4 load gates at vdd
xn1 load1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds 4 load gates at vss
xp2 load2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 8 load gates at vdd
xn2 load2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds 8 load gates at vss
xp3 load3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ holds 16 load gates at vdd
xn3 load3 code3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 16 load gates at vss
xp4 load4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ holds 32 load gates at vdd
xn4 load4 code4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 32 load gates at vss
xp5 load5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ holds 64 load gates at vdd
xn5 load5 code5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds 64 load gates at vss

* twelve stages
* Only the falling edge of a stage is starved, and a stage falls on every other input edge, so each edge of
* the clock crosses six starved falls. Each bit's gates sit half on odd and half on even stages, and both
* halves are binary, so the rising and the falling delay step alike. Bit 0 has its two gates on stages 5 and 6.
* Twelve stages keep each starved fall within the half period at code 63. Eight stages with the same
* span lost the pulse at ss_cold from code 47 up, each fall too slow to finish before the next edge. Gates
* of 0.42 by 0.65 um give codes of about 16 ps at ss_cold.
xs1 in ramp1 biasn vdd vss delay_line_stage
xl2_1 load2 ramp1 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_1 load3 ramp1 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_1 load4 ramp1 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 4's 32 gates
xl5_1 load5 ramp1 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 6 of bit 5's 64 gates
xs2 ramp1 ramp2 biasn vdd vss delay_line_stage
xl2_2 load2 ramp2 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_2 load3 ramp2 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_2 load4 ramp2 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 4's 32 gates
xl5_2 load5 ramp2 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 6 of bit 5's 64 gates
xs3 ramp2 ramp3 biasn vdd vss delay_line_stage
xl2_3 load2 ramp3 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_3 load3 ramp3 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_3 load4 ramp3 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 4's 32 gates
xl5_3 load5 ramp3 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 6 of bit 5's 64 gates
xs4 ramp3 ramp4 biasn vdd vss delay_line_stage
xl2_4 load2 ramp4 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_4 load3 ramp4 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_4 load4 ramp4 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 4's 32 gates
xl5_4 load5 ramp4 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ 6 of bit 5's 64 gates
xs5 ramp4 ramp5 biasn vdd vss delay_line_stage
xl0_5 load0 ramp5 load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 0's 2 gates
xl2_5 load2 ramp5 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_5 load3 ramp5 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_5 load4 ramp5 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_5 load5 ramp5 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs6 ramp5 ramp6 biasn vdd vss delay_line_stage
xl0_6 load0 ramp6 load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 0's 2 gates
xl2_6 load2 ramp6 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_6 load3 ramp6 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_6 load4 ramp6 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_6 load5 ramp6 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs7 ramp6 ramp7 biasn vdd vss delay_line_stage
xl2_7 load2 ramp7 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_7 load3 ramp7 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_7 load4 ramp7 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_7 load5 ramp7 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs8 ramp7 ramp8 biasn vdd vss delay_line_stage
xl2_8 load2 ramp8 load2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 2's 8 gates
xl3_8 load3 ramp8 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 3's 16 gates
xl4_8 load4 ramp8 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_8 load5 ramp8 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs9 ramp8 ramp9 biasn vdd vss delay_line_stage
xl1_9 load1 ramp9 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 1's 4 gates
xl3_9 load3 ramp9 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 3's 16 gates
xl4_9 load4 ramp9 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_9 load5 ramp9 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs10 ramp9 ramp10 biasn vdd vss delay_line_stage
xl1_10 load1 ramp10 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 1's 4 gates
xl3_10 load3 ramp10 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 3's 16 gates
xl4_10 load4 ramp10 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_10 load5 ramp10 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs11 ramp10 ramp11 biasn vdd vss delay_line_stage
xl1_11 load1 ramp11 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 1's 4 gates
xl3_11 load3 ramp11 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 3's 16 gates
xl4_11 load4 ramp11 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_11 load5 ramp11 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates
xs12 ramp11 ramp12 biasn vdd vss delay_line_stage
xl1_12 load1 ramp12 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ 1 of bit 1's 4 gates
xl3_12 load3 ramp12 load3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 of bit 3's 16 gates
xl4_12 load4 ramp12 load4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 3 of bit 4's 32 gates
xl5_12 load5 ramp12 load5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ 5 of bit 5's 64 gates

* output buffer
xpb1 sharp ramp12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times minimum, a fast edge from the last stage
xnb1 sharp ramp12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times minimum, a fast edge from the last stage
xpb2 out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ slicer clock and divider, about 25 fF, wide so its CMOS edge adds little drift
xnb2 out sharp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slicer clock and divider, about 25 fF, wide so its CMOS edge adds little drift
.ends delay_line_path

.subckt delay_line_stage in out biasn vdd vss
* A load gate adds its channel only when its source and drain sit at vss (bit set) and the stage node is
* above a threshold, which holds through the starved fall down to where the next stage's pmos turns on.
* At vdd the channel cannot invert, which leaves the overlap.
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ unstarved pull-up, fast against the stage's load so the rise adds little delay
xn out in rail vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ well above the starved current so the sink sets the fall
xsink rail biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nine units against the six of the bias diode, about 150 uA, long for output resistance
cw_out out vss 1f $ wire load, estimated: 10 um of met1 to the next stage
.ends delay_line_stage
