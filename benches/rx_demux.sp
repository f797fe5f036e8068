rx_demux captures of a 48-bit pattern through both halves of the receive slice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/rx_slice.spice

vbench vdd 0 {vdd}
vreceive vdd_receive 0 {vdd}
vquiet vddq_receive 0 {vddq}
vrail vddq 0 {vddq}

* pattern of 48 bits of 800 ps from 1 ns, from prbs7
vpattern stimulus 0 pwl(0 0 1.00n 0 1.10n {vddq} 6.60n {vddq} 6.70n 0 11.40n 0 11.50n {vddq}
+ 12.20n {vddq} 12.30n 0 16.20n 0 16.30n {vddq} 17.80n {vddq} 17.90n 0 21.00n 0 21.10n {vddq}
+ 21.80n {vddq} 21.90n 0 22.60n 0 22.70n {vddq} 23.40n {vddq} 23.50n 0 25.80n 0 25.90n {vddq}
+ 29.00n {vddq} 29.10n 0 30.60n 0 30.70n {vddq} 31.40n {vddq} 31.50n 0 33.80n 0 33.90n {vddq}
+ 34.60n {vddq} 34.70n 0 35.40n 0 35.50n {vddq} 37.00n {vddq} 37.10n 0 38.60n 0 38.70n {vddq})
rdriver stimulus pad 67 $ driver and trace resistance of the long route
xterm pad 0 rx_term
cpad pad 0 150f

* sampling clocks from kit inverters, even at each even bit centre, odd 800 ps later
veven even_drive 0 pulse({vdd} 0 1.38n 30p 30p 770p 1.6n)
vodd odd_drive 0 pulse({vdd} 0 2.18n 30p 30p 770p 1.6n)
xeven even_drive 0 0 vdd vdd cke sky130_fd_sc_hd__inv_4
xodd odd_drive 0 0 vdd vdd cko sky130_fd_sc_hd__inv_4

* reference codes at mid-scale, code 16
xslice pad cke cko 0 0 0 0 vdd 0 0 0 0 vdd qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3
+ cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 vdd_receive vddq_receive 0 rx_slice

* word logic inputs, one kit inverter on each output
xloade0 qe0 0 0 vdd vdd loade0 sky130_fd_sc_hd__inv_1
xloade1 qe1 0 0 vdd vdd loade1 sky130_fd_sc_hd__inv_1
xloade2 qe2 0 0 vdd vdd loade2 sky130_fd_sc_hd__inv_1
xloade3 qe3 0 0 vdd vdd loade3 sky130_fd_sc_hd__inv_1
xloado0 qo0 0 0 vdd vdd loado0 sky130_fd_sc_hd__inv_1
xloado1 qo1 0 0 vdd vdd loado1 sky130_fd_sc_hd__inv_1
xloado2 qo2 0 0 vdd vdd loado2 sky130_fd_sc_hd__inv_1
xloado3 qo3 0 0 vdd vdd loado3 sky130_fd_sc_hd__inv_1

.save v(vdd) v(vddq) v(stimulus) v(cke) v(cko) v(cke4_0) v(cke4_1) v(cke4_2) v(cke4_3)
+ v(cko4_0) v(cko4_1) v(cko4_2) v(cko4_3) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
+ v(vdd_receive) v(vddq_receive) i(vreceive) i(vquiet)

.control
tran 5p 42n 0 20p
set wr_singlescale
set wr_vecnames
wrdata captures.txt v(vdd) v(vddq) v(stimulus) v(cke) v(cko) v(cke4_0) v(cke4_1) v(cke4_2) v(cke4_3)
+ v(cko4_0) v(cko4_1) v(cko4_2) v(cko4_3) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)

* energy over 40 bits from 1 ns
meas tran core_charge integ i(vreceive) from=1n to=33n
meas tran quiet_charge integ i(vquiet) from=1n to=33n
let energy = -1e12 * (core_charge * v(vdd_receive)[0] + quiet_charge * v(vddq_receive)[0]) / 40
echo "rx_data_pj = $&energy"
.endc
.end
