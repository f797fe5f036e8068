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

## Cost, port budgets and links on the new partition

### Where the time went

The clean-clone CI run of 61499ba took 2,600 CPU s for the receive slice and 5,800 for the control block, against the 2,000 that the CPU table of the apulse architecture (section Budgets) gives both together. Its logs put most of it in the detailed router (1,855 and 4,528 CPU s). The detailed router's pin access repeats the global router's, and runs once more after each antenna repair that inserts a diode. On the slice each of these calls took about 300 CPU s. A call on the CI run's clock-tree database of the slice took 299 CPU s on one thread, the same as on four, so the thread count does not set it. A profile of that call spent about 43 % of its time in malloc and free.

### What was tried

The slice alone was taken through the flow by the bench's own code for one block, on a machine shared with other simulations. With the configuration of 645ef8f on four threads it gave the CI run's layout to the cell (4,356 cells, the same violations after each pass of the detailed router) for 2,183 CPU s in the flow's steps. Global placement took 53, global routing 308, of which pin access 300, and detailed routing 1,728, with two more pin accesses and a reroute after one diode. The runs below change one thing each unless the table says otherwise. CPU seconds move with the machine's load, so the table also gives what the tools did.

| Change | Run | Result | Kept |
|---|---|---|---|
| placement without timing, two threads | slice, whole flow, old partition | 2,086 CPU s, global placement 28, detailed routing 1,663 with 2,415 violations after its first pass against 2,692, setup slack at the slow library 0.922 ns against 1.410 | placement without timing kept; the thread count was not separated from it |
| a per-thread malloc cache as large as glibc allows (GLIBC_TUNABLES) | pin access alone, slice, one thread | 299 CPU s down to 189, with the same access points | kept |
| the detailed router taking the global router's access points (-no_pin_access) | detailed routing alone from the baseline's global routes | the same 2,692 violations after the first pass, then an abort in the reroute after the antenna repair, whose new diode had no access point | refused |
| one access point a pin (-min_access_points 1) | detailed routing alone from the baseline's global routes, with the malloc cache | 888 CPU s against 1,728, no violations; on the new partition's slice the router found no valid access pattern (DRT-0085) and stopped | refused |
| control block's core from 15 to 40 % | new partition | the 1,263 ports fit with pins two tracks apart, and routing ended clean | kept |

The two refused changes are the largest savings found. Both need the pin access to be taken once and kept, which the stock flow does not offer once a diode is added after routing.

### The blocks on the new partition

The logic change keeps each bit's codes and their scan override in its slice (Training logic, section Blocks), so the control block has 1,263 ports in place of 1,825. The figures come from `signoff sim signoff/apulse.toml flow --corner tt` on commit 96e9c4e, from the routed layouts with their extracted parasitics, with both blocks on four threads at once.

| Figure | Receive slice | Control block |
|---|---|---|
| ports | 137 | 1,263 |
| logic cells after the flow | 4,255 | 7,396 |
| logic area (um2) | 44,723 | 82,781 |
| core area (um2) | 87,024 | 156,750 |
| core utilisation setting (%) | 45 | 40 |
| minutes | 8.3 | 12.4 |
| CPU s, all threads and children | 1,225 | 2,320 |
| setup slack at the slow library (ns) | -0.161 | -0.118 |
| hold slack at the slow library (ns) | 0.117 | 0.087 |
| setup slack at the fast library (ns) | 1.739 | 1.735 |
| hold slack at the fast library (ns) | 0.135 | 0.114 |
| routing violations and antenna nets | 0 | 0 |

Both blocks together took 3,545 CPU s, against 2,000 in the budget, so the CPU row is still missed. In the run of b6ef791 before it, pin access took about 400 of the slice's 1,225 CPU s and about 810 of the control block's 2,219. The control block's antenna repair after routing inserted 7 diodes and then 3, and each round cost a pin access and a reroute, about 630 CPU s in all.

### Port budgets and links

Each SDC counts its port delays from the mean register clock arrival of the port's clock (at_mean_arrival, from the sign-off tool's SDC helpers), so the launching block's clock insertion is no longer charged against the outside. The word clock's ports are every port of the block less its clocks, its reset and the decisions, transmit and register ports named in the SDC, so a change of the logic's ports needs no edit there. A port that the generated table flow/port_delays.tcl holds takes its delays from it, and any other word-clock port takes 20 % of the period. `python3 -m apulse.flow --budgets RUN` writes that table from a run's reports. An input's latest and earliest delays are the other block's latest output arrival at the slow library and earliest at the fast one, and an output's delays are the other block's setup need at the slow library and its hold need, negated, at the fast one. Each corner's report gives every word-clock output's latest and earliest arrival and every word-clock input's setup and hold need, all from the mean register clock arrival.

The bench reads link_logic's connectivity with yosys and pairs each sending port with the ports its net reaches in another block, 834 links in all, among them the read chain from slice to slice. A link's setup slack is the period less the sender's latest arrival and the receiver's setup need, and its hold slack is the sender's earliest arrival less the receiver's hold need, both from the same run's reports. The worst of each folds into setup_slow_ns, hold_slow_ns, setup_fast_ns and hold_fast_ns. The wires between the blocks are not built, so no link figure holds a top-level wire's delay.

| Run | Link setup, slow (ns) | Link hold, slow (ns) | Link setup, fast (ns) | Link hold, fast (ns) |
|---|---|---|---|---|
| 69d16d8, 20 % budgets from the mean arrival | -1.058 | 1.365 | 5.068 | 0.418 |
| b6ef791, table from the run of 69d16d8 | 0.051 | 1.369 | 3.266 | 0.420 |
| 96e9c4e, table from the run of b6ef791 | -0.481 | 1.365 | 3.477 | 0.418 |

The run of 69d16d8 was taken by the bench's own code for each block on four threads, and its control block's detailed router still took one access point a pin. With 20 % of the period outside each end, the slice's aligned word reached its port 5.49 ns after the mean arrival, and the control block needed 8.37 ns from its port to the sequencer's comparison of every bit's word with the candidate's, so the link missed by 1.058 ns. Given the table generated from that run, the repair after the clock tree in the run of b6ef791 brought the slice's arrival in, and the links fit the word clock with 0.051 ns to spare. Each block's own slack in that run still held the other block's figures from the run before, so the control block missed by 0.744 ns against an arrival that the slice no longer had. The table was generated again from that run.

Given the second table, the slice could not bring its aligned word in to the control block's new need and ended 0.161 ns short, and the same link missed by 0.481 ns, from the slice's aligned[2] to the control block's aligned[178]. The tables do not settle on this link, since its two halves together take about the whole word clock: the slice's choice of the delayed word by word_delay and its port buffer, and in the control block the port buffer, the selection of the candidate bit's word from sixteen and the comparison of every bit's word with it. So setup_slow stays unmet. The fix is in the logic, to register the aligned word before the slice's port or the candidate word in the sequencer, which costs the comparison a word. Hold and the fast corner are met on every link.

The cost stays above the budget. The slice took 1,225 CPU s in both runs of the bench by signoff sim, against 2,183 for today's configuration of the old partition, and the control block took 2,219 and 2,320, against 5,800 in CI for the old partition. The next savings are in pin access: an antenna repair before the detailed router strong enough that none is needed after it, which saves the control block's reroutes, and then one pin access for both routers.

## Antenna repair before the detailed router, met1 and threads

### What was tried

Two further attempts were made at the CPU row, each judged by the routing violations, the antenna nets, the slacks and the links of the run of 96e9c4e above. The control block's antenna repair after the detailed router costs a pin access of the whole block and a reroute for each round, so the first attempt repaired antennas in global routing strongly enough to leave none after it. The second kept more of met1 free in global routing, since most of the detailed router's violations after its first pass were met1 shorts beside the cells' pins while met3 and met4 carried under a fifth of their capacity. All runs were on a machine that other flows and simulations shared, with load averages of 10 to 14 on 8 cores. A run's CPU seconds therefore rose by up to a third for the same work (the same violations after each pass), so the table also gives the router's violations after its first pass and its rounds of antenna repair.

The runs from the clock tree took the clock-tree database of the run of 96e9c4e through the flow's later steps by the bench's own code for one block, on four threads, and their minutes count from global routing. The slice alone ran the whole flow the same way on e16d88f's configuration less its antenna hook.

| Attempt | Run | CPU s | Minutes | Violations after the first pass | Antenna rounds after the router | Setup slow (ns) | Hold slow (ns) |
|---|---|---|---|---|---|---|---|
| none, the run of 96e9c4e | control, whole flow | 2,320 | 12.4 | 4,442 | 2 | -0.118 | 0.087 |
| a second repair in global routing to a ratio margin of 25 %, jumpers first | control, from the clock tree | 2,093 from global routing on | 12.3 | 4,465 | 1 (6 nets, 7 diodes) | -0.149 | 0.089 |
| the global routing repair by diodes only, to a ratio margin of 25 % (125 diodes) | control, from the clock tree | 1,688 from global routing on | 10.2 | 4,448 | 1 (3 nets, 4 diodes) | -0.312 | 0.083 |
| met1 at half its tracks in global routing | slice, whole flow | 1,146 | 8.4 | 1,859 against 2,677 | 1 (2 nets, 2 diodes) | -0.115 | 0.105 |
| met1 at half its tracks in global routing | both blocks, `python3 -m apulse.flow --dir build/r4 --cores 8` on 2bf75ef | 1,327 and 1,867, 3,193 together | 10.6 and 13.3 | 1,859 and 3,058 | 1 and 1 | -0.115 and -0.533 | 0.105 and 0.150 |

Every run ended with no routing violations and no antenna nets, and with the fast library's setup slack at 1.71 ns or more and its hold slack at 0.11 ns or more. The figures come from the routed layouts with their extracted parasitics. In the run of 2bf75ef the worst link at the slow library missed by 0.981 ns, from the slice's aligned[0] to the control block's aligned[176], against 0.481 ns in the run of 96e9c4e. Its hold and fast-corner links were 1.368, 3.468 and 0.419 ns.

The same configuration on two threads in place of four, from the control block's clock tree, took 223 CPU s for pin access against 244, and 291 and 268 CPU s for the router's first two passes against 298 and 268, with the same violations, while each step took 1.8 to 2.1 times as long. The thread count does not set the cost, and four threads keep the flow within CI's wall time. That run was stopped after its second pass.

### Why neither is kept

The nets that fail after the detailed router are not only the global router's nets near their ratio. With a second repair to a margin of 25 % the router still left 6 nets, as many as without it, and with diodes on every net within that margin 3 were left. The 125 diodes loaded the nets from the ports to the sequencer's comparison, and the slow setup slack fell by 0.19 ns. No margin was found that left no round of repair after the router without such loading.

Met1 at half its tracks cut the slice's first detailed routing from 752 to 455 CPU s and the control block's from 973 to 727, with about a third fewer violations after each pass. Both blocks then needed a round of antenna repair after the router, which the slice had not needed before and which took most of the saving back. Together the blocks took 3,193 CPU s, still over the 2,000 of the CPU table of the apulse architecture (section Budgets). The control block's slow setup slack fell from -0.118 to -0.533 ns and the worst link's from -0.481 to -0.981 ns, so the change was taken back.

The configuration stays that of 96e9c4e. The CPU row is still missed, and its largest single cost remains pin access, taken once in global routing, once in detailed routing and again after every round of antenna repair.

## Setup met with the aligned word registered

The link that the port tables could not settle ran from the slice's choice of the delayed word, through its port, to the control block's choice of one bit's word from sixteen and its comparison with every bit's word. The aligned word now leaves the slice from a register, a word after the word delay picks it (Training logic, section Blocks). Training is the same word for word with it, since the sequencer compares every bit's word at the same instant. `signoff sim signoff/apulse.toml flow --corner tt` on a82a5a8 ran with the table of 96e9c4e and gave the slice 0.293 ns of slow setup slack and the links 2.026 ns, while the control block missed by 0.118 ns against the slice's old arrival of 4.62 ns on aligned. The table was generated again from that run (df310fb), and the same command on df310fb gave the figures below, from the routed layouts with their extracted parasitics, with both blocks on four threads at once while a second flow and its probes shared the machine.

| Figure | Receive slice | Control block |
|---|---|---|
| ports | 137 | 1,263 |
| logic cells after the flow | 4,269 | 7,396 |
| logic area (um2) | 45,486 | 82,781 |
| core area (um2) | 88,784 | 156,750 |
| minutes | 14.5 | 18.8 |
| CPU s, all threads and children | 1,698 | 2,875 |
| setup slack at the slow library (ns) | 0.293 | 1.323 |
| hold slack at the slow library (ns) | 0.156 | 0.087 |
| setup slack at the fast library (ns) | 2.705 | 3.562 |
| hold slack at the fast library (ns) | 0.149 | 0.114 |
| routing violations and antenna nets | 0 | 0 |

The links' worst setup slack at the slow library is 2.026 ns, from the control block's buffer_restart to the slices, and their worst hold slack 1.375 ns at the slow library and 0.420 ns at the fast one, on the read chain from one slice to the next. So setup_slow is met, with every link fitting one period of the word clock, and the row leaves signoff/pending. The flow bench in the CI run of commit a7abd5d, whose flow is that of df310fb, printed the same cells, areas and slacks, in 21.1 and 25.8 minutes and 1,478 and 2,658 CPU s. The wires between the blocks are not built, so these figures hold no top-level wire.

## The CPU row after three attempts

Both blocks took 3,545 CPU s in the run of 96e9c4e, 4,573 in that of df310fb, where a second flow's load raised every step's CPU time, and 4,136 in the CI run of a7abd5d, against the 2,000 of the CPU table. The three attempts are the settings kept in section Cost, port budgets and links on the new partition (placement without timing, a larger malloc cache, the control block's core at 40 % on the new partition), which took the blocks from 8,400 CPU s to 3,545, then the antenna repair before the detailed router and met1 at half its tracks in section Antenna repair before the detailed router, met1 and threads, neither kept. The row stays unmet in signoff/pending with 3,545 CPU s as its best figure. Pin access, which the stock flow repeats in each router and after each round of antenna repair, is the largest cost left.

Two more settings were run after the CI run of a7abd5d, each as `python3 -m apulse.flow --dir build/run --cores 8` on a copy of that commit with one change to flow/config.mk, both at once on an otherwise idle machine, so each step shared the cores with the other run as in CI. Global placement without its routability mode took the control block's placement from 388 CPU s in CI to 25 and the slice's from 97 to 59, but the detailed router then worked longer, and both blocks took 3,998 CPU s with no violation, slow setup slack 0.163 ns in the slice and 1.017 ns in the control block, and the links at 1.898 ns. With the placement density also lowered from 0.6 to 0.5, the slice's router held 4 to 6 violations over several passes, and both blocks took 5,002 CPU s with the slice's slow setup slack at 0.003 ns. Neither is kept.

## Setup missed at the slice after the lock's moves

The lock's moves in the edges step (commit 8b596d1, doc/failures/logic.md) added a count of mismatches and a state to each trainer, 4,429 logic cells against 4,269 in the slice. `python3 -m apulse.flow --dir build/flow_check --cores 6` on that commit then missed setup at the slow library on the receive slice by 0.361 ns, on a path from the count's clean flag through the search's choice of end and the adder of its middle to its end test, which a chain of five buffers across the slice lengthened by 3 ns. That path existed before with 0.293 ns of slack. The search's middle and its end test now follow the registered ends combinationally, read in the word after the ends are written, so the count reaches only the ends' enables (commit 8869bbb). The behaviour is the same to the cycle, and the logic bench and the training on the four corners' blocks runs wrote the same traces. The same command on 8869bbb (build/flow_check2), with both blocks on three threads and the port delay table of df310fb, gave the figures below, from the routed layouts with their extracted parasitics.

| Figure | Receive slice | Control block |
|---|---|---|
| logic cells after the flow | 4,154 | 7,396 |
| logic area (um2) | 44,916 | 82,781 |
| core area (um2) | 87,294 | 156,750 |
| minutes | 11.4 | 12.7 |
| CPU s, all threads and children | 1,597 | 1,880 |
| setup slack at the slow library (ns) | 0.681 | 1.323 |
| hold slack at the slow library (ns) | 0.175 | 0.087 |
| setup slack at the fast library (ns) | 2.655 | 3.562 |
| hold slack at the fast library (ns) | 0.164 | 0.114 |
| routing violations and antenna nets | 0 | 0 |

The links' worst slacks were 2.013 ns of setup and 1.333 ns of hold at the slow library and 5.070 ns and 0.407 ns at the fast one. The port delay table was not generated again from this run.
