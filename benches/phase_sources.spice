.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt phase_sources ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddb vss
* Taps k and k+4 share one start time with the levels swapped, so each pair is exactly complementary.
vs0 s0 vss pulse(0 {vdd} 0.2n 30p 30p 770p 1.6n)
vs1 s1 vss pulse(0 {vdd} 0.4n 30p 30p 770p 1.6n)
vs2 s2 vss pulse(0 {vdd} 0.6n 30p 30p 770p 1.6n)
vs3 s3 vss pulse(0 {vdd} 0.8n 30p 30p 770p 1.6n)
vs4 s4 vss pulse({vdd} 0 0.2n 30p 30p 770p 1.6n)
vs5 s5 vss pulse({vdd} 0 0.4n 30p 30p 770p 1.6n)
vs6 s6 vss pulse({vdd} 0 0.6n 30p 30p 770p 1.6n)
vs7 s7 vss pulse({vdd} 0 0.8n 30p 30p 770p 1.6n)

* two kit inverters for each tap, like the ring's tap buffers
xa0 s0 vss vss vddb vddb m0 sky130_fd_sc_hd__inv_1
xb0 m0 vss vss vddb vddb ph0 sky130_fd_sc_hd__inv_2
xa1 s1 vss vss vddb vddb m1 sky130_fd_sc_hd__inv_1
xb1 m1 vss vss vddb vddb ph1 sky130_fd_sc_hd__inv_2
xa2 s2 vss vss vddb vddb m2 sky130_fd_sc_hd__inv_1
xb2 m2 vss vss vddb vddb ph2 sky130_fd_sc_hd__inv_2
xa3 s3 vss vss vddb vddb m3 sky130_fd_sc_hd__inv_1
xb3 m3 vss vss vddb vddb ph3 sky130_fd_sc_hd__inv_2
xa4 s4 vss vss vddb vddb m4 sky130_fd_sc_hd__inv_1
xb4 m4 vss vss vddb vddb ph4 sky130_fd_sc_hd__inv_2
xa5 s5 vss vss vddb vddb m5 sky130_fd_sc_hd__inv_1
xb5 m5 vss vss vddb vddb ph5 sky130_fd_sc_hd__inv_2
xa6 s6 vss vss vddb vddb m6 sky130_fd_sc_hd__inv_1
xb6 m6 vss vss vddb vddb ph6 sky130_fd_sc_hd__inv_2
xa7 s7 vss vss vddb vddb m7 sky130_fd_sc_hd__inv_1
xb7 m7 vss vss vddb vddb ph7 sky130_fd_sc_hd__inv_2
.ends phase_sources
