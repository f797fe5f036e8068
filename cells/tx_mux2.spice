.subckt tx_mux2 d0 d1 ck ckb q vdd vss
* latch on d1, open while ck is low
xlatch_pdata latch_p d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, twice the nmos for mobility
xlatch_pclock held_b ck latch_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its data device
xlatch_nclock held_b ckb latch_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the latch has half a clock period to settle
xlatch_ndata latch_n d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its clock device
xheld_p held held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one tristate gate and the keeper
xheld_n held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one tristate gate and the keeper

* keeper, closed while ck is high
xkeep_pdata keep_p held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds the node
xkeep_pclock held_b ckb keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds the node
xkeep_nclock held_b ck keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds the node
xkeep_ndata keep_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds the node

* d0 while ck is low
xeven_pdata even_p d0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um against 1 um nmos balances the edges at q
xeven_pclock mux_b ck even_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the odd branch
xeven_nclock mux_b ckb even_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the odd branch
xeven_ndata even_n d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the odd branch

* held d1 while ck is high
xodd_pdata odd_p held vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the even branch, so both bits see one edge rate
xodd_pclock mux_b ckb odd_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock next to the output for the fastest hand-over
xodd_nclock mux_b ck odd_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock next to the output for the fastest hand-over
xodd_ndata odd_n held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the even branch

* output
xout_p q mux_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong rise, so the duty error at the clock pad is centred over corners
xout_n q mux_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about a kit inv_2, enough for the driver's 7 um input
cw_mux mux_b vss 1f $ wire load, estimated: 8 um of met1 joining both branches
cw_held held vss 1f $ wire load, estimated: 8 um of met1
.ends tx_mux2
