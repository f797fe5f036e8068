# Ring layout failures

## Full-length core bus

The first floor plan put the eight stages in schematic order, each 14.69 um wide, over a bus of metal1 tracks that ran the whole 118 um row, so that every core node saw the same wire. Extraction of that layout, at commit c361e24, found 30.0 to 31.3 fF on each core node and 28.7 to 28.9 fF on the dummy's outputs, against 2 fF in the schematic, which slows the ring far past the 800 ps half period the clocking needs. The stages were reordered so that every core node pair spans three stage pitches, and the bus was removed.

## Wide stage slot

The first reordered floor plan kept one row of pmos over nmos for each stage, six device columns wide, with the starving devices moved to a row above. The slot was 9 um wide and the core nodes ran on metal3 tracks 0.7 um apart over the row. Extracted at commit ddf62c3, the core nodes carried 12.9 to 15.2 fF, about 6.8 fF of it coupling to other core nodes. Each stage was then stacked into four rows of four columns, 6.22 um wide, with its tap's first inverter in the fourth column, and the core nodes moved to metal4 tracks 1 um apart. The core nodes now carry 10.3 to 11.9 fF, as Ring layout, Wiring capacitance, gives.

## Stages sized for the schematic's wire

The stages were sized for the 2 fF of wire that the schematic assumed on each core node. With the 10.3 to 11.9 fF that the stacked floor plan carries, the half period at tt and band 0 was about 2900 ps, from a ring deck run on the extracted netlist and a ring deck run on the schematic with a stand-in load of that size. Every stage device was doubled in width or units and the pmos bias diode was cut from four units to three, so the stages carry the drawn wire at the schematic's half periods. The layout draws the wider devices as two fingers and the starving devices in two rows of six, which widens the slot to 6.64 um, as Ring layout, Floor plan, gives.
