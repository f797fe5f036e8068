.subckt clk_rx pad ckp ckn vdd vss
* threshold from the clock's own mean
xmean pad mean sky130_fd_pr__res_generic_po w=0.5 l=18.5 r=4.2 $ 2 kohm, with the hold cap a 2 ns time constant
xhold mean vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, about thirty times the input gate, against kickback
cw_pad pad vss 4f $ wire load, estimated: 15 um of met1 from the pad to the input pair

* bias reference
* A resistor from the pmos diode to vss gave 34 % more current at 1.89 V than at 1.71 V at ss_cold, which moved the
* clock's delay with the supply. The degenerated nmos pair sets the current by its resistor, within 4 % over the range.
* Its wide devices run near weak inversion, so the current spreads over the corners as the resistor's did.
xreference_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units against the tails, long for output resistance
xreference_copy reference_n bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode, so both nmos legs carry one current
xreference_nd reference_n reference_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, wide so it runs near weak inversion
xreference_ns bias reference_n reference_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, so the resistor takes a fixed share of the gate voltage
xreference_rs reference_s vss sky130_fd_pr__res_generic_po w=0.5 l=18 r=4.2 $ 1.9 kohm sets 40 to 42 ua at tt, 26 to 27 ua at ss_cold and 62 to 64 ua at ff_hot
* start-up
* The loop also rests with no current, so a weak pull-up turns the reference on and its own leg turns the pull-up off.
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, under 0.75 ua once the reference runs
xstart_sense start reference_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds start low while reference_n is up
xstart_kick bias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the bias down until the reference runs
xbias_hold bias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf keeps the tails quiet when the pairs switch

* input pair
xtail_first tail_first bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units, about 170 ua
xinput_pad first_n pad tail_first tail_first sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos input for a gate near 0.1 v, wide for gain near weak inversion, body on the source for headroom when cold
xinput_mean first_p mean tail_first tail_first sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the pad device
xload_n first_n vss sky130_fd_pr__res_generic_po w=0.5 l=28 r=4.2 $ 3 kohm puts the common mode near 0.25 v
xload_p first_p vss sky130_fd_pr__res_generic_po w=0.5 l=28 r=4.2 $ matches the other load

* duty sensing
* The loop balances the mean of ckp against that of ckn, not against vdd/2, so the spacing of their rising
* edges, which reset the ring, stays at half a period when the two outputs are skewed.
xsense_p_top ckp sense_p sky130_fd_pr__res_generic_po w=0.5 l=553 r=4.2 $ 60 kohm, a third of the output swing reaches the pmos pair
xsense_p_bottom sense_p vss sky130_fd_pr__res_generic_po w=0.5 l=277 r=4.2 $ 30 kohm
xsense_n_top ckn sense_n sky130_fd_pr__res_generic_po w=0.5 l=553 r=4.2 $ matches the ckp side
xsense_n_bottom sense_n vss sky130_fd_pr__res_generic_po w=0.5 l=277 r=4.2 $ matches the ckp side
xsense_hold sense_p sense_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 ff across the pair, a 3 ns differential time constant

* duty integrator
xloop_tail loop_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, about 20 ua
xloop_n mirror sense_n loop_tail loop_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the tail saturated at 1.71 v and -40 c
xloop_p control sense_p loop_tail loop_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xloop_n
xloop_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold holds the trim pair's gates near 0.6 v
xloop_mirror control mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xloop_diode
xloop_hold control vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 85 ff sets the loop bandwidth

* offset into the first stage
xtrim_tail trim_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, about 10 ua of range
xtrim_n first_n control trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for gates near 0.6 v, raises first_n when ckp runs long
xtrim_p first_p mirror trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtrim_n

* true converter
* The input pair's gates sit at the first stage's 0.18 to 0.38 v, so its drain must stay below about the gate
* plus the pmos threshold. The low-threshold mirror keeps the output's resting level below that at every corner.
xtail_true tail_true bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve units, about 120 ua, for fast output edges
xtrue_in second_p first_n tail_true tail_true sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 0.2 um long, as at minimum length the threshold collapses when fast and hot and the pair leaves saturation
xtrue_ref true_diode first_p tail_true tail_true sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ matches xtrue_in
xtrue_diode true_diode true_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold and wide, so the mirror sits at 0.62 to 0.76 v at every corner
xtrue_mirror second_p true_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtrue_diode

* complement converter
xtail_comp tail_comp bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true converter
xcomp_in second_n first_p tail_comp tail_comp sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ same as the true converter
xcomp_ref comp_diode first_n tail_comp tail_comp sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ same as the true converter
xcomp_diode comp_diode comp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true converter
xcomp_mirror second_n comp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true converter

* restoring stages
xthird_p_n third_p second_p vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same low threshold as the mirror, so the trip point follows the converter's resting level
xthird_p_p third_p second_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the rising edge from slowing cold
xthird_n_n third_n second_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true side
xthird_n_p third_n second_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true side
xfourth_p_n fourth_p third_p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ p to n of 1.5, so its slow rise offsets the third stage's over corners
xfourth_p_p fourth_p third_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p to n of 1.5
xfourth_n_n fourth_n third_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as the true side
xfourth_n_p fourth_n third_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the true side
xckp_n ckp fourth_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the edge generator
xckp_p ckp fourth_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio of 3, with the coupling below, balances the edges over corners
xckn_n ckn fourth_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as ckp
xckn_p ckn fourth_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as ckp

* cross coupling
* Each output edge is made by a slow edge on one side and a fast edge on the other. The inverters between
* the sides tie the slow edge to the fast one, so both edges of ckp come equally late at every corner.
* Each pair's pull-down is stronger than the pull-up it fights, so a falling side always flips the pair.
xcouple_third_p_n third_n third_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds third_n low until third_p falls
xcouple_third_p_p third_n third_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls third_n up as third_p falls, low threshold for the cold corner
xcouple_third_n_n third_p third_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the true side
xcouple_third_n_p third_p third_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the true side
xcouple_ckp_n ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the driver's n, so each output rises as the other falls
xcouple_ckp_p ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the driver's p, which the driver's n still overpowers
xcouple_ckn_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the ckp side
xcouple_ckn_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the ckp side
cw_ckp ckp vss 5f $ wire load, estimated: 20 um of met1 to the edge generator
cw_ckn ckn vss 5f $ wire load, estimated: 20 um of met1 to the edge generator
.ends clk_rx
