tx_driver output resistance and edges into rx_term and the pad
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vcore vdd 0 {vdd}
vline vddq 0 {vddq}
vbench vddb 0 {vdd}

* driving high, probed at the pad
vlow_input low_input 0 0
xinput_high low_input 0 0 vddb vddb d_high sky130_fd_sc_hd__inv_2
xdriver_high d_high drive_high vdd vddq 0 tx_driver
vsense_high drive_high pad_high 0
iprobe_high 0 pad_high dc 0 ac 1
cpad_high pad_high 0 150f
vterm_high pad_high term_high 0
xterm_high term_high 0 rx_term

* driving low, probed at the pad
vhigh_input high_input 0 {vdd}
xinput_low high_input 0 0 vddb vddb d_low sky130_fd_sc_hd__inv_2
xdriver_low d_low drive_low vdd vddq 0 tx_driver
vsense_low drive_low pad_low 0
iprobe_low 0 pad_low dc 0 ac 1
cpad_low pad_low 0 150f
vterm_low pad_low term_low 0
xterm_low term_low 0 rx_term

* edges at 625 MHz
vstimulus stimulus 0 pulse({vdd} 0 0.2n 40p 40p 1.56n 3.2n)
xinput_edge stimulus 0 0 vddb vddb d_edge sky130_fd_sc_hd__inv_2
xdriver_edge d_edge pad_edge vdd vddq 0 tx_driver
cpad_edge pad_edge 0 150f
xterm_edge pad_edge 0 rx_term

.control
ac lin 1 1meg 1meg
let drv_high_ohm = -real(v(pad_high)) / real(i(vsense_high))
let drv_low_ohm = -real(v(pad_low)) / real(i(vsense_low))
let term_high_ohm = real(v(pad_high)) / real(i(vterm_high))
let term_low_ohm = real(v(pad_low)) / real(i(vterm_low))
let drv_ratio_high = drv_high_ohm / term_high_ohm
let drv_ratio_low = drv_low_ohm / term_low_ohm
echo "drv_high_ohm = $&drv_high_ohm"
echo "drv_low_ohm = $&drv_low_ohm"
echo "drv_ratio_high = $&drv_ratio_high"
echo "drv_ratio_low = $&drv_ratio_low"

tran 2p 7n
meas tran supply find v(vdd) at=1n
meas tran level_low find v(pad_edge) at=3.3n
meas tran level_high find v(pad_edge) at=5.0n
let swing = level_high - level_low
let lower = level_low + 0.2 * swing
let upper = level_low + 0.8 * swing
let middle = level_low + 0.5 * swing
let input_middle = supply / 2
meas tran rise trig v(pad_edge) val=$&lower rise=2 targ v(pad_edge) val=$&upper rise=2
meas tran fall trig v(pad_edge) val=$&upper fall=2 targ v(pad_edge) val=$&lower fall=2
meas tran delay_rise trig v(d_edge) val=$&input_middle rise=2 targ v(pad_edge) val=$&middle rise=2
meas tran delay_fall trig v(d_edge) val=$&input_middle fall=2 targ v(pad_edge) val=$&middle fall=2
let drv_rise_ps = rise * 1e12
let drv_fall_ps = fall * 1e12
let drv_delay_ps = (delay_rise + delay_fall) * 0.5e12
let drv_dcd_ps = (delay_rise - delay_fall) * 1e12
let drv_swing_mv = swing * 1e3
echo "drv_rise_ps = $&drv_rise_ps"
echo "drv_fall_ps = $&drv_fall_ps"
echo "drv_delay_ps = $&drv_delay_ps"
echo "drv_dcd_ps = $&drv_dcd_ps"
echo "drv_swing_mv = $&drv_swing_mv"
.endc
.end
