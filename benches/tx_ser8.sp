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
vword0 word0 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 27.18n 0 27.22n {vdd} 33.58n {vdd} 33.62n 0 39.98n 0 40.02n {vdd} 52.78n {vdd} 52.82n 0 65.58n 0 65.62n {vdd} 84.78n {vdd} 84.82n 0 91.18n 0 91.22n {vdd} 97.58n {vdd} 97.62n 0)
vword1 word1 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 20.78n 0 20.82n {vdd} 52.78n {vdd} 52.82n 0 59.18n 0 59.22n {vdd} 65.58n {vdd} 65.62n 0 91.18n 0 91.22n {vdd})
vword2 word2 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 27.18n 0 27.22n {vdd} 33.58n {vdd} 33.62n 0 46.38n 0 46.42n {vdd} 52.78n {vdd} 52.82n 0 65.58n 0 65.62n {vdd} 78.38n {vdd} 78.42n 0 84.78n 0 84.82n {vdd} 97.58n {vdd} 97.62n 0)
vword3 word3 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 14.38n 0 14.42n {vdd} 27.18n {vdd} 27.22n 0 33.58n 0 33.62n {vdd} 59.18n {vdd} 59.22n 0 65.58n 0 65.62n {vdd} 78.38n {vdd} 78.42n 0 97.58n 0 97.62n {vdd})
vword4 word4 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 14.38n 0 14.42n {vdd} 20.78n {vdd} 20.82n 0 33.58n 0 33.62n {vdd} 39.98n {vdd} 40.02n 0 46.38n 0 46.42n {vdd} 65.58n {vdd} 65.62n 0 71.98n 0 72.02n {vdd} 91.18n {vdd} 91.22n 0)
vword5 word5 0 pwl(0 {vdd} 14.38n {vdd} 14.42n 0 27.18n 0 27.22n {vdd} 33.58n {vdd} 33.62n 0 39.98n 0 40.02n {vdd} 46.38n {vdd} 46.42n 0 52.78n 0 52.82n {vdd} 59.18n {vdd} 59.22n 0 65.58n 0 65.62n {vdd})
vword6 word6 0 pwl(0 {vdd} 7.98n {vdd} 8.02n 0 46.38n 0 46.42n {vdd} 52.78n {vdd} 52.82n 0 84.78n 0 84.82n {vdd} 97.58n {vdd} 97.62n 0)
vword7 word7 0 pwl(0 0 20.78n 0 20.82n {vdd} 27.18n {vdd} 27.22n 0 33.58n 0 33.62n {vdd} 39.98n {vdd} 40.02n 0 59.18n 0 59.22n {vdd} 84.78n {vdd} 84.82n 0 97.58n 0 97.62n {vdd})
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
