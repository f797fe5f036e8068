receive clock path latency from the forwarded clock's pad to cke and cko, on a supply of its own
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/ch_clock.spice
.include $ROOT/lane/pad_esd.spice
.include $ROOT/lane/tap_load.spice
.include $ROOT/lane/clock_path.spice
* A held run sets path_supply again in codes.spice, which comes later, to a supply of the range in volts.
.param path_supply={vdd}
.include codes.spice

vbench vddb 0 {vdd}
vbenchq vddqb 0 {vddq}
* The clock path has a supply of its own, held at path_supply, while the clock's driver keeps the corner's.
.param control_start=0.6
vpath path 0 dc {path_supply}

* forwarded clock of the unit interval in rate.spice from the bench's driver, through the pads and the shielded
* route as in the lane
.include rate.spice
vclock clock_raw 0 pulse({vdd} 0 0.1n 50p 50p {ui-50p} {2*ui})
xclock_input clock_raw 0 0 vddb vddb clock_d sky130_fd_sc_hd__inv_2
xclock_driver clock_d clock_near vddb vddqb 0 tx_driver
xclock_near clock_near vddb 0 pad_esd
xclock_route clock_near pad 0 ch_clock
xclock_far pad path 0 pad_esd
xclock_term pad 0 rx_term

* static codes from the logic, which runs on the clock path's supply
eband0 band0 0 path 0 {band0_bit}
eband1 band1 0 path 0 {band1_bit}
* The pair select follows the select sources of the include, 0 or 1 each, which step the pair one at a time
* in the run before training and hold it elsewhere.
bsel0 sel0 0 v=v(path)*v(select0)
bsel1 sel1 0 v=v(path)*v(select1)
bsel2 sel2 0 v=v(path)*v(select2)
edly0 dly0 0 path 0 {dly0_bit}
edly1 dly1 0 path 0 {dly1_bit}
edly2 dly2 0 path 0 {dly2_bit}
edly3 dly3 0 path 0 {dly3_bit}
edly4 dly4 0 path 0 {dly4_bit}
edly5 dly5 0 path 0 {dly5_bit}
iring path iref {iref}

xclocks pad band0 band1 iref sel0 sel1 sel2 dly0 dly1 dly2 dly3 dly4 dly5 cke cko wck lag path 0 clock_path

* each slicer clock drives a slicer and a divider, as in rx_slice
vinput input 0 0.11
vreference reference 0 0.09
xslicer_even input reference cke even_q even_qb path 0 rx_slicer
xslicer_odd input reference cko odd_q odd_qb path 0 rx_slicer
xdivider_even cke even4_0 even4_1 even4_2 even4_3 path 0 rx_div4
xdivider_odd cko odd4_0 odd4_1 odd4_2 odd4_3 path 0 rx_div4
cw_cke cke 0 4f $ wire load, estimated: as rx_slice
cw_cko cko 0 4f $ wire load, estimated: as rx_slice

* The ring and the duty loop start near their operating point, so the run can be short.
* The ring starts two stage delays before its stage 0 would fall. The clock's first rising edge then reaches
* the ring before stage 0 would rise on its own, so the first reset locks it.
* Each stage's starved rails start between where they run at tt and at ss_cold, since they settle with a
* time constant of several ns.
* The threshold of clk_rx starts at the pad's mean, half the driver's high level through 35 ohm of route into
* 50 ohm. The duty loop's sense nodes start as a falling edge of ckp leaves them, a third of the swing at half
* duty either side of its ripple, since ckp stays low until the first clock edge has come through. Its
* integrator starts where the loop balances, at the voltage of its mirror, which the control block reads from
* an operating point first.
.ic v(xclocks.xring.core0)={path_supply} v(xclocks.xring.core4)=0 v(xclocks.xring.core5)=0 v(xclocks.xring.core1)={path_supply}
.ic v(xclocks.xring.core2)={path_supply} v(xclocks.xring.core6)=0 v(xclocks.xring.core7)={path_supply} v(xclocks.xring.core3)=0
* The stages' rail starts are in rails.spice, named as the ring's netlist names them.
.include rails.spice
.ic v(xclocks.xreceiver.sense_p)={0.1842*path_supply} v(xclocks.xreceiver.sense_n)={0.1492*path_supply}
.ic v(xclocks.xreceiver.mean)={0.185*vddq} v(xclocks.xreceiver.control)={control_start}
* The receiver's reference also rests with no current, and with the starts above the operating point of the
* transient found neither state at tt, so the reference starts where the first operating point put it.
.param bias_start=1 reference_start=0.5
.ic v(xclocks.xreceiver.bias)={bias_start} v(xclocks.xreceiver.reference_n)={reference_start}

* The clock receiver's self-biased reference also rests with no current, and with the starts above the transient's
* operating point took more than the default 100 Newton steps at tt and at ss_cold and 1.89 V.
.options klu itl1=2000
.save v(path) v(pad) v(cke) v(cko) v(xclocks.xreceiver.mirror) v(xclocks.xreceiver.bias) v(xclocks.xreceiver.reference_n)

.csparam corner_vdd={vdd}
.csparam held_supply={path_supply}

.control
echo "corner_vdd = $&corner_vdd"
echo "path_supply = $&held_supply"
set wr_singlescale
set wr_vecnames
op
let balance = v(xclocks.xreceiver.mirror)
set balance = $&balance
alterparam control_start = $balance
let bias = v(xclocks.xreceiver.bias)
set bias = $&bias
alterparam bias_start = $bias
let reference = v(xclocks.xreceiver.reference_n)
set reference = $&reference
alterparam reference_start = $reference
reset
tran 2p $&stop_time 0 10p
wrdata drift.txt v(path) v(pad) v(cke) v(cko)
rusage time totiter tranpoints
.endc
.end
