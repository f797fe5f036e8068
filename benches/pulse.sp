single-bit pulses of the transistor driver through pads, routes and termination, and the forwarded clock's pad
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/ch_long.spice
.include $ROOT/lane/ch_short.spice
.include $ROOT/lane/ch_clock.spice
.include $ROOT/lane/pad_esd.spice

vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vbench vddb 0 {vdd}

* one bit of the unit interval in rate.spice from 0.4 ns, inverted since a kit inverter follows, and a quiet 0
* Every bit and clock edge starts on the same grid of one unit interval, so the sources add one set of breakpoints.
* The deck starts at rest from its operating point, so the bit needs no lead beyond the 0.3 ns that give the
* quiet level.
.include rate.spice
vbit bit 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0 {0.4n+ui} 0 {0.45n+ui} {vdd})
vquiet quiet 0 {vdd}

* victim's bit through the long route, neighbours at 0
xvictim_input bit 0 0 vddb vddb victim_d sky130_fd_sc_hd__inv_2
xvictim_one quiet 0 0 vddb vddb victim_d1 sky130_fd_sc_hd__inv_2
xvictim_three quiet 0 0 vddb vddb victim_d3 sky130_fd_sc_hd__inv_2
xvictim victim_d1 victim_d victim_d3 victim_pad vdd vddq long_route

* first neighbour's bit, victim and second neighbour at 0
xfirst_input bit 0 0 vddb vddb first_d sky130_fd_sc_hd__inv_2
xfirst_two quiet 0 0 vddb vddb first_d2 sky130_fd_sc_hd__inv_2
xfirst_three quiet 0 0 vddb vddb first_d3 sky130_fd_sc_hd__inv_2
xfirst first_d first_d2 first_d3 first_pad vdd vddq long_route

* second neighbour's bit, victim and first neighbour at 0
xsecond_input bit 0 0 vddb vddb second_d sky130_fd_sc_hd__inv_2
xsecond_one quiet 0 0 vddb vddb second_d1 sky130_fd_sc_hd__inv_2
xsecond_two quiet 0 0 vddb vddb second_d2 sky130_fd_sc_hd__inv_2
xsecond second_d1 second_d2 second_d second_pad vdd vddq long_route

* victim's bit through the short route, neighbours at 0
xshort_input bit 0 0 vddb vddb short_d sky130_fd_sc_hd__inv_2
xshort_one quiet 0 0 vddb vddb short_d1 sky130_fd_sc_hd__inv_2
xshort_three quiet 0 0 vddb vddb short_d3 sky130_fd_sc_hd__inv_2
xshort short_d1 short_d short_d3 short_pad vdd vddq short_route

* forwarded clock from 0.4 ns, rising at the driver input with the bits, through its shielded route
vclock clock_raw 0 pulse({vdd} 0 0.4n 50p 50p {ui-50p} {2*ui})
xclock_input clock_raw 0 0 vddb vddb clock_d sky130_fd_sc_hd__inv_2
xclock_driver clock_d clock_near vdd vddq 0 tx_driver
xclock_near clock_near vdd 0 pad_esd
xclock_route clock_near clock_pad 0 ch_clock
xclock_far clock_pad vdd 0 pad_esd
xclock_term clock_pad 0 rx_term
xclock_receiver clock_pad clock_ckp clock_ckn vdd 0 clk_rx

* three drivers into a route of three lines, victim in the middle, every far end terminated
.subckt long_route d1 d2 d3 pad vdd vddq
xdriver1 d1 near1 vdd vddq 0 tx_driver
xdriver2 d2 near2 vdd vddq 0 tx_driver
xdriver3 d3 near3 vdd vddq 0 tx_driver
xnear1 near1 vdd 0 pad_esd
xnear2 near2 vdd 0 pad_esd
xnear3 near3 vdd 0 pad_esd
xroute near1 near2 near3 far1 pad far3 0 ch_long
xfar1 far1 vdd 0 pad_esd
xfar2 pad vdd 0 pad_esd
xfar3 far3 vdd 0 pad_esd
xterm1 far1 0 rx_term
xterm2 pad 0 rx_term
xterm3 far3 0 rx_term
cw_slicers pad 0 18f $ load, estimated: two slicer inputs of 5 fF and the 8 fF route of rx_slice
.ends long_route

.subckt short_route d1 d2 d3 pad vdd vddq
xdriver1 d1 near1 vdd vddq 0 tx_driver
xdriver2 d2 near2 vdd vddq 0 tx_driver
xdriver3 d3 near3 vdd vddq 0 tx_driver
xnear1 near1 vdd 0 pad_esd
xnear2 near2 vdd 0 pad_esd
xnear3 near3 vdd 0 pad_esd
xroute near1 near2 near3 far1 pad far3 0 ch_short
xfar1 far1 vdd 0 pad_esd
xfar2 pad vdd 0 pad_esd
xfar3 far3 vdd 0 pad_esd
xterm1 far1 0 rx_term
xterm2 pad 0 rx_term
xterm3 far3 0 rx_term
cw_slicers pad 0 18f $ load, estimated: as on the long route
.ends short_route

.save v(vddb) v(victim_d) v(victim_pad) v(first_d) v(first_pad) v(second_d) v(second_pad)
+ v(short_d) v(short_pad) v(clock_d) v(clock_pad)

.control
tran 2p 7.8n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(vddb) v(victim_d) v(victim_pad) v(first_d) v(first_pad) v(second_d) v(second_pad)
+ v(short_d) v(short_pad) v(clock_d) v(clock_pad)
.endc
.end
