delay_line rising and falling delay at every code
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vbench vddb 0 {vdd}
vline vdly 0 {vdd}

* taps 0 and 4 as phase_sources makes them; the other taps would only add breakpoints
* The taps repeat a pwl period, since pulse sources stopped a run at ss_hot about 130 ns in with a time step
* too small, with or without the code steps.
vtap0 s0 0 pwl(0 0 0.2n 0 0.23n {vdd} 1n {vdd} 1.03n 0 1.6n 0) r=0
vtap4 s4 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1n 0 1.03n {vdd} 1.6n {vdd}) r=0
xa0 s0 0 0 vddb vddb m0 sky130_fd_sc_hd__inv_1
xb0 m0 0 0 vddb vddb ph0 sky130_fd_sc_hd__inv_2
xa4 s4 0 0 vddb vddb m4 sky130_fd_sc_hd__inv_1
xb4 m4 0 0 vddb vddb ph4 sky130_fd_sc_hd__inv_2

* inputs as phase_sel drives them
xeven ph4 0 0 vddb vddb cke_in sky130_fd_sc_hd__inv_1
xodd ph0 0 0 vddb vddb cko_in sky130_fd_sc_hd__inv_1
cw_cke_in cke_in 0 2f $ wire load, estimated: 20 um of met2 from phase_sel
cw_cko_in cko_in 0 2f $ wire load, estimated: 20 um of met2 from phase_sel

* code bits as static logic outputs, one code up every dwell
* A step takes several hundred ps to settle on the bit 5 load nets and moves the edges then in the line, and
* an edge's delay moves by about a tenth of any change in the edge before it in its path. A code therefore holds
* for three periods from 200 ps after a tap edge, so the first input edge enters the line 0.73 ns after the step,
* and the deck reads the next rising and falling inputs, 1.53 and 2.33 ns after the step, behind an edge that
* entered the settled line. Their outputs leave the line by 4.6 ns after the step at code 63 at ss_cold, inside
* the dwell, since every bit returns to 0 where code 63's dwell ends. Code 0 first holds for eight periods and 400 ps, since the bias settles
* from the operating point with a time constant of about 2.3 ns. Bits that change together share their instants.
.param warm=8 dwell=4.8n start={warm * 1.6n + 0.4n} edge=30p
.csparam warm={warm}
.csparam finish={start + 64 * dwell}
vcode0 set0 0 pulse(0 {vdd} {start + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
vcode1 set1 0 pulse(0 {vdd} {start + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
vcode2 set2 0 pulse(0 {vdd} {start + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
vcode3 set3 0 pulse(0 {vdd} {start + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
vcode4 set4 0 pulse(0 {vdd} {start + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})
vcode5 set5 0 pulse(0 {vdd} {start + 32 * dwell} {edge} {edge} {32 * dwell - edge} {64 * dwell})
xc0a set0 0 0 vddb vddb bar0 sky130_fd_sc_hd__inv_1
xc0b bar0 0 0 vddb vddb code0 sky130_fd_sc_hd__inv_1
xc1a set1 0 0 vddb vddb bar1 sky130_fd_sc_hd__inv_1
xc1b bar1 0 0 vddb vddb code1 sky130_fd_sc_hd__inv_1
xc2a set2 0 0 vddb vddb bar2 sky130_fd_sc_hd__inv_1
xc2b bar2 0 0 vddb vddb code2 sky130_fd_sc_hd__inv_1
xc3a set3 0 0 vddb vddb bar3 sky130_fd_sc_hd__inv_1
xc3b bar3 0 0 vddb vddb code3 sky130_fd_sc_hd__inv_1
xc4a set4 0 0 vddb vddb bar4 sky130_fd_sc_hd__inv_1
xc4b bar4 0 0 vddb vddb code4 sky130_fd_sc_hd__inv_1
xc5a set5 0 0 vddb vddb bar5 sky130_fd_sc_hd__inv_1
xc5b bar5 0 0 vddb vddb code5 sky130_fd_sc_hd__inv_1

* the ring's reference, with the ring held by its rising reset so that only its bias runs
iring vddb iref 50u
xreference vddb 0 0 0 iref held0 held1 held2 held3 held4 held5 held6 held7 held_dummy0 held_dummy4 vddb 0 ring

xline cke_in cko_in code0 code1 code2 code3 code4 code5 cke cko iref vdly 0 delay_line

* slicer clock input and one rx_div4 on each output
cload_cke cke 0 25f
cload_cko cko 0 25f

* KLU takes a sixth off the run and gives the same delays to the femtosecond
.options klu
* The default reltol of 1e-3 moved the settled curve by up to 2.1 ps at ss_cold against 1e-4, which is the
* whole tolerance between this deck and the settled one, on a line of 2.3 ns.
.options reltol=1e-4
.save v(vdly) v(cke_in) v(cke) v(cko_in) v(cko) i(vline)

.control
tran 20p $&finish
let supply = v(vdly)[0]
set level = $&supply
* Each path passes every edge, so a code's output edges carry the counts of its input edges. The delays come
* from trig and targ, since meas keeps seven digits and an instant late in the run would lose the femtoseconds.
set code = 0
repeat 64
  let count = warm + 2 + 3 * $code
  set count = $&count
  meas tran even_rise trig v(cke_in) val=$level/2 rise=$count targ v(cke) val=$level/2 rise=$count
  meas tran even_fall trig v(cke_in) val=$level/2 fall=$count targ v(cke) val=$level/2 fall=$count
  meas tran odd_rise trig v(cko_in) val=$level/2 rise=$count targ v(cko) val=$level/2 rise=$count
  let rise_ps = even_rise * 1e12
  let fall_ps = even_fall * 1e12
  let odd_ps = odd_rise * 1e12
  echo "delay_curve $code $&rise_ps $&fall_ps $&odd_ps"
  if $code = 32
    meas tran start when v(cke_in)=$level/2 fall=$count
    let stop = start + 1.6e-9
    meas tran charge integ i(vline) from=$&start to=$&stop
    let energy = -charge * $level * 1e12 / 2
    echo "dly_pj = $&energy"
  end
  unlet even_rise even_fall odd_rise
  let next = $code + 1
  set code = $&next
end
rusage time totiter traniter tranpoints accept rejected
.endc
.end
