# Ring layout

The ring is drawn flat by one KLayout script, layout/ring.py, run by `make layout` into build/gds/ring.gds. Every device has the size of cells/ring.spice. A device of m units is drawn as m fingers on one diffusion, except the starving source and sink of each stage, whose twelve units are folded into two rows of six. The inverting pairs and the lift and drop gates are drawn as two fingers of half the width, and the dummy's gate loads as two devices of two fingers each. The stages were doubled and the pmos bias diode narrowed to carry the drawn wire, as the ring layout failures note gives.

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
