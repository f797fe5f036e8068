apulse lane, one bit and its forwarded clock with both neighbours switching
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/ch_long.spice
.include $ROOT/lane/ch_clock.spice
.include $ROOT/lane/pad_esd.spice
.include $ROOT/lane/tx_ser8.spice
.include $ROOT/lane/tx_slice.spice
.include $ROOT/lane/tx_clock.spice
.include $ROOT/lane/rx_slice.spice
.include $ROOT/lane/tap_load.spice
.include $ROOT/lane/clock_path.spice
.include $ROOT/lane/lane.spice
* sources of the run's rate, which the bench copies from lane_sources.spice (1.25 Gb/s) or lane16_sources.spice
.include sources.spice
.include codes.spice

* the IP's own supplies, which give its energy
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* the bench's drivers and neighbours
vbench vddb 0 {vdd}
vbenchq vddqb 0 {vddq}
xclocks ck625 ck625b ck312 ck312b ck156 ck156b neighbour_ck neighbour_ckb vddb 0 lane_clocks
xwords d0 d1 d2 d3 d4 d5 d6 d7 n1_even n1_odd n3_even n3_odd vddb 0 lane_words
xmux1 n1_even n1_odd neighbour_ck neighbour_ckb n1 vddb 0 tx_mux2
xmux3 n3_even n3_odd neighbour_ck neighbour_ckb n3 vddb 0 tx_mux2
xneighbour1 n1 near1 vddb vddqb 0 tx_driver
xneighbour3 n3 near3 vddb vddqb 0 tx_driver
xnear1 near1 vddb 0 pad_esd
xnear3 near3 vddb 0 pad_esd
xfar1 far1 vddb 0 pad_esd
xfar3 far3 vddb 0 pad_esd
xfarterm1 far1 0 rx_term
xfarterm3 far3 0 rx_term

* static codes from the logic
vband0 band0 0 {vdd*band0_bit}
vband1 band1 0 {vdd*band1_bit}
vsel0 sel0 0 {vdd*sel0_bit}
vsel1 sel1 0 {vdd*sel1_bit}
vsel2 sel2 0 {vdd*sel2_bit}
vdly0 dly0 0 {vdd*dly0_bit}
vdly1 dly1 0 {vdd*dly1_bit}
vdly2 dly2 0 {vdd*dly2_bit}
vdly3 dly3 0 {vdd*dly3_bit}
vdly4 dly4 0 {vdd*dly4_bit}
vdly5 dly5 0 {vdd*dly5_bit}
vcodee0 codee0 0 {vdd*codee0_bit}
vcodee1 codee1 0 {vdd*codee1_bit}
vcodee2 codee2 0 {vdd*codee2_bit}
vcodee3 codee3 0 {vdd*codee3_bit}
vcodee4 codee4 0 {vdd*codee4_bit}
vcodeo0 codeo0 0 {vdd*codeo0_bit}
vcodeo1 codeo1 0 {vdd*codeo1_bit}
vcodeo2 codeo2 0 {vdd*codeo2_bit}
vcodeo3 codeo3 0 {vdd*codeo3_bit}
vcodeo4 codeo4 0 {vdd*codeo4_bit}

* the ring's reference current, drawn from the IP's supply
iring vdd iref {iref}

xlane d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b near1 near3 far1 far3
+ band0 band1 iref sel0 sel1 sel2 dly0 dly1 dly2 dly3 dly4 dly5
+ codee0 codee1 codee2 codee3 codee4 codeo0 codeo1 codeo2 codeo3 codeo4
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 wck lag vdd vddq 0 lane

* loops near their operating point
* clk_rx's mean and duty sense nodes start at their averages, about a fifth of vddq and a sixth of vdd,
* so the duty loop trims from balance instead of winding up from 0 V. The ring starts one stage before
* stage 0 rises, so the first rising resets land near its own edge; it held to them by 11 ns at every
* corner. From its balance point it ran ahead of them for 9 ns at tt and 14 ns at ss_cold.
.ic v(xlane.xclocks.xreceiver.mean)={0.2*vddq}
.ic v(xlane.xclocks.xreceiver.sense_p)={vdd/6} v(xlane.xclocks.xreceiver.sense_n)={vdd/6}
.ic v(xlane.xclocks.xring.core0)=0 v(xlane.xclocks.xring.core4)={vdd} v(xlane.xclocks.xring.core5)={vdd} v(xlane.xclocks.xring.core1)=0
.ic v(xlane.xclocks.xring.core2)=0 v(xlane.xclocks.xring.core6)={vdd} v(xlane.xclocks.xring.core7)={vdd} v(xlane.xclocks.xring.core3)=0

* The trapezoidal rule and reltol 1e-2 halve the Newton iterations of Gear at the default tolerances, with
* cke as close to a run at reltol 1e-4 and 5 ps steps. The 20 ps largest step holds the edges, since the
* default chgtol leaves the truncation check loose on small nodes; 30 ps moved cke by 13 ps. vntol 1 mV and
* abstol 1 nA stop the Newton loop chasing microvolts on nodes near ground, for a fifth fewer iterations.
* itl1 2000 lets the operating point find the clock receiver's self-biased reference, as in the drift deck.
.options klu method=trap reltol=1e-2 vntol=1e-3 abstol=1e-9 itl1=2000
.save v(vdd) v(vddq) i(vvdd) i(vvddq) v(xlane.rxpad) v(xlane.rxclock) v(xlane.cke) v(xlane.cko) v(wck) v(lag)
.save v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
.save v(cke4_0) v(cke4_1) v(cke4_2) v(cke4_3) v(cko4_0) v(cko4_1) v(cko4_2) v(cko4_3)
.tran 2p {stop_time} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage all
let supply = v(vdd)
let supplyq = v(vddq)
let current = -i(vvdd)
let currentq = -i(vvddq)
let line = v(xlane.rxpad)
let clock_line = v(xlane.rxclock)
let cke = v(xlane.cke)
let cko = v(xlane.cko)
wrdata lane.dat supply supplyq current currentq line clock_line cke cko qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 wck lag
.endc
.end
