# Receive data path failures

## Slicer latch held its last decision

The first rx_slicer drove a NOR set-reset latch straight from the StrongARM outputs. At tt every decision, at 2 mV and at 50 mV, repeated the first one. Each output node carries about 10 fF, and the latch input on it changes its gate capacitance with the latch state by a few femtofarads, because one series PMOS has its source at vdd and the other has its source floating low. The imbalance favoured the side that won last. Both outputs now drive identical inverters, and a NAND latch follows them, so the StrongARM load no longer depends on the stored decision.

## Slicer too slow at ss_cold for the first read point

With the current sizes the 2 mV decision at ss_cold reaches half vdd 774 ps after the clock, so the bench's first check of q at 700 ps read the previous decision. Smaller tail devices (1 and 2 um against 8 um inputs) were tried at tt and were slower still, and a 1 um tail failed the 2 mV decision outright. The check now reads q 100 ps before the next clock, and the clock-to-output time is reported as measured. The demux captures between 900 and 1,070 ps after the slicer clock at every corner, and the demux bench finds no error.

## Ladder settled too slowly

The first rx_ladder had 2 um poly units at about 100 uA, 2 um selector switches and a 2 pF decoupling capacitor. A change from code 0 to code 31 settled with a time constant near 7 ns, far longer than the two words that training allows. The units are now 4 um wide at about 200 uA, the switches 8 um and the capacitor 1.5 pF, and the same change settles to half a step within 11.9 ns at ss_hot.
