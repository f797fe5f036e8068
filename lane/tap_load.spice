.subckt tap_load_one ph vdd vss copies=1
* The devices that one tap drives in one bank of phase_sel, with the rest of the tap's register and gate held
* where they rest while the tap is not selected (data_bar, q_bar and gated_bar high, q low). A device whose other
* side floats behind a device that is off has both sides on the node it switches to, so no copy conducts.
* At tt it takes 9.9 fF a phase select from a tap on both edges, where a whole phase_sel takes 9.5 fF rising
* and 9.9 fF falling.
* register clock inverter and its load
xpk clock_bar ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as phase_sel_register xpk
xnk clock_bar ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} $ as phase_sel_register xnk
xpm2 vss clock_bar vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as xpm2, master low and m1 with it
xns2 vdd clock_bar vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} $ as xns2, q_bar high and s2 with it
xph2 vdd clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} $ as xph2, q_bar and h1 high

* register devices on the tap
xnm2 vss ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} $ as xnm2, master and m2 low
xps2 vdd ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as xps2, q_bar and s1 high
xnh2 vdd ph vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies} $ as xnh2, q_bar high and h2 with it

* gate devices on the tap
xpg1 vdd ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as phase_sel_tap xpg1, gated_bar high
xng1 vdd ph stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as xng1, over the stack held off
xng2 stack vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies} $ as xng2, enable low
.ends tap_load_one

.subckt tap_load ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss copies=1
* both banks of each of copies phase selects
* The count goes on each device as m, since m on a subcircuit's line did not multiply the kit's devices inside it
* in ngspice 45 (one copy and two loaded a tap with the same charge).
xtap0 ph0 vdd vss tap_load_one copies={2*copies}
xtap1 ph1 vdd vss tap_load_one copies={2*copies}
xtap2 ph2 vdd vss tap_load_one copies={2*copies}
xtap3 ph3 vdd vss tap_load_one copies={2*copies}
xtap4 ph4 vdd vss tap_load_one copies={2*copies}
xtap5 ph5 vdd vss tap_load_one copies={2*copies}
xtap6 ph6 vdd vss tap_load_one copies={2*copies}
xtap7 ph7 vdd vss tap_load_one copies={2*copies}
.ends tap_load
