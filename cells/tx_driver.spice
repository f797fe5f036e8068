.subckt tx_driver d pad vdd vddq vss
* pull-up gate, two stages
xup_first_p up_b d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fan-out of about 7 into the second stage
xup_first_n up_b d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fan-out of about 7 into the second stage
xup_second_p gate_up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ fan-out of about 3 into the large pull-up gate
xup_second_n gate_up up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ fan-out of about 3 into the large pull-up gate

* pull-down gate, three stages
xdown_first_p down_a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed to a fast fall, so the pull-down lets go early
xdown_first_n down_a d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed to a fast fall, so the pull-down lets go early
xdown_second_p down_b down_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=3 $ skewed to a fast rise, so the pull-down lets go early
xdown_second_n down_b down_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed to a fast rise, so the pull-down lets go early
xdown_third_p gate_down down_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ pad falls as fast as it rises within about 10 ps
xdown_third_n gate_down down_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ skewed to a fast fall, so the pull-down lets go early

* output stage
xpull_up vddq gate_up inner vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ low threshold, so it turns on as early as the pull-down with its source at 0.4 V
xpull_down inner gate_down vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 $ about 8 ohm, a sixth of the 50 ohm
xseries inner pad sky130_fd_pr__res_generic_po w=4 l=3.1 r=4.2 $ most of the 50 ohm in poly, so the driver tracks rx_term over corners
cw_gate_up gate_up vss 8f $ wire load, estimated: 60 um of met1 along the pull-up fingers
cw_gate_down gate_down vss 6f $ wire load, estimated: 45 um of met1 along the pull-down fingers
cw_inner inner vss 6f $ wire load, estimated: 40 um of met2 from both stacks to the resistor
.ends tx_driver
