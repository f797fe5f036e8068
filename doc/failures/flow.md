# The logic in the stock flow

## Setup at the slow Liberty corner

The first run of `python3 -m apulse.flow` took the logic through the stock OpenROAD flow on sky130hd with the slow library at 1.6 V and -40 °C and the fast one at 1.95 V and -40 °C. After placement the word clock's paths at the slow corner reached 26 ns against its 12.8 ns period, and 3,811 endpoints failed setup. The worst run from the sequencer's choice of the best bit and count (control.best_count, -13.6 ns before repair), from the margin scan's count (scan.count, -12.1 ns) and from the sixteen trainers' state, edge and reference registers (-8.3 to -2 ns across 2,000 endpoints). The slow library is about three times slower than the typical one, with 0.8 to 1.5 ns from clock to output of a flop and 0.4 to 0.5 ns of setup. The flow's setup repair after the clock tree moved the worst slack only to -8.2 ns and left 1,159 endpoints failing.

The cause is the logic's depth, not the flow. Each trainer evaluates a whole step of its search, its centre and its count comparisons in one word clock, and the sequencer compares the sixteen bits' counts in one chain. The fix is to register the deep steps, which adds words to training, or to share one pipelined arithmetic unit between the bits, which also takes most of the area. Neither is made yet, so setup_slow stays unmet in signoff/pending.

The odd group's crossing into the even half's clock in the gearbox has at least half a slicer period, 800 ps, by design. At the slow library a flop's clock to output and the next flop's setup alone take 1.1 to 1.5 ns, so this path fails there too (-1.3 ns after placement) whatever the placement. Taking the odd group on the even clock's falling edge for two of the four divider phases does not help, since some phase always lands 800 ps after its edge. The crossing needs a capture that the gearbox chooses from the dividers' phase, with one more odd group of history.

## Run time and routing

The logic is 65,651 cells after the flow's synthesis (620,820 um2), of which 9,412 are flops. The first run on four threads, with other simulations sharing the machine, took 8 minutes to synthesise, 14 to build and repair the clock tree and 41 in global routing, of which pin access took 25 minutes and 55 CPU minutes. Global routing ended with no overflow, met1 and met2 at 52 and 57 % of their capacity. The detailed router repeated the pin access and then took 62 minutes and 153 CPU minutes for its first pass, which left 71,744 violations, 40,405 of them shorts on met1. Its second pass started with that count, and the run was stopped there.

The flow now stops the detailed router after its first pass and skips the antenna repair that reroutes after it, so that it ends within CI's time, and the violations that pass leaves are printed as flow.violations, unmet. That is far more than the 10 CPU minutes that the CPU table of the apulse architecture gives the flow. Hardening one bit's receive path and trainer once and placing sixteen copies would route about a sixth of the cells, and sharing one trainer between the bits would shrink the logic itself. Either is the fix for the next change of the flow.
