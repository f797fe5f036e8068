# Ring layout failures

## Full-length core bus

The first floor plan put the eight stages in schematic order, each 14.69 um wide, over a bus of metal1 tracks that ran the whole 118 um row, so that every core node saw the same wire. Extraction of that layout, at commit c361e24, found 30.0 to 31.3 fF on each core node and 28.7 to 28.9 fF on the dummy's outputs, against 2 fF in the schematic, which slows the ring far past the 800 ps half period the clocking needs. The stages were reordered so that every core node pair spans three stage pitches, and the bus was removed.

## Wide stage slot

The first reordered floor plan kept one row of pmos over nmos for each stage, six device columns wide, with the starving devices moved to a row above. The slot was 9 um wide and the core nodes ran on metal3 tracks 0.7 um apart over the row. Extracted at commit ddf62c3, the core nodes carried 12.9 to 15.2 fF, about 6.8 fF of it coupling to other core nodes. Each stage was then stacked into four rows of four columns, 6.22 um wide, with its tap's first inverter in the fourth column, and the core nodes moved to metal4 tracks 1 um apart. The core nodes now carry 10.3 to 11.9 fF, as Ring layout, Wiring capacitance, gives.

## Stages sized for the schematic's wire

The stages were sized for the 2 fF of wire that the schematic assumed on each core node. On the full-length bus the ring deck gave a free half period of 2905 ps at tt in band 0 (a run on the extracted netlist of commit c361e24), and on the schematic a stand-in load of 5 fF on each core node already moved that band from 815 ps to 1195 ps. On the stacked floor plan, with the old stages, band 0 stayed above 1 ns at tt even with the pmos bias diode cut to half its units, and the four bands closed up to within 14 % of each other, because the inverting pairs no longer outran the starved current. Every stage device was doubled in width or units, the reset drivers and the dummy's gate loads with them, and the pmos bias diode was cut from four units to three. The layout draws the wider devices as two fingers and the starving devices in two rows of six, which widens the slot to 6.64 um, as Ring layout, Floor plan, gives.

## Bands off centre after the resize

With the doubled stages on the extracted layout of commit 33c6078 (ring deck runs through `signoff sim signoff/ring.toml ring`), tt kept band 3 at the low supply and ran it at 796.7 ps at the high supply, under the 800 ps of the ring drift row, and at ss_cold the deck's first band did not finish eight periods in 16 ns (1044.5 ps in band 0). At ss_hot the trapezoidal rule stalled with a time step of 1e-23 s. The ring deck now integrates with Gear, gives its first band 18 ns, and the pmos bias diode's three units were narrowed from 3 um to 2.65 um, which made tt keep band 2 at the low supply and run it at 781.3 ps. At 2.61 um the ring drift row reads 821.0, 824.2, 824.3 and 813.3 ps at tt, ss_cold, ss_hot and ff_hot. Note that at tt band 2 runs at 796.9 ps at the low supply, so a change that slows the ring by half a percent makes tt keep that band, which then runs at 774.4 ps at the high supply. The ring's half period falls by up to 10 % from the low to the high supply at ss_cold. One or two units more in the supply sink's sense device (trial runs at 2.65 um on the four corners, not kept) moved the tt figure by 3 to 5 ps only, probably because the sink runs against its cap there.
