.subckt clock_path pad band0 band1 iref sel0 sel1 sel2 code0 code1 code2 code3 code4 code5 cke cko wck lag vdd vss
xreceiver pad ckp ckn vdd vss clk_rx
xedges ckp ckn dummy0 dummy4 rst_r rst_f lag vdd vss edge_gen
xring rst_r rst_f band0 band1 iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dummy0 dummy4 vdd vss ring

* the other fifteen bits
* Each tap also drives the tap inputs of fifteen more phase selects and the wire across sixteen bits.
xothers ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss tap_load copies=15
cw_ph0 ph0 vss 200f $ wire load, estimated: a tap's route across sixteen bits
cw_ph1 ph1 vss 200f $ wire load, estimated: as ph0
cw_ph2 ph2 vss 200f $ wire load, estimated: as ph0
cw_ph3 ph3 vss 200f $ wire load, estimated: as ph0
cw_ph4 ph4 vss 200f $ wire load, estimated: as ph0
cw_ph5 ph5 vss 200f $ wire load, estimated: as ph0
cw_ph6 ph6 vss 200f $ wire load, estimated: as ph0
cw_ph7 ph7 vss 200f $ wire load, estimated: as ph0

* this bit
xselect ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 cke_pair cko_pair vdd vss phase_sel
xdelay cke_pair cko_pair code0 code1 code2 code3 code4 code5 cke cko iref vdd vss delay_line

* common word clock
xword ph0 wck vdd vss rx_div8
.ends clock_path
