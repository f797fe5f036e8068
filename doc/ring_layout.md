# Ring layout

The ring is drawn flat by one KLayout script, layout/ring.py, run by `make layout` into build/gds/ring.gds. Every device has the size of cells/ring.spice, and a device of m units is drawn as m fingers on one diffusion. No size had to change for the layout.

![ring layout](plots/ring_layout.png)

The picture was made by layout/plot.py.

## Floor plan

The four core stages, the dummy and the three balancing stages sit in one row, in that order, each in a slot 14.69 um wide. Inside a slot the lift and drop gates are at the ends, the inverting pairs and the cross coupling beside them, and the six-finger starving devices in the middle, with pmos over nmos. Each row has its vdd rail over an n tap at the top and its vss rail over a p tap at the bottom, so no device is more than about 6 um from a tap. Only vss taps the substrate.

The reset drivers are at the left end of the row. The bias mirror, the supply sink, the pmos and nmos bias diodes and the decoupling devices form a taller block at the right end, and reach the row's biasp and biasn tracks over met3.

Under the row runs a bus of met1 tracks. The eight core nodes and the dummy's two outputs each have a track of the same length, the whole row, at twice the usual pitch, with a vss shield above the first track. The four reset nets have short tracks above the shield. The eight tap buffers, the two probes and the dummy's gate loads are in a second row below the bus. Each tap buffer sits under the starving devices of one slot, and its output runs down in met2 to the bottom edge, so ph0 to ph7 leave on the phase select side in order and with equal wires.

| Port | Layer | Place |
|---|---|---|
| ph0 to ph7, dummy0, dummy4 | met2 | bottom edge, under the taps and probes |
| iref, band0, band1 | met2 | bottom edge, under the bias block |
| rst_r, rst_f | met1 | left end of their bus tracks |
| vdd, vss | met1 | left end of the core row's rails |

## Checks

These figures come from `signoff run signoff/ring.toml --only drc,lvs,pex` on the layout drawn at commit c361e24, so they describe the extracted layout.

| Check | Result |
|---|---|
| drc, kit KLayout deck and Magic full rules | no violation |
| lvs | 198 devices and 17 ports match |
| ring.area_um2 | 6765.3 |
| ring.wiring_fF | 781.1 |

## Wiring capacitance

The schematic carried estimated wire loads, 2 fF on each stage output and 3 fF on each tap output, 56 fF over the whole ring. They are deleted from cells/ring.spice, since the extracted netlist now carries the wiring. Extraction finds 781.1 fF, most of it on the supplies. The figures for single nets below were read from the pex netlist of the same run by summing every capacitor that touches the net, coupling capacitors counted whole.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| core0 to core7, each | 2 | 30.0 to 31.3 |
| dummy_a, dummy_b | 2 | 28.7, 28.9 |
| ph0 to ph7, each | 3 | 5.2 |
| vdd, vss | none | 399.8, 445.5 |

A core node carries about fifteen times its estimate, because its bus track runs the whole 118 um row so that every node sees the same wire. At the usual 0.44 um pitch the core nodes carried 39 to 40 fF, 24 fF of it coupling to the two neighbouring phases, so the bus was spread to 0.88 um pitch for about 700 um2 of area. The ring's half period and band figures must be taken again from the extracted netlist, since the schematic no longer holds any wire load.
