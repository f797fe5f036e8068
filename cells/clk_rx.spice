.subckt clk_rx pad ckp ckn vdd vss
* input coupling
xcouple pad input sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, far above the gate load so the swing is kept
xbias input bias sky130_fd_pr__res_generic_po w=0.5 l=46 r=4.2 $ 5 kohm with the coupling cap gives a 2.6 ns time constant
cw_input input vss 4f $ wire load, estimated: 15 um of met1 from the cap to the first gate

* trip-point replica
xreplica_n bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-vt, keeps overdrive at the trip point when cold
xreplica_p bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the first stage
xhold bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf holds the bias against coupled edges

* linear stages
xfirst_n first input vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-vt, keeps overdrive at the trip point when cold
xfirst_p first input vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the bias current, p twice n for a trip near mid-rail
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-vt, keeps overdrive at the trip point when cold
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips at the first stage's mean, lightly loaded so its slow edges stay even

* restoring stages
xthird_n third second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p to n ratio for equal rise and fall
xthird_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ p to n ratio for equal rise and fall
xfourth_n fourth third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p to n ratio for equal rise and fall
xfourth_p fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ wider p, it drives both branches

* true branch
xtrue_n true fourth vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the pass gate delay of the other branch
xtrue_p true fourth vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ matches the pass gate delay of the other branch
xckp_n ckp true vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the edge generator
xckp_p ckp true vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ drives the edge generator

* complement branch
xpass_n pass vdd fourth vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, about one inverter delay
xpass_p pass vss fourth vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ always-on pass gate, about one inverter delay
xckn_n ckn pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true output stage
xckn_p ckn pass vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ same as the true output stage

* cross-coupled alignment
xalign_true_n pass true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the two branches into step
xalign_true_p pass true vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ weak, pulls the two branches into step
xalign_pass_n true pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the two branches into step
xalign_pass_p true pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ weak, pulls the two branches into step
xalign_ckp_n ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the output crossings
xalign_ckp_p ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ weak, aligns the output crossings
xalign_ckn_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns the output crossings
xalign_ckn_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ weak, aligns the output crossings
cw_ckp ckp vss 5f $ wire load, estimated: 20 um of met1 to the edge generator
cw_ckn ckn vss 5f $ wire load, estimated: 20 um of met1 to the edge generator
.ends clk_rx
