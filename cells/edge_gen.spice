.subckt edge_pulse clock pulse sample vdd vss
* pulse width from three inverters
xpd1 late1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xnd1 late1 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xpd2 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xnd2 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xpd3 late_b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xnd3 late_b late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage

* clock and not late
xpa pulse_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up, drives the doubled output inverter
xpb pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xna pulse_b clock stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock on the outer input sets the leading edge
xnb stack late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of twice the inverter width
xpo pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ring's reset drivers, a drop gate and the route; at half this width the pulse peaked at 0.83 V
xno pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ring's reset drivers, a drop gate and the route

* sample clock, a copy of the leading edge
xsa sample_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xpa
xsb sample_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held off, copy of xpb
xsna sample_b clock sample_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xna
xsnb sample_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held on, copy of xnb
xso sample_c sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ smaller than xpo, so the sample comes after the forced edge of stage 0
xsno sample_c sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smaller than xno, as xso
* Two slow inverters delay the sample so that the flag reads 1 below a free half period of about 850 ps, the
* clock's 800 ps plus the kept band's largest drift over the supply range. At a length of 0.28 um it turned below
* 832 ps at ff_hot, and at 0.4 um between 880 and 943 ps there, next to band 0's 883 ps with the higher iref.
xdelay1p sample_d sample_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xdelay1n sample_d sample_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xdelay2p sample sample_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xdelay2n sample sample_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
.ends edge_pulse

.subckt edge_flop data clock data_b vdd vss
xp1 hold data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, series pmos pair
xp2 first clock hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, series pmos pair
xn1 first data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input stage
xp3 second clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xn2 second first stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate
xn3 stack2 clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate
xp4 data_b second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stage
xn4 data_b clock stack3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stage
xn5 stack3 second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output stage
.ends edge_flop

.subckt edge_gen ckp ckn dummy0 dummy4 rst_r rst_f lag vdd vss
xrise ckp rst_r sample_r vdd vss edge_pulse
xfall ckn rst_f sample_f vdd vss edge_pulse
cw_rise rst_r vss 8f $ wire load, estimated: 60 um of met1 to the ring's reset gates
cw_fall rst_f vss 8f $ wire load, estimated: 60 um of met1 to the ring's reset gates

* lag flops
xflopr dummy0 sample_r early_r_b vdd vss edge_flop
xflopf dummy4 sample_f early_f_b vdd vss edge_flop

* lag when either half ran early
xlp1 lag early_r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static output to the logic
xlp2 lag early_f_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static output to the logic
xln1 lag early_r_b lag_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static output to the logic
xln2 lag_stack early_f_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static output to the logic
cw_lag lag vss 10f $ wire load, estimated: 80 um of met1 to the logic
.ends edge_gen
