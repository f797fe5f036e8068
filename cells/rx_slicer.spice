.subckt rx_slicer in ref ck q qb vdd vss
* clock inversion
xclock_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced rise against the 2 um pull-down
xclock_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four resets within the 30 ps input edge

* strongarm, evaluates while ckb is low
xtail tail ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the evaluation current, twice the input pair's width of one side
xinput drain_in in tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, wide for gain at 2 mV and for matching
xreference drain_ref ref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the input device
xcross_p_in out_in out_ref drain_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regenerative pair, as wide as the input pair for a fast rise of both outputs
xcross_p_ref out_ref out_in drain_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its partner
xcross_n_in out_in out_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pull-down, wide for a fast decision at 2 mV
xcross_n_ref out_ref out_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its partner

* reset to ground while ck is low
xreset_drain_in drain_in ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the node within the low half period
xreset_drain_ref drain_ref ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches its partner
xreset_out_in out_in ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the node within the low half period
xreset_out_ref out_ref ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches its partner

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

cw_out_in out_in vss 1f $ wire load, estimated: 5 um of met1
cw_out_ref out_ref vss 1f $ wire load, estimated: 5 um of met1
cw_tail tail vss 1f $ wire load, estimated: 5 um of met1 across the input pair
.ends rx_slicer
