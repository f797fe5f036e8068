# Ring layout

The ring is drawn flat by one KLayout script, layout/ring.py, run by `make layout` into build/gds/ring.gds. Every device has the size of cells/ring.spice, and a device of m units is drawn as m fingers on one diffusion, except the dummy's gate loads, whose two units are drawn as two single devices. No size had to change for the layout.

![ring layout](plots/ring_layout.png)

The picture was made by layout/plot.py from the layout of commit 1adaa5e.

## Floor plan

The four core stages, the dummy and the three balancing stages sit in one row of slots 6.22 um wide, in the order dummy, stage 3, balance 2, stage 0, stage 2, stage 1, balance 0, balance 1. In this order every core node pair spans three slots, from its driving stage to the two stages it feeds.

| Pair | Driver | Loads | Slots |
|---|---|---|---|
| core7, core3 | stage 3 | stage 0, dummy | 0 to 3 |
| core2, core6 | stage 2 | stage 3, balance 2 | 1 to 4 |
| core0, core4 | stage 0 | stage 1, balance 0 | 3 to 6 |
| core5, core1 | stage 1 | stage 2, balance 1 | 4 to 7 |

A slot has four device columns and four rows between a vss rail at the bottom and a vdd rail at the top. The inner rows hold the inverting pair, the first cross coupled pair and, in the fourth column, the first inverter of one tap, all with their gates on the middle of the slot. The outer rows hold the lift and drop gates and the second cross coupled pair, with their straps facing the middle beside the metal1 tracks. The starving source and sink sit in a row above, six fingers each, and reach the stage's rails over metal2, so each rail stays inside its slot.

Each core node leaves its slots on one metal4 bar over the middle of the row. Every core node and dummy output gets a bar of the same length, 20.05 um, and each bar has a track of its own among seven tracks 1 um apart, as far from its partner's as the free tracks allow. The dummy's gate loads and the probes' first inverters sit in three slots to the dummy's left, without the other devices of a stage, so the dummy's bars run on 11 um further to carry the load of the nodes they copy.

The tap buffers' first inverters read the node whose span covers their slot. Their second and third inverters, and those of the two probes, are in a row below, fed over metal2 from the slot above. The reset drivers are at the left end of that row and reach stage 0 over metal3 tracks above and below the core bars. The bias mirror, the supply sink, the bias diodes and the decoupling devices are at the right end, and reach the starving row's biasp and biasn tracks over metal3.

| Port | Layer | Place |
|---|---|---|
| dummy0, dummy4, ph7, ph6, ph3, ph4, ph2, ph0, ph1, ph5 | met2 | bottom edge, left to right, under the probes and taps |
| iref, band0, band1 | met2 | bottom edge, under the bias block |
| rst_r, rst_f | met2 | input lines of the reset drivers, left end of the tap row |
| vdd, vss | met1 | left end of the stage row's rails |

## Checks

These figures come from `signoff run signoff/ring.toml --only drc,lvs,pex` on the layout of commit 1adaa5e, so they describe the extracted layout.

| Check | Result |
|---|---|
| drc, kit KLayout deck and Magic full rules | no violation |
| lvs | 198 devices and 17 ports match |
| ring.area_um2 | 4774.1 |
| ring.wiring_fF | 644.5 |

## Wiring capacitance

The figures for single nets were read from the pex netlist of the same run with `python3 -m apulse.wiring build/signoff/ring/netlists/ring.spice ring NET...`, which sums every capacitor that touches the net, coupling capacitors counted whole. The schematic's estimates are the wire loads it carried before the layout.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| core0, core4 | 2 | 11.34, 10.33 |
| core5, core1 | 2 | 11.30, 10.44 |
| core2, core6 | 2 | 11.90, 11.38 |
| core7, core3 | 2 | 11.77, 10.70 |
| dummy_a, dummy_b | 2 | 11.35, 10.41 |
| ph0 to ph4, ph6, ph7 | 3 | 4.78 to 4.79 |
| ph5 | 3 | 5.44 |
| vdd, vss | none | 383.1, 385.7 |

A core node carries 10.3 to 11.9 fF, against 30.0 to 31.3 fF on the first floor plan and 2 fF in the schematic. The dummy's outputs are within 0.1 fF of core0 and core4, which they copy. About 4.3 to 5.0 fF of a core node is coupling to other core nodes, 2.9 to 4.2 fF to the supplies and about 1.9 fF to the rails of the stages it touches. A balancing stage's outputs, which never leave their slot, carry 5.6 and 4.8 fF, so about half of a core node's load is the stage's own output wiring and the rest is the bar and the loads along it. The core nodes are 1.6 fF apart, against a goal of 0.3 fF, and every one is far above the 2 fF the ring was sized for. The ring's half period must therefore be taken from the extracted netlist, and its currents set again for this load.
