clk_rx on the shielded clock route
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/ch_clock.spice
.include $ROOT/lane/pad_esd.spice
.include $ROOT/lane/tap_load.spice

vbench bench 0 dc {vdd}
vreceiver receiver 0 dc {vdd}

* forwarded clock of the unit interval in rate.spice, 625 mhz at 1.25 Gb/s, from 50 ohm
.include rate.spice
vclock source 0 pulse(0 {vddq} 0.2n 50p 50p {ui-50p} {2*ui})
rclock source near 50
xnear_pad near bench 0 pad_esd
xroute near pad 0 ch_clock
xfar_pad pad bench 0 pad_esd
xterm pad 0 rx_term

xreceiver pad ckp ckn receiver 0 clk_rx

* edge generator and its ring as the load
vband0 band0 0 0
vband1 band1 0 0
iring bench iref 50u
xedge ckp ckn dummy0 dummy4 rst_r rst_f lag bench 0 edge_gen
xring rst_r rst_f band0 band1 iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dummy0 dummy4 bench 0 ring

* tap inputs of sixteen phase selects and their route
xselects ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bench 0 tap_load copies=16
cload0 ph0 0 200f $ wire load, estimated: a tap's route across sixteen bits
cload1 ph1 0 200f $ wire load, estimated: as ph0
cload2 ph2 0 200f $ wire load, estimated: as ph0
cload3 ph3 0 200f $ wire load, estimated: as ph0
cload4 ph4 0 200f $ wire load, estimated: as ph0
cload5 ph5 0 200f $ wire load, estimated: as ph0
cload6 ph6 0 200f $ wire load, estimated: as ph0
cload7 ph7 0 200f $ wire load, estimated: as ph0

* KLU takes a quarter off this deck's time and moves its duty, delay and skew by under 0.05 ps
.options klu
.save v(pad) v(ckp) v(ckn) v(receiver) i(vreceiver)

.control
tran 2p 75.2n 0 10p
set wr_singlescale
set wr_vecnames
linearize v(pad) v(ckp) v(ckn)
wrdata clk_rx_wave.txt v(pad) v(ckp) v(ckn)
setplot tran1
meas tran clk_rx_charge integ i(vreceiver) from=60n to=72.8n
meas tran clk_rx_supply avg v(receiver) from=60n to=72.8n
.endc
.end
