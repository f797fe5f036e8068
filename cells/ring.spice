.subckt ring_stage in_a in_b out_a out_b lift_a lift_b drop_a drop_b biasp biasn vdd vss
* starving devices
xsource rail_p biasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.5 m=12 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ long channel for output resistance; against the three units of the diode this sets the rising delay
xsink rail_n biasn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 m=12 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ wider than the diode ratio so the falling delay equals the rising one

* inverting pair
xpa out_a in_a rail_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ well above the starved current so the rail sets the delay, also at ss_cold with the drawn wire
xna out_a in_a rail_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ well above the starved current so the rail sets the delay, also at ss_cold with the drawn wire
xpb out_b in_b rail_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirror of xpa
xnb out_b in_b rail_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of xna

* weak cross coupling
xlpa out_a out_b rail_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the inverting pair, holds the outputs complementary without stalling the stage
xlna out_a out_b rail_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the inverting pair
xlpb out_b out_a rail_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of xlpa
xlnb out_b out_a rail_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xlna

* reset gates
* Every stage carries them, held off where unused, so that all eight core nodes see the same load.
xlifta out_a lift_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides the starved pull-down within a few tens of ps
xdropa out_a drop_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the starved pull-up within a few tens of ps
xliftb out_b lift_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xlifta
xdropb out_b drop_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xdropa

.ends ring_stage

.subckt ring_tap in out vdd vss
xp1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input keeps the core node load low
xn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input keeps the core node load low
xp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of about five
xn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about five
xp3 out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units for sixteen phase selects' inputs and 200 fF of wire, where three gave a 322 ps rising edge at ss_cold
xn3 out mid2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units for sixteen phase selects' inputs and 200 fF of wire
.ends ring_tap

.subckt ring_probe in out vdd vss
xp1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap input so the dummy sees the first stage's load
xn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the tap input
xp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load, only the lag flops follow
xn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, only the lag flops follow
xp3 out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the route to the edge generator
xn3 out mid2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the route to the edge generator
.ends ring_probe

.subckt ring rst_r rst_f band0 band1 iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dummy0 dummy4 vdd vss
* reference mirror
* Unit devices of 1 um by 1 um keep the band steps ratioed. Each leg has its own series switch so every leg sees the same drain voltage.
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven units, so the legs gain back the share of iref that the supply sink takes
xbase leg_base iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies iref into the pmos bias diode
xstep0 leg_step0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, band0 adds a tenth
xstep1 leg_step1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, band1 adds a fifth
xonbase biasp vdd leg_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the band switches
xonstep0 biasp band0 leg_step0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band switch, drop of a few mV
xonstep1 biasp band1 leg_step1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band switch, drop of a few mV

* supply sink
* A current that rises with vdd is taken from iref before the mirror, because the half period falls as vdd rises at the slow corners.
* Where the devices are fast the half period barely moves with vdd, so there the sink runs against its cap and stays flat.
xlimitref limitp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, with the pmos ratio the cap is 0.7 of the diode current
xlimitdiode limitp limitp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ six units against ten in the cap
xlimit limit limitp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ten units, so the sink stops rising near typical and at the fast corners
xsense sense vss limit vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, three units take 14 to 18 uA over the supply range at ss_cold
xsensediode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit device
xsink iref sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit device, copies the sense current out of iref

* stage bias
xdiodep biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.5 m=3 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ three wider units against twelve in each stage source, which puts every corner's band 0 above the lag floor and starves the stages deeper, so the kept band drifts less over the supply
xcopyp biasn biasp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copies four thirds of the band current into the nmos diode
xdioden biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four units against twelve in each stage sink
xdecoupp vdd biasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitance of about 150 fF holds biasp against stage kickback
xdecoupn vss biasn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitance of about 150 fF holds biasn against stage kickback

* reset drive
xrstrp rst_r_b rst_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the two lift gates
xrstrn rst_r_b rst_r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the two lift gates
xrstfp rst_f_b rst_f vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ mirror of xrstrp
xrstfn rst_f_b rst_f vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of xrstrn

* core, stage 3 crossed back into stage 0
* The rising reset pulls core4 down through an nmos and core0 up through a pmos one inverter later, and the falling reset does the mirror image, so both halves see the same sequence.
xstage0 core3 core7 core0 core4 rst_r_b rst_f_b rst_f rst_r biasp biasn vdd vss ring_stage
xstage1 core0 core4 core5 core1 vdd vdd vss vss biasp biasn vdd vss ring_stage
xstage2 core5 core1 core2 core6 vdd vdd vss vss biasp biasn vdd vss ring_stage
xstage3 core2 core6 core7 core3 vdd vdd vss vss biasp biasn vdd vss ring_stage

* dummy first stage
* It copies stage 0 without working reset gates, so it switches when stage 0 would have switched unforced.
xdummy core3 core7 dummy_a dummy_b vdd vdd vss vss biasp biasn vdd vss ring_stage
xloadna vss dummy_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate copy of the two stage inputs that core0 drives
xloadpa vdd dummy_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate copy of the two stage inputs that core0 drives
xloadnb vss dummy_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate copy of the two stage inputs that core4 drives
xloadpb vdd dummy_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ gate copy of the two stage inputs that core4 drives
xprobe0 dummy_b dummy0 vdd vss ring_probe
xprobe4 dummy_a dummy4 vdd vss ring_probe

* stage 3 also drives the dummy, so the other stages get the same load
xbalance0 core0 core4 spare_a0 spare_b0 vdd vdd vss vss biasp biasn vdd vss ring_stage
xbalance1 core5 core1 spare_a1 spare_b1 vdd vdd vss vss biasp biasn vdd vss ring_stage
xbalance2 core2 core6 spare_a2 spare_b2 vdd vdd vss vss biasp biasn vdd vss ring_stage

* taps, each from the opposite core node
xtap0 core4 ph0 vdd vss ring_tap
xtap1 core5 ph1 vdd vss ring_tap
xtap2 core6 ph2 vdd vss ring_tap
xtap3 core7 ph3 vdd vss ring_tap
xtap4 core0 ph4 vdd vss ring_tap
xtap5 core1 ph5 vdd vss ring_tap
xtap6 core2 ph6 vdd vss ring_tap
xtap7 core3 ph7 vdd vss ring_tap
.ends ring
