.subckt rx_ladder code0 code1 code2 code3 code4 ref vdd vddq vss
* code complements
xcode0b_p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select, minimum
xcode0b_n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static select, minimum
xcode1b_p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xcode1b_n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
xcode2b_p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xcode2b_n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
xcode3b_p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xcode3b_n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
xcode4b_p code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
xcode4b_n code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0

* ladder on vddq, 1/140 of vddq a step, with the midpoint of taps 15 and 16 at 0.185 of vddq, half the received swing
xbottom vss tap0 sky130_fd_pr__res_generic_po w=4 l=12.7 r=4.2 $ sets taps 15 and 16 either side of 0.185 of vddq, two heads of 2.1 ohm
xunit0 tap0 tap1 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ one step of 3.2 mV at 0.45 V, 4 um wide for matching and a low source impedance
xunit1 tap1 tap2 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit2 tap2 tap3 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit3 tap3 tap4 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit4 tap4 tap5 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit5 tap5 tap6 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit6 tap6 tap7 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit7 tap7 tap8 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit8 tap8 tap9 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit9 tap9 tap10 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit10 tap10 tap11 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit11 tap11 tap12 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit12 tap12 tap13 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit13 tap13 tap14 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit14 tap14 tap15 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit15 tap15 tap16 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit16 tap16 tap17 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit17 tap17 tap18 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit18 tap18 tap19 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit19 tap19 tap20 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit20 tap20 tap21 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit21 tap21 tap22 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit22 tap22 tap23 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit23 tap23 tap24 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit24 tap24 tap25 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit25 tap25 tap26 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit26 tap26 tap27 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit27 tap27 tap28 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit28 tap28 tap29 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit29 tap29 tap30 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xunit30 tap30 tap31 sky130_fd_pr__res_generic_po w=4 l=0.9 r=4.2 $ as unit 0
xtop tap31 vddq sky130_fd_pr__res_generic_po w=4 l=122.8 r=4.2 $ sets the ladder current and the step

* selector tree, nmos only because the taps sit below 0.15 V where a pmos never conducts
xpair0_low pair0 code0b tap0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um, so a full-scale code change settles within two words at ss_hot
xpair0_high pair0 code0 tap1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair1_low pair1 code0b tap2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair1_high pair1 code0 tap3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair2_low pair2 code0b tap4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair2_high pair2 code0 tap5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair3_low pair3 code0b tap6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair3_high pair3 code0 tap7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair4_low pair4 code0b tap8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair4_high pair4 code0 tap9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair5_low pair5 code0b tap10 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair5_high pair5 code0 tap11 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair6_low pair6 code0b tap12 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair6_high pair6 code0 tap13 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair7_low pair7 code0b tap14 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair7_high pair7 code0 tap15 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair8_low pair8 code0b tap16 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair8_high pair8 code0 tap17 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair9_low pair9 code0b tap18 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair9_high pair9 code0 tap19 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair10_low pair10 code0b tap20 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair10_high pair10 code0 tap21 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair11_low pair11 code0b tap22 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair11_high pair11 code0 tap23 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair12_low pair12 code0b tap24 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair12_high pair12 code0 tap25 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair13_low pair13 code0b tap26 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair13_high pair13 code0 tap27 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair14_low pair14 code0b tap28 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair14_high pair14 code0 tap29 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair15_low pair15 code0b tap30 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xpair15_high pair15 code0 tap31 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad0_low quad0 code1b pair0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad0_high quad0 code1 pair1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad1_low quad1 code1b pair2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad1_high quad1 code1 pair3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad2_low quad2 code1b pair4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad2_high quad2 code1 pair5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad3_low quad3 code1b pair6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad3_high quad3 code1 pair7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad4_low quad4 code1b pair8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad4_high quad4 code1 pair9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad5_low quad5 code1b pair10 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad5_high quad5 code1 pair11 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad6_low quad6 code1b pair12 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad6_high quad6 code1 pair13 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad7_low quad7 code1b pair14 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xquad7_high quad7 code1 pair15 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet0_low octet0 code2b quad0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet0_high octet0 code2 quad1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet1_low octet1 code2b quad2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet1_high octet1 code2 quad3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet2_low octet2 code2b quad4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet2_high octet2 code2 quad5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet3_low octet3 code2b quad6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xoctet3_high octet3 code2 quad7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xhalf0_low half0 code3b octet0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xhalf0_high half0 code3 octet1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xhalf1_low half1 code3b octet2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xhalf1_high half1 code3 octet3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xref_low ref code4b half0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch
xref_high ref code4 half1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the first switch

* decoupling against slicer kickback
xdecouple ref vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF against the kick of each decision, small enough to settle within two words
cw_ref ref vss 5f $ wire load, estimated: 50 um of met2 to the slicer
.ends rx_ladder
