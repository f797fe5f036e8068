# Receive data path failures

## Slicer latch held its last decision

The first rx_slicer drove a NOR set-reset latch straight from the StrongARM outputs. At tt every decision, at 2 mV and at 50 mV, repeated the first one. Each output node carries about 10 fF, and the latch input on it changes its gate capacitance with the latch state by a few femtofarads, because one series PMOS has its source at vdd and the other has its source floating low. The imbalance favoured the side that won last. Both outputs now drive identical inverters, and a NAND latch follows them, so the StrongARM load no longer depends on the stored decision.

## Slicer too slow at ss_cold for the first read point

With the current sizes the 2 mV decision at ss_cold reaches half vdd 774 ps after the clock, so the bench's first check of q at 700 ps read the previous decision. Smaller tail devices (1 and 2 um against 8 um inputs) were tried at tt and were slower still, and a 1 um tail failed the 2 mV decision outright. The check now reads q 100 ps before the next clock, and the clock-to-output time is reported as measured. The demux captures between 900 and 1,070 ps after the slicer clock at every corner, and the demux bench finds no error.

## Ladder settled too slowly

The first rx_ladder had 2 um poly units at about 100 uA, 2 um selector switches and a 2 pF decoupling capacitor. A change from code 0 to code 31 settled with a time constant near 7 ns, far longer than the two words that training allows. The units are now 4 um wide at about 200 uA, the switches 8 um and the capacitor 1.5 pF, and the same change settles to half a step within 11.9 ns at ss_hot.

## Twin's references off the ladder's middle at the slow corners (open)

The blocks bench's project row ladder_centring holds the larger distance of the twin bit's two trained references from the ladder's middle, between codes 15 and 16, to at most 7 mV. The twin has no offset, so the row reads where its crossing falls on the ladder. The blocks bench on commit 8b596d1 (`APULSE_JOBS=3 make blocks CORNER=...`, the model with the ladder from the schematic) read 1.60 mV at tt, 7.38 at ss_cold, 10.34 at ss_hot and 5.20 at ff_hot, so the row fails at both slow corners. The figures below come from the same runs, the levels from the model on each run's folder at the codes where the twin trained its references.

| Figure (mV unless stated) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ladder's middle | 83.23 | 77.86 | 77.85 | 88.84 |
| half the received swing | 83.64 | 80.28 | 82.11 | 86.52 |
| level a reference trained at the model's crossing converges to | 87.64 | 77.65 | 87.15 | 93.56 |
| odd instant after the even one, less a UI (ps) | 2.9 | 14.1 | 12.3 | 5.6 |
| even half's instant from the crossing (ps) and its level | -9.6, 84.17 | -9.5, 71.45 | -11.8, 83.28 | -0.6, 93.46 |
| odd half's instant from the crossing (ps) and its level | -6.7, 85.95 | 4.6, 79.99 | 0.4, 87.44 | 5.1, 95.41 |
| twin's even and odd codes | 16, 16 | 13, 16 | 17, 19 | 17, 17 |

Three terms add up, and none of them is a fault of the model or the logic. The ladder's middle lies 2.4 and 4.3 mV under half the received swing at ss_cold and ss_hot. The level that PRBS7 trains a reference to at the crossing is not half the swing, since the pattern's transitions at that instant are not symmetric about it: it lies 4.0, 5.0 and 7.0 mV above it at tt, ss_hot and ff_hot and 2.6 mV under it at ss_cold. And the halves sample 12 to 14 ps apart beyond a UI at the slow corners, from the received clock's duty error and the pair latencies, where that level moves 0.3 to 0.6 mV a ps, so the two halves of the twin train 8.5 mV apart at ss_cold and 4.2 mV apart at ss_hot. Rounding to a code adds up to half a step. The budget's 7 mV of centring error holds the first term only.

Three attempts were recorded, and the ladder stays as first centred.

| Attempt | Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| the middle at 0.185 of vddq, as built | blocks bench on commit 8b596d1, ladder_centring_mv | 1.60 | 7.38 | 10.34 | 5.20 |
| units 3.6 um long in place of 0.9 um, so that the poly's heads take under a tenth of a step and the ladder's ratio holds over the corners | `signoff sim signoff/apulse.toml ladder` on the ladder of commit e69fb98 so changed, ladder's middle in fractions of vddq | 0.1849 | 0.1840 | no figure | 0.1858 |
| the middle at 0.1875 of vddq, with the widened slicer | `make blocks CORNER=ss_hot` on commit c35bc49 with the ladder's bottom resistor 13.25 um long, ladder_centring_mv | | | 7.36 | |

The longer units moved the ladder's middle by at most 1.8 mV towards half the swing, but the code change of the ladder deck then settled in 15 to 18 ns, twice as long as before, and at ss_hot not within the deck's 20 ns window, so they were not kept. With the middle at 0.1875 of vddq the twin trained codes 16 and 18 at ss_hot, 7.36 mV above the middle. The arithmetic of the first attempt's levels shows why no placement of the middle meets the row. At the one vddq of both slow corners the even half at ss_cold trains at 71.5 mV and the odd half at ss_hot at 87.4 mV, 16 mV apart, so one middle cannot lie within 7 mV of both, and a ladder middle swept from 0.180 to 0.200 of vddq over the four runs' trained levels leaves the worst corner 7.6 mV or more away. The clean-clone CI run of commit 13b0a02, with the widened slicer and the middle at 0.185 of vddq, read 4.80, 10.34, 13.29 and 5.20 mV at tt, ss_cold, ss_hot and ff_hot, with the twin's references at codes 17 and 17, 12 and 16, 18 and 20, and 17 and 17. The slicer's later aperture moved the twin's instants and spread its halves further at the slow corners. The row stands in signoff/pending with those figures. The terms that would bring it in lie outside the ladder, in the crossing level of the received pattern and the spacing of the two halves' instants, or else the spread between the halves needs its own term in the budget's stack, where 25 mV of raw offset at 3 sigma, 11 mV of rail mismatch and 7 mV of centring leave 2.8 mV of the ladder's 45.8 mV reach below its middle at ss_cold.
