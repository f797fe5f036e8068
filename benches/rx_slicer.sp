rx_slicer decisions at 2 mV and 50 mV, kickback, energy and aperture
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
* the latch starts low, so the first decision sets it and the energy counts that change
.ic v(q)=0 v(qb)={vdd}

* aperture, one slicer for a rising step of 6 mV across the reference and one for a falling step
* Each is clocked as in rx_slice, by a gate as strong as the delay line's output.
vstrobe strobe_drive 0 pulse({vdd} 0 0.98n 30p 30p 770p 1.6n)
xstrobe_rising strobe_drive 0 0 vdd vdd strobe_rising sky130_fd_sc_hd__inv_2
xstrobe_falling strobe_drive 0 0 vdd vdd strobe_falling sky130_fd_sc_hd__inv_2
cw_strobe_rising strobe_rising 0 9f $ load, estimated: rx_div4's clock inverter and the 4 fF route of rx_slice
cw_strobe_falling strobe_falling 0 9f $ load, estimated: as the rising one
vrising rising_line 0 ac 1 pulse(0.097 0.103 0.7n 20p 20p 5n 10n)
rrising rising_line rising_in 25
crising rising_in 0 150f
vfalling falling_line 0 pulse(0.103 0.097 0.7n 20p 20p 5n 10n)
rfalling falling_line falling_in 25
cfalling falling_in 0 150f
* The step's instant is taken on copies of the input node without a slicer, since the slicer's kickback
* on its input is as large as the step and a model's received wave has no kickback either.
rrising_copy rising_line rising_copy 25
crising_copy rising_copy 0 150f
rfalling_copy falling_line falling_copy 25
cfalling_copy falling_copy 0 150f
vrising_reference rising_tap 0 0.1
rrising_ladder rising_tap rising_ref 1.7k
xrising_decouple rising_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vfalling_reference falling_tap 0 0.1
rfalling_ladder falling_tap falling_ref 1.7k
xfalling_decouple falling_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrising rising_in rising_ref strobe_rising rising_q rising_qb vdd 0 rx_slicer
xfalling falling_in falling_ref strobe_falling falling_q falling_qb vdd 0 rx_slicer
* each latch starts on the decision before the step, so an unresolved trial reads as a step too late
.ic v(rising_q)=0 v(rising_qb)={vdd} v(falling_q)={vdd} v(falling_qb)=0
* the rising copy's strongarm starts decided, for the input capacitance with its clock held high, since an
* operating point finds the latch's balanced state otherwise; with the clock low its nodes have one state
.nodeset v(xrising.out_in)={vdd} v(xrising.out_ref)=0

.save v(vdd) v(vdd_slicer) v(ck) v(q) v(qb) v(ref) i(vslicer)
.save v(strobe_rising) v(strobe_falling) v(rising_copy) v(rising_q) v(falling_copy) v(falling_q)
.save v(rising_line) v(rising_in) v(xrising.out_in) v(xrising.out_ref)

.control
tran 2p 13.9n 0 5p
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

let supply_level = v(vdd)[0]

* input capacitance at 100 MHz, the line's current less its capacitor's, with the clock low and then held high
* The clock is held high from the operating point, so the split of the strongarm's outputs shows that it decided.
ac lin 1 100meg 100meg
let input_reset = 1e15 * imag((v(rising_line) - v(rising_in)) / 25 / v(rising_in)) / (2 * pi * 1e8) - 150
echo "slicer_input_reset_ff = $&input_reset"
alter @vstrobe[pulse] = [ 0 0 0.98n 30p 30p 770p 1.6n ]
op
let split = abs(v(xrising.out_in) - v(xrising.out_ref)) / v(vdd)
echo "slicer_input_split = $&split"
ac lin 1 100meg 100meg
let input_decided = 1e15 * imag((v(rising_line) - v(rising_in)) / 25 / v(rising_in)) / (2 * pi * 1e8) - 150
echo "slicer_input_decided_ff = $&input_decided"

* aperture search
* Each trial starts from the operating point with the clock low, starts each input's step at 1 ns plus its
* offset, and holds the clock high for 2 ns so that a decision near the aperture resolves before the latch
* is read.
* Trials 0 and 1 check that the bracket's ends fall either side of the aperture, later trials halve it.
* The search runs at reltol 1e-4, since at the default the aperture at tt came 1.1 ps earlier than at 1e-5.
option reltol=1e-4
setplot const
let supply = tran1.supply_level
let half = supply / 2
alter @vstrobe[pulse] = [ $&supply 0 0.98n 30p 30p 2n 10n ]
let rising_early = -0.2e-9
let rising_late = 0.5e-9
let falling_early = -0.2e-9
let falling_late = 0.5e-9
let rising_early_ps = 0
let rising_late_ps = 0
let falling_early_ps = 0
let falling_late_ps = 0
let bracket = 1
let found = vector(4)
let trial = 0
while trial lt 12
  if trial eq 0
    let rising_offset = rising_early
    let falling_offset = falling_early
  else
    if trial eq 1
      let rising_offset = rising_late
      let falling_offset = falling_late
    else
      let rising_offset = (rising_early + rising_late) / 2
      let falling_offset = (falling_early + falling_late) / 2
    end
  end
  let rising_start = 1e-9 + rising_offset
  let falling_start = 1e-9 + falling_offset
  alter @vrising[pulse] = [ 0.097 0.103 $&rising_start 20p 20p 5n 10n ]
  alter @vfalling[pulse] = [ 0.103 0.097 $&falling_start 20p 20p 5n 10n ]
  tran 2p 2.95n 0 20p
  meas tran rising_clock when v(strobe_rising)=$&half rise=1
  meas tran falling_clock when v(strobe_falling)=$&half rise=1
  meas tran rising_cross when v(rising_copy)=0.1 cross=1
  meas tran falling_cross when v(falling_copy)=0.1 cross=1
  meas tran rising_decision find v(rising_q) at=2.9n
  meas tran falling_decision find v(falling_q) at=2.9n
  * results go to the const plot, where the search keeps its state
  let found[0] = rising_decision
  let found[1] = falling_decision
  let found[2] = (rising_cross - rising_clock) * 1e12
  let found[3] = (falling_cross - falling_clock) * 1e12
  setplot const
  let rising_follows = found[0] gt half
  let falling_follows = found[1] lt half
  let rising_ps = found[2]
  let falling_ps = found[3]
  if trial eq 0
    let bracket = bracket * rising_follows * falling_follows
    let rising_early_ps = rising_ps
    let falling_early_ps = falling_ps
  end
  if trial eq 1
    let bracket = bracket * (1 - rising_follows) * (1 - falling_follows)
    let rising_late_ps = rising_ps
    let falling_late_ps = falling_ps
  end
  if trial gt 1
    if rising_follows
      let rising_early = rising_offset
      let rising_early_ps = rising_ps
    else
      let rising_late = rising_offset
      let rising_late_ps = rising_ps
    end
    if falling_follows
      let falling_early = falling_offset
      let falling_early_ps = falling_ps
    else
      let falling_late = falling_offset
      let falling_late_ps = falling_ps
    end
  end
  let trial = trial + 1
end
let aperture_rise = (rising_early_ps + rising_late_ps) / 2
let aperture_fall = (falling_early_ps + falling_late_ps) / 2
let aperture = (aperture_rise + aperture_fall) / 2
let resolution = max(rising_late_ps - rising_early_ps, falling_late_ps - falling_early_ps)
echo "slicer_aperture_bracket = $&bracket"
echo "slicer_aperture_resolution_ps = $&resolution"
echo "slicer_aperture_rise_ps = $&aperture_rise"
echo "slicer_aperture_fall_ps = $&aperture_fall"
echo "slicer_aperture_ps = $&aperture"
.endc
.end
