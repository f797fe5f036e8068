ring reset by the forwarded clock, lag flag in each band
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/tap_load.spice
* the corner's own vdd, or an end of the supply range in the blocks bench
.include supply.spice

vvdd vdd 0 {supply}
vbench bench 0 {supply}
ibias vdd iref 50u
ibiasfree vdd iref_free 50u

* band steps up from the slowest band, as in the bring-up step
* Band 0 is held for 16 ns, because a ring that starts ahead of the resets only drifts back by its residual lag each half period.
* Later bands are held for 12 ns, since the bias takes a few ns to settle after a band change at ss_cold.
vstep0 step0 0 pwl(0 {supply} 16n {supply} 16.05n 0 28n 0 28.05n {supply} 40n {supply} 40.05n 0)
vstep1 step1 0 pwl(0 {supply} 28n {supply} 28.05n 0)
xband0 step0 0 0 bench bench band0 sky130_fd_sc_hd__inv_2
xband1 step1 0 0 bench bench band1 sky130_fd_sc_hd__inv_2

* forwarded clock of the unit interval in rate.spice, 625 MHz at 1.25 Gb/s, as the clock receiver hands it over
* The first rising reset comes just before stage 0 would switch on its own after the start state below.
.include rate.spice
vclockp clock_in_p 0 pulse({supply} 0 460p 40p 40p {ui-40p} {2*ui})
vclockn clock_in_n 0 pulse(0 {supply} 460p 40p 40p {ui-40p} {2*ui})
xclockp clock_in_p 0 0 bench bench ckp sky130_fd_sc_hd__inv_4
xclockn clock_in_n 0 0 bench bench ckn sky130_fd_sc_hd__inv_4

xedge ckp ckn dummy0 dummy4 rst_r rst_f lag vdd 0 edge_gen
xring rst_r rst_f band0 band1 iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dummy0 dummy4 vdd 0 ring

* free running copy for the half period the flag is judged against
xholdr bench 0 0 bench bench free_rst_r sky130_fd_sc_hd__inv_2
xholdf bench 0 0 bench bench free_rst_f sky130_fd_sc_hd__inv_2
xfree free_rst_r free_rst_f band0 band1 iref_free free0 free1 free2 free3 free4 free5 free6 free7 free_dummy0 free_dummy4 vdd 0 ring

* both rings start as a falling reset leaves them, so the first rising reset finds a locked ring
.ic v(xring.core0)=0 v(xring.core4)={supply} v(xring.core5)=0 v(xring.core1)={supply}
.ic v(xring.core2)={supply} v(xring.core6)=0 v(xring.core7)=0 v(xring.core3)={supply}
.ic v(xfree.core0)=0 v(xfree.core4)={supply} v(xfree.core5)=0 v(xfree.core1)={supply}
.ic v(xfree.core2)={supply} v(xfree.core6)=0 v(xfree.core7)=0 v(xfree.core3)={supply}
* Each stage's starved rails start near where they run, as in the drift deck, since from the supply they let the
* first half periods run fast enough to leave the ring ahead of the resets for all of band 0.
.include rails.spice

* phase select inputs of 16 bits and the route across them
xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 tap_load copies=16
xfreeload free0 free1 free2 free3 free4 free5 free6 free7 vdd 0 tap_load copies=16
cwire0 ph0 0 200f $ wire across sixteen bits, estimated
cwire1 ph1 0 200f $ wire across sixteen bits, estimated
cwire2 ph2 0 200f $ wire across sixteen bits, estimated
cwire3 ph3 0 200f $ wire across sixteen bits, estimated
cwire4 ph4 0 200f $ wire across sixteen bits, estimated
cwire5 ph5 0 200f $ wire across sixteen bits, estimated
cwire6 ph6 0 200f $ wire across sixteen bits, estimated
cwire7 ph7 0 200f $ wire across sixteen bits, estimated
cfreewire0 free0 0 200f $ wire across sixteen bits, estimated
cfreewire1 free1 0 200f $ wire across sixteen bits, estimated
cfreewire2 free2 0 200f $ wire across sixteen bits, estimated
cfreewire3 free3 0 200f $ wire across sixteen bits, estimated
cfreewire4 free4 0 200f $ wire across sixteen bits, estimated
cfreewire5 free5 0 200f $ wire across sixteen bits, estimated
cfreewire6 free6 0 200f $ wire across sixteen bits, estimated
cfreewire7 free7 0 200f $ wire across sixteen bits, estimated
cfreedummy0 free_dummy0 0 12f
cfreedummy4 free_dummy4 0 12f
* synchroniser input in the logic
clag lag 0 5f

* KLU takes two fifths off this deck's time and gives the same figures
.options klu
.save v(vdd) v(ckp) v(lag) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(free0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 52n 0 20p
wrdata ring_lag.txt v(vdd) v(ckp) v(lag) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(free0)
.endc
.end
