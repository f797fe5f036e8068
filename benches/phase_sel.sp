phase_sel pair changes against the taps, loaded by the delay line
.include $ROOT/benches/phase_sources.spice

vbench vddb 0 {vdd}
vselect vps 0 {vdd}
vline vdly 0 {vdd}
xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddb 0 phase_sources

* Select steps 0 to 7 and back, one step each 6.515 ns. The steps walk 115 ps further
* into the tap cycle each time, so the fourteen changes cover the whole 1.6 ns cycle.
vsel0 set0 0 pwl(0 0 4.000n 0 4.050n {vdd} 10.515n {vdd} 10.565n 0 17.030n 0 17.080n {vdd} 23.545n {vdd} 23.595n 0 30.060n 0 30.110n {vdd} 36.575n {vdd} 36.625n 0 43.090n 0 43.140n {vdd} 49.605n {vdd} 49.655n 0 56.120n 0 56.170n {vdd} 62.635n {vdd} 62.685n 0 69.150n 0 69.200n {vdd} 75.665n {vdd} 75.715n 0 82.180n 0 82.230n {vdd} 88.695n {vdd} 88.745n 0)
vsel1 set1 0 pwl(0 0 10.515n 0 10.565n {vdd} 23.545n {vdd} 23.595n 0 36.575n 0 36.625n {vdd} 56.120n {vdd} 56.170n 0 69.150n 0 69.200n {vdd} 82.180n {vdd} 82.230n 0)
vsel2 set2 0 pwl(0 0 23.545n 0 23.595n {vdd} 69.150n {vdd} 69.200n 0)
xs0a set0 0 0 vddb vddb bar0 sky130_fd_sc_hd__inv_1
xs0b bar0 0 0 vddb vddb sel0 sky130_fd_sc_hd__inv_1
xs1a set1 0 0 vddb vddb bar1 sky130_fd_sc_hd__inv_1
xs1b bar1 0 0 vddb vddb sel1 sky130_fd_sc_hd__inv_1
xs2a set2 0 0 vddb vddb bar2 sky130_fd_sc_hd__inv_1
xs2b bar2 0 0 vddb vddb sel2 sky130_fd_sc_hd__inv_1

xselect ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 cke_in cko_in vps 0 phase_sel
cw_cke_in cke_in 0 2f $ wire load, estimated: 20 um of met2 to the delay line
cw_cko_in cko_in 0 2f $ wire load, estimated: 20 um of met2 to the delay line

* delay line at mid code, tied by a kit cell
xtie 0 0 vddb vddb high low sky130_fd_sc_hd__conb_1
xline cke_in cko_in low low low low low high cke cko vdly 0 delay_line
cload_cke cke 0 25f
cload_cko cko 0 25f

.control
tran 20p 95n
meas tran charge integ i(vselect) from=91.8n to=95n
let psel_pj = -charge * v(vps)[0] * 1e12 / 4
echo "psel_pj = $&psel_pj"
let half = v(vps)[0] / 2
echo "psel_level_v = $&half"
echo "psel_settle_ns = 3"
set wr_singlescale
set wr_vecnames
wrdata phase_sel_wave.txt v(cke_in) v(cko_in)
.endc
.end
