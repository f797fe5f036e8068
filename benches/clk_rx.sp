clk_rx on the shielded clock route
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/ch_clock.spice
.include $ROOT/lane/pad_esd.spice

vbench bench 0 dc {vdd}
vreceiver receiver 0 dc {vdd}

* forwarded clock, 625 mhz from 50 ohm
vclock source 0 pulse(0 {vddq} 0.2n 50p 50p 750p 1.6n)
rclock source near 50
xnear_pad near bench 0 pad_esd
xroute near pad 0 ch_clock
xfar_pad pad bench 0 pad_esd
xterm pad 0 rx_term

xreceiver pad ckp ckn receiver 0 clk_rx

* edge generator inputs
xload_ckp ckp 0 0 bench bench ckp_load sky130_fd_sc_hd__inv_2
xload_ckn ckn 0 0 bench bench ckn_load sky130_fd_sc_hd__inv_2

.control
tran 2p 80n 0 5p
set wr_singlescale
set wr_vecnames
linearize v(pad) v(ckp) v(ckn)
wrdata clk_rx_wave.txt v(pad) v(ckp) v(ckn)
setplot tran1
meas tran clk_rx_charge integ i(vreceiver) from=60n to=76n
meas tran clk_rx_supply avg v(receiver) from=60n to=76n
.endc
.end
