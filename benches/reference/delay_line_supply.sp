delay_line delay at three codes at three supplies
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
.save v(vdly) v(cke_in) v(cke) v(cko_in) v(cko) i(vline)

.control
* The line and the ring's reference share the supply, as in the clock path. Each code holds from its operating
* point as in the settled deck, which reads the mean of the tenth to twelfth edges.
foreach supply 1.71 1.8 1.89
  alter vbench dc = $supply
  alter vline dc = $supply
  alter @vtap0[pulse] = [ 0 $supply 0.2n 30p 30p 770p 1.6n ]
  alter @vtap4[pulse] = [ $supply 0 0.2n 30p 30p 770p 1.6n ]
  foreach code 0 32 63
    let value = $code
    let drive = floor(value / 1) % 2 * $supply
    alter vcode0 dc = $&drive
    let drive = floor(value / 2) % 2 * $supply
    alter vcode1 dc = $&drive
    let drive = floor(value / 4) % 2 * $supply
    alter vcode2 dc = $&drive
    let drive = floor(value / 8) % 2 * $supply
    alter vcode3 dc = $&drive
    let drive = floor(value / 16) % 2 * $supply
    alter vcode4 dc = $&drive
    let drive = floor(value / 32) % 2 * $supply
    alter vcode5 dc = $&drive
    tran 20p 22n
    let rise_ps = 0
    let fall_ps = 0
    foreach count 10 11 12
      meas tran even_in_rise when v(cke_in)=$supply/2 rise=$count
      meas tran even_rise when v(cke)=$supply/2 rise=$count
      meas tran even_in_fall when v(cke_in)=$supply/2 fall=$count
      meas tran even_fall when v(cke)=$supply/2 fall=$count
      let rise_ps = rise_ps + (even_rise - even_in_rise) * 1e12 / 3
      let fall_ps = fall_ps + (even_fall - even_in_fall) * 1e12 / 3
      unlet even_in_rise even_rise even_in_fall even_fall
    end
    echo "delay_supply $supply $code $&rise_ps $&fall_ps"
    destroy all
  end
end
rusage time totiter traniter tranpoints accept rejected
.endc
.end
