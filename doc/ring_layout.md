# Ring layout

The ring is drawn flat by one KLayout script, layout/ring.py, run by `make layout` into build/gds/ring.gds. Every device has the size of cells/ring.spice. A device of m units is drawn as m fingers on one diffusion, except the starving source and sink of each stage, whose twelve units are folded into two rows of six. The inverting pairs and the lift and drop gates are drawn as two fingers of half the width, and the dummy's gate loads as two devices of two fingers each. The stages were doubled and the pmos bias diode narrowed to carry the drawn wire, as the ring layout failures note gives. For the whole supply range the diode was then widened to 3.2 um a unit and each tap's last inverter given five fingers, as the ring failures note gives.

![ring layout](plots/ring_layout.png)

The picture was made by layout/plot.py from the layout of commit 33c6078.

## Floor plan

The four core stages, the dummy and the three balancing stages sit in one row of slots 6.64 um wide, in the order dummy, stage 3, balance 2, stage 0, stage 2, stage 1, balance 0, balance 1. In this order every core node pair spans three slots, from its driving stage to the two stages it feeds.

| Pair | Driver | Loads | Slots |
|---|---|---|---|
| core7, core3 | stage 3 | stage 0, dummy | 0 to 3 |
| core2, core6 | stage 2 | stage 3, balance 2 | 1 to 4 |
| core0, core4 | stage 0 | stage 1, balance 0 | 3 to 6 |
| core5, core1 | stage 1 | stage 2, balance 1 | 4 to 7 |

A slot has four device columns and four rows between a vss rail at the bottom and a vdd rail at the top. The first and third columns hold the two finger devices of out_a and out_b, with the output drain between the fingers, and the second and fourth columns single fingers. The inner rows hold the inverting pair, the first cross coupled pair and, in the fourth column, the first inverter of one tap, all with their gates on the middle of the slot. The outer rows hold the lift and drop gates and the second cross coupled pair, with their straps facing the middle beside the metal1 tracks. On each side of the middle the stage's rail track runs between its two output tracks, so the outputs do not couple along them. The starving source and sink sit in two rows above, six fingers each in each row, and reach the stage's rails over metal2, so each rail stays inside its slot.

Each core node leaves its slots on one metal4 bar over the middle of the row. Every core node and dummy output gets a bar of the same length, 22.08 um, on one of seven tracks 1 um apart. Bars that overlap never share a track, and the tracks are chosen so that bars on neighbouring tracks run beside each other as little as possible, with the worst bar counted once for every bar beside the sum over all of them. The dummy's gate loads and the probes' first inverters sit in three slots to the dummy's left, without the other devices of a stage, so the dummy's bars run on further to carry the load of the nodes they copy, 1 um for dummy_a and 11 um for dummy_b.

The tap buffers' first inverters read the node whose span covers their slot. Their second and third inverters, and those of the two probes, are in a row below, fed over metal2 from the slot above. The reset drivers are at the left end of that row and reach stage 0 over metal3 tracks above and below the core bars. The bias mirror, the supply sink, the bias diodes and the decoupling devices are at the right end, and reach the starving rows' biasp and biasn tracks over metal3.

| Port | Layer | Place |
|---|---|---|
| dummy0, dummy4, ph7, ph6, ph3, ph4, ph2, ph0, ph1, ph5 | met2 | bottom edge, left to right, under the probes and taps |
| iref, band0, band1 | met2 | bottom edge, under the bias block |
| rst_r, rst_f | met2 | input lines of the reset drivers, left end of the tap row |
| vdd, vss | met1 | left end of the stage row's rails |

## Checks

These figures come from one whole `signoff run signoff/ring.toml` on commit a23a29c with the layout fault of commit 06dc59d added, which gave SIGNOFF PASS on the extracted layout. The layout fault, a tap's output driven from the core node of its own number, failed LVS as it should.

| Check | Result |
|---|---|
| drc, kit KLayout deck and Magic full rules | no violation |
| lvs | 198 devices and 17 ports match |
| ring.area_um2 | 6233.2 |
| ring.wiring_fF | 818.6 |

The ring drift row on the extracted ring, from the same run, with the kept band at each extreme:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ring.drift_min_ps (at least 800) | 821.0 | 824.2 | 824.3 | 813.3 |

## Checks for the whole supply range

With the wider bias diode and the five-finger tap inverters, and the ring deck stepping 1.71, 1.80 and 1.89 V at both ends of iref's range, one whole `signoff run signoff/ring.toml` on commit ecec492 gave these figures.

| Check | Result |
|---|---|
| verdict | SIGNOFF PASS |
| drc, kit KLayout deck and Magic full rules | no violation |
| lvs | 198 devices and 17 ports match |
| faults | the tap map fault fails LVS |
| ring.area_um2 | 6273.2, against 6233.2 before |
| ring.wiring_fF | 838.8, against 818.6 before |

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ring.drift_min_ps (at least 800) | 845.8 | 862.9 | 860.7 | 882.5 |

## Wiring capacitance

The figures for single nets were read from the pex netlist of the same run with `python3 -m apulse.wiring build/signoff/ring/netlists/ring.spice ring NET...`, which sums every capacitor that touches the net, coupling capacitors counted whole.

| Net | Extracted (fF) |
|---|---|
| core0, core4 | 11.49, 11.95 |
| core5, core1 | 11.70, 11.96 |
| core2, core6 | 12.64, 11.92 |
| core7, core3 | 11.79, 11.11 |
| dummy_a, dummy_b | 11.47, 11.11 |
| ph0 to ph4, ph6, ph7 | 4.78 to 4.80 |
| ph5 | 5.03 |
| vdd, vss | 493.4, 491.6 |

A core node carries 11.1 to 12.6 fF, against 10.3 to 11.9 fF with the stages of half the width on slots 6.22 um wide. Of this, 3.3 to 4.7 fF is coupling to other core nodes, 3.3 to 4.6 fF to the supplies, 2.4 to 3.3 fF to the rails of the stages it touches and 0.6 to 1.7 fF to the tap inputs and the rest. The largest single coupling, 1.3 to 2.2 fF, is between the two outputs of one stage. A balancing stage's outputs, which never leave their slot, carry 5.2 to 5.8 fF, so about half of a core node's load is the stage's own output wiring. The core nodes are 1.5 fF apart, against a goal of 0.3 fF. dummy_a is within 0.1 fF of core0, which it copies, but dummy_b is 0.8 fF below core4, because a longer bar would widen the cell.

## Simulated netlist

Every deck that holds the ring simulates a copy of the netlist that `signoff extract` writes from the layout (524 transistors and 722 capacitors) with its parallel transistors merged, and both configurations sign the ring off on that copy through the ring cell's extracted key. The ring deck and the lane bench at tt print the same figures on it as on the drawn netlist to within the numerical noise of the solver, well inside the resolution of any row, and the ring deck costs less than half as much.

`make extract` writes the copy with `python3 -m apulse.merge build/extracted/ring.spice build/extracted/ring_merged.spice`. It runs `signoff extract` with the configuration's variable merged emptied first, because signoff extract writes the cell's own netlist where the extracted key names one, and Magic's netlist is the one to merge. Local runs read the copy and fail where it is older than the extraction, or the extraction older than the layout or schematic. Transistors with the same model, gate, bulk, channel nets and w and l become one device of m units, with drain and source put in name order and their junctions exchanged to follow. Each device's ad, as, pd and ps are the mean over its set, so that m times each gives the drawn totals. Every capacitor is kept. The copy holds 198 devices, and through the ring cell's extracted key signoff's lvs matched its 198 devices and 17 ports and its pex reported 818.6 fF of wiring extracted by the project, on commit d98e2d6.

The ring deck at tt was run on commit d98e2d6 with `signoff sim signoff/ring.toml ring --corner tt`, which read the merged copy through the extracted key, and with `signoff sim -D merged= signoff/ring.toml ring --corner tt`, whose empty key made signoff simulate Magic's netlist. Each cell gives the drawn netlist's figure and then the merged copy's.

| Figure | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| ring_half_ps | 879.28, 879.28 | 825.55, 825.55 | 782.67, 782.67 | 748.03, 748.03 |
| ring_half_lowvdd_ps | 881.22, 881.22 | 833.91, 833.91 | 796.91, 796.91 | 767.41, 767.41 |
| ring_half_highvdd_ps | 878.5, 878.5 | 821.01, 821.01 | 774.37, 774.37 | 736.05, 736.05 |
| ring_pj | 4.9748, 4.9749 | 5.2901, 5.2901 | 5.5741, 5.5741 | 5.8286, 5.8286 |

drift_min_ps is 821.01 and drift_max_ps 833.91 on both. ring_pj_b0 differs in its last printed digit, 4.97481 against 4.97493 pJ in the run's log, while ring_half_b0_ps reads 879.281 against 879.284 ps there and ring_half_b0_highvdd_ps 878.500 against 878.499 ps. The shift is numerical. A copy that merges only the 153 sets of identical transistors, which is the same circuit exactly, gave the merged copy's 4.97493 pJ and 879.284 ps, and the drawn deck with its reltol tightened from the default 1e-3 to 1e-4 moved the same figures by 0.0030 pJ and 0.043 ps, 25 and 14 times as far.

| Ring deck at tt | Drawn netlist | Merged copy |
|---|---|---|
| CPU s of the signoff sim command | 100.4 | 43.7 |
| CPU s of ngspice, deck rerun with rusage | 90.2 | 36.9 |
| Newton iterations | 55,284 | 55,284 |
| time points | 16,938 | 16,938 |

The lane bench at tt was run twice at once, each with APULSE_CACHE=off and APULSE_JOBS=1, as `python3 -m apulse.bench lane --corner tt --dir build/lane_merged` on commit d98e2d6, which read the merged copy, and the same into build/lane_unmerged from a tree exported from commit 8e175f3 with a copy of the same extraction, which read build/extracted/ring.spice.

| Figure | Drawn netlist | Merged copy |
|---|---|---|
| errors | 0 | 0 |
| bits | 312 | 312 |
| eye_mv | 161.606 | 161.608 |
| centre_ps | 26.2503 | 26.2126 |
| energy_pj | 10.9269 | 10.927 |
| agree_pct | 0.361809 | 0.360569 |
| twin band, pair, delay, iref_ua | 1, 1, 34, 50 | 1, 1, 34, 50 |
| twin reference_even, reference_odd | 10, 10 | 10, 10 |

The twin's codes are the same, and eye_mv, centre_ps and energy_pj move by 0.002 mV, 0.038 ps and 0.0001 pJ, against rows that judge the eye in mV and the centring in tens of ps. They follow from the block decks that hold the ring, whose edges moved by up to 0.3 ps in the delay_line deck and so moved the model's latencies and delays by up to 0.05 ps. The logic trained on that model set a different reference code in two of its other bits, which the lane does not simulate.

| CPU s of the lane bench at tt | Drawn netlist | Merged copy |
|---|---|---|
| ring_lag | 69.6 | 24.1 |
| clk_rx | 80.5 | 40.5 |
| delay_line | 247.0 | 133.0 |
| pulse, rx_slicer, rx_ladder | 30.1 | 28.0 |
| latency run | 200.2 | 180.2 |
| lane deck | 1,143.4 | 970.2 |
| all runs | 1,770.7 | 1,376.0 |

The machine's load average was 8 to 13 on its 8 cores through these runs, which raises the CPU seconds of both netlists alike.
