tx_slice and tx_clock with 128 bits of prbs7 into rx_term and the pad
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/tx_sources.spice
.include $ROOT/lane/tx_ser8.spice
.include $ROOT/lane/tx_slice.spice
.include $ROOT/lane/tx_clock.spice

vbench vddb 0 {vdd}
vdata_core vdd_data 0 {vdd}
vdata_line vddq_data 0 {vddq}
vclock_core vdd_clock 0 {vdd}
vclock_line vddq_clock 0 {vddq}
xclocks ck625 ck625b ck312 ck312b ck156 ck156b vddb 0 tx_clocks

* prbs7 (x^7 + x^6 + 1) from all ones, bit 8n + k on d(k) of word n, word n applied at 1.6 + 6.4n ns
* Each ramp starts on a clock edge, so the words add no breakpoints of their own.
vword0 word0 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 27.20n 0 27.24n {vdd} 33.60n {vdd} 33.64n 0 40.00n 0 40.04n {vdd} 52.80n {vdd} 52.84n 0 65.60n 0 65.64n {vdd} 84.80n {vdd} 84.84n 0 91.20n 0 91.24n {vdd} 97.60n {vdd} 97.64n 0)
vword1 word1 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 20.80n 0 20.84n {vdd} 52.80n {vdd} 52.84n 0 59.20n 0 59.24n {vdd} 65.60n {vdd} 65.64n 0 91.20n 0 91.24n {vdd})
vword2 word2 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 27.20n 0 27.24n {vdd} 33.60n {vdd} 33.64n 0 46.40n 0 46.44n {vdd} 52.80n {vdd} 52.84n 0 65.60n 0 65.64n {vdd} 78.40n {vdd} 78.44n 0 84.80n 0 84.84n {vdd} 97.60n {vdd} 97.64n 0)
vword3 word3 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 14.40n 0 14.44n {vdd} 27.20n {vdd} 27.24n 0 33.60n 0 33.64n {vdd} 59.20n {vdd} 59.24n 0 65.60n 0 65.64n {vdd} 78.40n {vdd} 78.44n 0 97.60n 0 97.64n {vdd})
vword4 word4 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 14.40n 0 14.44n {vdd} 20.80n {vdd} 20.84n 0 33.60n 0 33.64n {vdd} 40.00n {vdd} 40.04n 0 46.40n 0 46.44n {vdd} 65.60n {vdd} 65.64n 0 72.00n 0 72.04n {vdd} 91.20n {vdd} 91.24n 0)
vword5 word5 0 pwl(0 {vdd} 14.40n {vdd} 14.44n 0 27.20n 0 27.24n {vdd} 33.60n {vdd} 33.64n 0 40.00n 0 40.04n {vdd} 46.40n {vdd} 46.44n 0 52.80n 0 52.84n {vdd} 59.20n {vdd} 59.24n 0 65.60n 0 65.64n {vdd})
vword6 word6 0 pwl(0 {vdd} 8.00n {vdd} 8.04n 0 46.40n 0 46.44n {vdd} 52.80n {vdd} 52.84n 0 84.80n 0 84.84n {vdd} 97.60n {vdd} 97.64n 0)
vword7 word7 0 pwl(0 0 20.80n 0 20.84n {vdd} 27.20n {vdd} 27.24n 0 33.60n 0 33.64n {vdd} 40.00n {vdd} 40.04n 0 59.20n 0 59.24n {vdd} 84.80n {vdd} 84.84n 0 97.60n 0 97.64n {vdd})
xword0_first word0 0 0 vddb vddb word0_b sky130_fd_sc_hd__inv_2
xword0_last word0_b 0 0 vddb vddb d0 sky130_fd_sc_hd__inv_2
xword1_first word1 0 0 vddb vddb word1_b sky130_fd_sc_hd__inv_2
xword1_last word1_b 0 0 vddb vddb d1 sky130_fd_sc_hd__inv_2
xword2_first word2 0 0 vddb vddb word2_b sky130_fd_sc_hd__inv_2
xword2_last word2_b 0 0 vddb vddb d2 sky130_fd_sc_hd__inv_2
xword3_first word3 0 0 vddb vddb word3_b sky130_fd_sc_hd__inv_2
xword3_last word3_b 0 0 vddb vddb d3 sky130_fd_sc_hd__inv_2
xword4_first word4 0 0 vddb vddb word4_b sky130_fd_sc_hd__inv_2
xword4_last word4_b 0 0 vddb vddb d4 sky130_fd_sc_hd__inv_2
xword5_first word5 0 0 vddb vddb word5_b sky130_fd_sc_hd__inv_2
xword5_last word5_b 0 0 vddb vddb d5 sky130_fd_sc_hd__inv_2
xword6_first word6 0 0 vddb vddb word6_b sky130_fd_sc_hd__inv_2
xword6_last word6_b 0 0 vddb vddb d6 sky130_fd_sc_hd__inv_2
xword7_first word7 0 0 vddb vddb word7_b sky130_fd_sc_hd__inv_2
xword7_last word7_b 0 0 vddb vddb d7 sky130_fd_sc_hd__inv_2

xslice d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b pad vdd_data vddq_data 0 tx_slice
cpad pad 0 150f
xterm pad 0 rx_term

xclock ck625 ck625b clock_pad vdd_clock vddq_clock 0 tx_clock
cclock_pad clock_pad 0 150f
xclock_term clock_pad 0 rx_term

.save v(pad) v(clock_pad) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(vdd_data) v(vddq_data) v(vdd_clock) v(vddq_clock) i(vdata_core) i(vdata_line) i(vclock_core) i(vclock_line)

.control
tran 10p 109n
let data_power = -(v(vdd_data) * i(vdata_core) + v(vddq_data) * i(vdata_line))
let clock_power = -(v(vdd_clock) * i(vclock_core) + v(vddq_clock) * i(vclock_line))
meas tran data_energy integ data_power from=18.4n to=95.2n
meas tran clock_energy integ clock_power from=18.4n to=95.2n
let tx_data_pj = data_energy / 96 * 1e12
let tx_clock_pj = clock_energy / 96 * 1e12
echo "tx_data_pj = $&tx_data_pj"
echo "tx_clock_pj = $&tx_clock_pj"
set wr_singlescale
set wr_vecnames
wrdata tx_ser8.data v(pad) v(clock_pad) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
