rx_slicer decisions at 2 mV and 50 mV, kickback and energy
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vbench vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}

* clock from a kit inverter, rising at 1 ns and every 1.6 ns after
vclock clock_drive 0 pulse({vdd} 0 0.98n 30p 30p 770p 1.6n)
xclock clock_drive 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* line node, 25 ohm thevenin of the source and the termination
vline line 0 pwl(0 0.102 1.8n 0.102 1.83n 0.098 3.4n 0.098 3.43n 0.102 5.0n 0.102 5.03n 0.098
+ 6.6n 0.098 6.63n 0.150 8.2n 0.150 8.23n 0.050 9.8n 0.050 9.83n 0.150 11.4n 0.150 11.43n 0.050)
rline line in 25
cpad in 0 150f

* reference through the ladder's output impedance
vreference tap 0 0.1
rladder tap ref 1.7k
xdecouple ref 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

xslicer in ref ck q qb vdd_slicer 0 rx_slicer
xload q 0 0 0 0 q0 q1 q2 q3 vdd 0 rx_demux4

.control
tran 2p 13.9n
let half = v(vdd)[0] / 2

* decisions, 100 ps before the next rising clock
meas tran q1 find v(q) at=4.1n
meas tran q2 find v(q) at=5.7n
meas tran q3 find v(q) at=7.3n
meas tran q4 find v(q) at=8.9n
meas tran q5 find v(q) at=10.5n
let right = (q1 lt half) & (q2 gt half) & (q3 lt half)
let wide = (q4 gt half) & (q5 lt half)
let ok = right & wide

* clock to output, q rising then qb rising
meas tran small_rise trig v(ck) val=$&half rise=3 targ v(q) val=$&half td=4.2n rise=1
meas tran small_fall trig v(ck) val=$&half rise=4 targ v(qb) val=$&half td=5.8n rise=1
meas tran large_rise trig v(ck) val=$&half rise=7 targ v(q) val=$&half td=10.6n rise=1
meas tran large_fall trig v(ck) val=$&half rise=8 targ v(qb) val=$&half td=12.2n rise=1
let tcq_small = 1e12 * (small_rise gt small_fall ? small_rise : small_fall)
let tcq_large = 1e12 * (large_rise gt large_fall ? large_rise : large_fall)

* kickback on ref and supply charge over eight decisions
meas tran ref_high max v(ref) from=0.5n to=13.8n
meas tran ref_low min v(ref) from=0.5n to=13.8n
let kick = 1000 * ((ref_high - 0.1) gt (0.1 - ref_low) ? (ref_high - 0.1) : (0.1 - ref_low))
meas tran charge integ i(vslicer) from=1.0n to=13.8n
let energy = -1e12 * charge * v(vdd_slicer)[0] / 8

echo "slicer_ok_2mv = $&ok"
echo "slicer_tcq_2mv_ps = $&tcq_small"
echo "slicer_tcq_50mv_ps = $&tcq_large"
echo "slicer_kick_mv = $&kick"
echo "slicer_pj = $&energy"
.endc
.end
