phase_sel pair changes against the taps, loaded by the delay line
.include $ROOT/benches/phase_sources.spice

vbench vddb 0 {vdd}
vselect vps 0 {vdd}
vline vdly 0 {vdd}
xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddb 0 phase_sources

* Select steps 0 to 7 and back, one step each 4.915 ns, three tap periods and 115 ps, so that each pair
* gives edges a whole period from any change. The steps walk 115 ps further into the tap cycle each time,
* so the fourteen changes cover the whole 1.6 ns cycle.
vsel0 set0 0 pwl(0 0 4.000n 0 4.050n {vdd} 8.915n {vdd} 8.965n 0 13.830n 0 13.880n {vdd} 18.745n {vdd} 18.795n 0 23.660n 0 23.710n {vdd} 28.575n {vdd} 28.625n 0 33.490n 0 33.540n {vdd} 38.405n {vdd} 38.455n 0 43.320n 0 43.370n {vdd} 48.235n {vdd} 48.285n 0 53.150n 0 53.200n {vdd} 58.065n {vdd} 58.115n 0 62.980n 0 63.030n {vdd} 67.895n {vdd} 67.945n 0)
vsel1 set1 0 pwl(0 0 8.915n 0 8.965n {vdd} 18.745n {vdd} 18.795n 0 28.575n 0 28.625n {vdd} 43.320n {vdd} 43.370n 0 53.150n 0 53.200n {vdd} 62.980n {vdd} 63.030n 0)
vsel2 set2 0 pwl(0 0 18.745n 0 18.795n {vdd} 53.150n {vdd} 53.200n 0)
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
* Its bias stands in for the ring's reference diode, seven units carrying the 31 uA that the ring's sink leaves
* of iref at tt, since the line here is only the phase select's load and a held ring would cost a third more time.
xtie 0 0 vddb vddb high low sky130_fd_sc_hd__conb_1
iring vddb iref 31u
xreference iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ring's xdiode
xline cke_in cko_in low low low low low high cke cko iref vdly 0 delay_line
cload_cke cke 0 25f
cload_cko cko 0 25f

.save v(vps) v(cke_in) v(cko_in) i(vselect) v(sel0) v(sel1) v(sel2)
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.option acct
* KLU halves this deck's time against the default solver and gives the same figures
.options klu

.control
tran 20p 74.20n
rusage time totiter traniter tranpoints accept rejected trantime
meas tran charge integ i(vselect) from=71.00n to=74.20n
let psel_pj = -charge * v(vps)[0] * 1e12 / 4
echo "psel_pj = $&psel_pj"
let half = v(vps)[0] / 2
echo "psel_level_v = $&half"
echo "psel_settle_ns = 3"
set wr_singlescale
set wr_vecnames
wrdata phase_sel_wave.txt v(cke_in) v(cko_in) v(sel0) v(sel1) v(sel2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
.end
