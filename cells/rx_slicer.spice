.subckt rx_slicer in ref ck q qb vdd vss
* clock inversion
xclock_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balanced rise against the 4 um pull-down
xclock_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the tail and four resets within the 30 ps input edge

* strongarm, evaluates while ckb is low
xtail tail ckb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ sets the evaluation current, twice the input pair's width of one side
xinput drain_in in tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input pair, 12 um for 4.4 mV of threshold mismatch, at minimum length for speed; more area kicks the reference harder
xreference drain_ref ref tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the input device
xcross_p_in out_in out_ref drain_in vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ regenerative pair, whose mismatch reaches the input at about one, 24 um for 3.1 mV; a longer device slows the 2 mV decision
xcross_p_ref out_ref out_in drain_ref vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches its partner
xcross_n_in out_in out_ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ regenerative pull-down, half the pmos width, its mismatch reaches the input at about a third
xcross_n_ref out_ref out_in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches its partner

* reset to ground while ck is low
xreset_drain_in drain_in ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the larger drain node within the low half period
xreset_drain_ref drain_ref ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its partner
xreset_out_in out_in ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the larger output node within the low half period
xreset_out_ref out_ref ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its partner

* output inverters give the strongarm a load that does not depend on the last decision
xset_p set_b out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced rise
xset_n set_b out_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, so the strongarm nodes stay light
xclear_p clear_b out_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the set inverter
xclear_n clear_b out_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the set inverter

* nand latch, q = nand(set_b, qb)
xq_up_set q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xq_up_hold q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xq_down_set q set_b q_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, drives the demux inputs and the wire
xq_down_hold q_mid qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down
* qb = nand(clear_b, q)
xqb_up_clear qb clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the q side so both decisions are equally fast
xqb_up_hold qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the q side
xqb_down_clear qb clear_b qb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the q side
xqb_down_hold qb_mid q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the q side

cw_out_in out_in vss 2f $ wire load, estimated: 15 um of met1 along the wider pairs
cw_out_ref out_ref vss 2f $ wire load, estimated: 15 um of met1 along the wider pairs
cw_tail tail vss 2f $ wire load, estimated: 15 um of met1 across the input pair
.ends rx_slicer
