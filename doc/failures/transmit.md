# Transmitter

## tx_driver duty-cycle distortion

The first driver used a standard-threshold NMOS pull-up and pre-drivers with a p/n ratio of 2. Into rx_term and 150 fF its rising pad edge came 21 to 44 ps later than its falling edge, the worst at ss_hot. The pull-up's source sits near 0.4 V when driving high, so its gate must pass about 1 V before it conducts, while the pull-down conducts from about 0.5 V. The pull-up is now a low-threshold NMOS and the three-stage pull-down path is skewed to release the pull-down early. The driver bench now gives between -6 and +7 ps over the four corners.

## tx_mux2 edge balance and the bench clocks

The first tx_mux2 had 2 um PMOS in its tristate branches and a 2 um over 1.3 um output inverter. The clock pad of tx_clock stayed high 33 to 40 ps longer than a unit interval at tt, because the PMOS stack raised the mux node slowly. The bench clock chain (kit inv_2 then inv_4) added about 20 ps of its own duty error, since its first stage was loaded four times harder than its second. The tristate PMOS went to 3 um, the output inverter to 3 um over 1.5 um, and the clock chain to two inv_4 stages.

A static AND-OR-invert mux and a transmission-gate mux were also simulated in place of the tristate branches. Both kept a drift of about 30 ps in the clock's duty error from ss_cold to ss_hot, so the tristate form was kept and its sizes were chosen to centre the drift.
