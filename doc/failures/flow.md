# The logic in the stock flow

## Setup at the slow Liberty corner

The first run of `python3 -m apulse.flow` took the logic through the stock OpenROAD flow on sky130hd with the slow library at 1.6 V and -40 °C and the fast one at 1.95 V and -40 °C. After placement the word clock's paths at the slow corner reached 26 ns against its 12.8 ns period, and 3,811 endpoints failed setup. The worst run from the sequencer's choice of the best bit and count (control.best_count, -13.6 ns before repair), from the margin scan's count (scan.count, -12.1 ns) and from the sixteen trainers' state, edge and reference registers (-8.3 to -2 ns across 2,000 endpoints). The slow library is about three times slower than the typical one, with 0.8 to 1.5 ns from clock to output of a flop and 0.4 to 0.5 ns of setup. The flow's setup repair after the clock tree moved the worst slack only to -8.2 ns and left 1,159 endpoints failing.

The cause is the logic's depth, not the flow. Each trainer evaluates a whole step of its search, its centre and its count comparisons in one word clock, and the sequencer compares the sixteen bits' counts in one chain. The fix is to register the deep steps, which adds words to training, or to share one pipelined arithmetic unit between the bits, which also takes most of the area. Neither is made yet, so setup_slow stays unmet in signoff/pending.

The odd group's crossing into the even half's clock in the gearbox has at least half a slicer period, 800 ps, by design. At the slow library a flop's clock to output and the next flop's setup alone take 1.1 to 1.5 ns, so this path fails there too (-1.3 ns after placement) whatever the placement. Taking the odd group on the even clock's falling edge for two of the four divider phases does not help, since some phase always lands 800 ps after its edge. The crossing needs a capture that the gearbox chooses from the dividers' phase, with one more odd group of history.

## Run time and routing

The logic is 65,651 cells after the flow's synthesis (620,820 um2), of which 9,412 are flops. The first run on four threads, with other simulations sharing the machine, took 8 minutes to synthesise, 14 to build and repair the clock tree and 41 in global routing, of which pin access took 25 minutes and 55 CPU minutes. Global routing ended with no overflow, met1 and met2 at 52 and 57 % of their capacity. The detailed router repeated the pin access and then took 62 minutes and 153 CPU minutes for its first pass, which left 71,744 violations, 40,405 of them shorts on met1. Its second pass started with that count, and the run was stopped there.

The flow then stopped the detailed router after its first pass and skipped the antenna repair that reroutes after it, so that it ended within CI's time. The split into two blocks below replaces that cap, and the router runs its normal passes again. That is far more than the 10 CPU minutes that the CPU table of the apulse architecture gives the flow. Hardening one bit's receive path and trainer once and placing sixteen copies would route about a sixth of the cells, and sharing one trainer between the bits would shrink the logic itself. Either is the fix for the next change of the flow.

## Hardening as a receive slice and a control block

The logic is now hardened as two blocks, each taken through the stock flow on its own. The receive slice holds one bit's gearbox, word buffer, aligner, checker and trainer, and is placed once beside each bit's analog slice, so that the gearbox's odd to even crossing stays inside it. The control block holds the transmit serialisers of the sixteen pins, the word clock's reset synchroniser, the sequencer, the margin scan, the registers and the scan's code multiplexers. Each slice synchronises its own word reset. The wires between the slices and the control block are budgeted by each block's port delays, 20 % of the clock period at each end, and their routing at the top is not built yet.

The control block has 1,825 ports. The stock flow's pin placer, with pins two tracks apart, found 1,410 places round a core at 45 % and stopped. With the pins a track apart, global routing ended with an overflow of 6 round a core at 35 % and of 12 round a core at 25 %, on met2 along the edges that hold the pins. The control block now keeps the pins two tracks apart round a core at 15 %.

| Figure | Receive slice |
|---|---|
| cells after the flow's synthesis | 3,641 |
| logic cells after the flow | 4,346 |
| logic area (um2) | 44,380 |
| core area (um2) | 85,548 |
| minutes of the stock flow, four threads | 27.5 |
| worst setup slack at the slow library (ns) | -0.486 |
| worst hold slack at the slow library (ns) | 0.114 |
| worst setup slack at the fast library (ns) | 0.472 |
| worst hold slack at the fast library (ns) | 0.143 |
| routing violations | 0 |
| antenna nets | 0 |

The slice's figures come from `python3 -m apulse.flow --dir /tmp/flowA --cores 8` on commit f240079, whose slice configuration is that of commit db7f77e, on four threads of a machine shared with other simulations, from the routed layout with its extracted parasitics. The detailed router took 19 of its 27.5 minutes, starting from 2,865 violations and ending at none after its normal passes. That run's control block stopped in global routing at the core of 25 %.

The control block has no routed figures yet. Its run alone on commit db7f77e, by the bench's own code for one block on four threads, gave 7,047 cells after synthesis, ended global routing with no overflow 14 minutes after it started, and began the detailed router with 6,873 violations, falling to 4,093 after its second pass. That run was still routing when this note was written. After the clock tree its setup repair left the slow corner at +0.061 ns and hold at +0.109 ns, on parasitics estimated from placement.

The slice fails setup at the slow library only in the gearbox. Its eight flops that take the odd group on the even clock's rising and falling edges are held to the crossing's 800 ps, and a flop's clock to output and the next flop's setup take more than that there (-0.486 ns, -3.40 ns over the eight). The gearbox now uses whichever of the two flops takes the group 4.0 ns or more after its edge, but both are still held to 800 ps, so setup_slow stays unmet until the crossing's constraint follows the gearbox's design.

## The split blocks in CI

The 1:2 now takes the odd group on the even clock's rising or falling edge, chosen by the odd offset that the align step finds, so the capture comes 4.0 ns or more after the odd edge, and the slice's constraints hold the crossing to 4.0 ns. The deep word-clock steps of the sequencer, the trainer, the scan and the checker are registered (doc/logic.md). With these, the flow bench in one run of .ci/run on a clean clone of commit a96eaa1 gave the figures below, from the routed layouts with their extracted parasitics, with both flows on four threads each while every other bench shared the machine.

| Figure | Receive slice | Control block |
|---|---|---|
| logic cells after the flow | 4,356 | 9,559 |
| logic area (um2) | 44,520 | 97,631 |
| core area (um2) | 85,548 | 460,469 |
| minutes | 48.1 | 72.6 |
| setup slack at the slow library (ns) | 1.410 | -0.195 |
| hold slack at the slow library (ns) | 0.166 | 0.092 |
| setup slack at the fast library (ns) | 2.767 | 4.185 |
| hold slack at the fast library (ns) | 0.157 | 0.119 |
| routing violations and antenna nets | 0 | 0 |

The control block's antennas needed the repair after the detailed router. A run that skipped it would have left the nets that the repair's 52 diodes fixed, so the repair stays, twice at most. In that run signoff started the flow 13 minutes in, after the offset samples. .ci/run now gives signoff a slot for every run, so the flow starts with the other benches; no run has shown that yet.

The control block misses setup at the slow library by 0.195 ns. Its worst path, on the global routes of the same run, runs from the scan's selected bit (scan_bit) through the per-bit code multiplexers to the reference_odd output ports. The launching flop sees 1.5 ns of clock insertion, and the output's budget outside the block is 20 % of the word clock, 2.56 ns. This is the second attempt at setup_slow. The fix is to register the code outputs in the control block, which costs a word of latency on every code change within the 11 words that each measurement already waits, or to move the multiplexers into the slices, which also takes 608 ports off the control block.
