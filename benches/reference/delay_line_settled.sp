delay_line settled rising and falling delay at every code
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vbench vddb 0 {vdd}
vline vdly 0 {vdd}

* taps 0 and 4 as phase_sources makes them; the other taps would only add breakpoints
vtap0 s0 0 pulse(0 {vdd} 0.2n 30p 30p 770p 1.6n)
vtap4 s4 0 pulse({vdd} 0 0.2n 30p 30p 770p 1.6n)
xa0 s0 0 0 vddb vddb m0 sky130_fd_sc_hd__inv_1
xb0 m0 0 0 vddb vddb ph0 sky130_fd_sc_hd__inv_2
xa4 s4 0 0 vddb vddb m4 sky130_fd_sc_hd__inv_1
xb4 m4 0 0 vddb vddb ph4 sky130_fd_sc_hd__inv_2

* inputs as phase_sel drives them
xeven ph4 0 0 vddb vddb cke_in sky130_fd_sc_hd__inv_1
xodd ph0 0 0 vddb vddb cko_in sky130_fd_sc_hd__inv_1
cw_cke_in cke_in 0 2f $ wire load, estimated: 20 um of met2 from phase_sel
cw_cko_in cko_in 0 2f $ wire load, estimated: 20 um of met2 from phase_sel

* code bits as static logic outputs
vcode0 set0 0 0
vcode1 set1 0 0
vcode2 set2 0 0
vcode3 set3 0 0
vcode4 set4 0 0
vcode5 set5 0 0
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

.options klu
* The default reltol of 1e-3 moved the settled curve by up to 2.1 ps at ss_cold against 1e-4, which is the
* whole tolerance between this deck and the settled one, on a line of 2.3 ns.
.options reltol=1e-4
.save v(vdly) v(cke_in) v(cke) v(cko_in) v(cko) i(vline)

.control
op
let supply = v(vdly)
set level = $&supply
set code = 0
* Each code holds for twelve periods from its operating point. The bias settles with a time constant of about
* 2.3 ns, so the tenth edges lie within 0.1 ps of the later ones. The step pattern repeats every three periods
* and moves single edges by up to 1 ps, so the deck takes the mean of the tenth to twelfth edges.
set until = 20.6n
repeat 64
  let value = $code
  let drive = floor(value / 1) % 2 * $level
  alter vcode0 dc = $&drive
  let drive = floor(value / 2) % 2 * $level
  alter vcode1 dc = $&drive
  let drive = floor(value / 4) % 2 * $level
  alter vcode2 dc = $&drive
  let drive = floor(value / 8) % 2 * $level
  alter vcode3 dc = $&drive
  let drive = floor(value / 16) % 2 * $level
  alter vcode4 dc = $&drive
  let drive = floor(value / 32) % 2 * $level
  alter vcode5 dc = $&drive
  tran 20p $until
  let rise_ps = 0
  let fall_ps = 0
  let odd_ps = 0
  foreach count 10 11 12
    meas tran even_in_rise when v(cke_in)=$level/2 rise=$count
    meas tran even_rise when v(cke)=$level/2 rise=$count
    meas tran even_in_fall when v(cke_in)=$level/2 fall=$count
    meas tran even_fall when v(cke)=$level/2 fall=$count
    meas tran odd_in_rise when v(cko_in)=$level/2 rise=$count
    meas tran odd_rise when v(cko)=$level/2 rise=$count
    let rise_ps = rise_ps + (even_rise - even_in_rise) * 1e12 / 3
    let fall_ps = fall_ps + (even_fall - even_in_fall) * 1e12 / 3
    let odd_ps = odd_ps + (odd_rise - odd_in_rise) * 1e12 / 3
    unlet even_in_rise even_rise even_in_fall even_fall odd_in_rise odd_rise
  end
  echo "delay_curve $code $&rise_ps $&fall_ps $&odd_ps"
  if $code = 32
    meas tran start when v(cke_in)=$level/2 fall=10
    let stop = start + 1.6e-9
    meas tran charge integ i(vline) from=$&start to=$&stop
    let energy = -charge * $level * 1e12 / 2
    echo "dly_pj = $&energy"
  end
  let next = $code + 1
  set code = $&next
  let last = odd_ps * 1e-12 + 19.1e-9
  set until = $&last
  destroy all
end
rusage time totiter traniter tranpoints accept rejected
.endc
.end
