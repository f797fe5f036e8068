# Phase select failures

## Delay that depends on the pair

Each bank of the phase select gathered the four gated taps of a half in a NAND of four, with four parallel pull-ups and a stack of four NMOS in which tap 0 (or 4) sat at the output and tap 3 (or 7) at the source. A rising tap turned its stack device off, and the node then rose through one pull-up that had to also charge every stack node between the output and that device. Tap 0 charged none of them and tap 3 all three, so the path from a tap to the bank's output grew with the tap's place down the stack. The even and odd clocks of a pair took their taps at the same place, so the phase select deck's mismatch between cke and cko did not show it.

The model placed pair p at pair 0's latency plus p mean tap steps of the ring_lag deck, 206.8 ps at tt and 211.8 ps at ss_cold, and the architecture allows 10 ps of pair mismatch within the 80 ps centring budget. Schematic runs of the drift deck on the earlier cell, with the taps and the phase select's outputs also saved, stepping the pair from 0 to 3 at code 0 and the nominal supply, give these delays from a rising tap to the phase select's rising output, in ps. Tap k + 4 through the odd bank agrees with tap k through the even bank within 1 ps.

| Tap | tt, band 2 | ss_cold, band 3 |
|---|---|---|
| 0 | 224.8 | 318.0 |
| 1 | 247.8 | 350.2 |
| 2 | 267.9 | 378.9 |
| 3 | 284.3 | 403.3 |

The phase select thus adds 59.5 ps at tt and 85.3 ps at ss_cold between pairs 0 and 3. In the same runs the ring's taps 0 to 3 span 617.2 ps at tt and 632.1 ps at ss_cold, within 4 ps of three mean steps. The drift deck's schematic runs over all pairs at code 0 put pair 3 676.4 ps after pair 0 at tt and 717.4 ps at ss_cold, 56.2 and 81.9 ps later than the model's instant. Pair 7 comes 678.7 and 720.8 ps after pair 4, 58.4 and 85.3 ps later than the model's. Pairs 0 and 4 take the first place of the stack, so the step from pair 3 to pair 4 is only 121.2 ps at tt and 78.9 ps at ss_cold, where the ring_lag deck's step across a reset is 179.7 and 164.4 ps.

The drift deck's run before training steps the pair from 0 to 3 one step at a time after pair 0 has settled and gives the latency of cke and cko at each of them. Pair k + 4 selects the same two taps as pair k with the halves exchanged, so pair k + 4 takes the odd latency of pair k as its even one and the even latency as its odd one, which completes path_latency_even_p0_ps to path_latency_odd_p7_ps. In schematic runs of the deck at tt, band 2 and code 0, the latencies so taken for pairs 4 to 7 lie within 0.18 ps of those of a run that stepped all eight pairs, and the run took 299 CPU s of analysis against 475 s for the eight pairs on a shared machine. The model takes its sampling instants from these figures in place of the ring's mean step, so that the phase select's delay at each pair reaches the codes that training finds. Each further pair is held for seven periods and measured over the last four, since a change passes through both taps for a period and the last edge from the old tap reaches cke up to 2.4 periods after the select moves at ss_cold.

### Fix

Each bank now gathers its eight gated taps in a tree of two-input gates. A NAND takes two gated taps, a NOR two such NANDs, and a NAND of the two NORs drives the output. Each series stack is split into two halves with the inputs in opposite order, so each input sits once at the top and once at the bottom, and the resting input of a gate holds the same devices on whichever input carries the tap. The rising tap edge passes only through parallel devices. Every tap thus meets the same gates at the same positions on its way to cke or cko. The enables, their registers and the gate of each tap are unchanged, so each tap's load and the runt-free pair change are as before.

The phase select deck now gives each pair's delay from the rising edge of its tap to the rising edge of cke, and from tap sel + 4 to cko, as psel_delay_even_p0_ps to psel_delay_odd_p7_ps. Each dwell of the select after the settle time gives one delay, from the last tap edge before the select moves on. psel_pair_spread_ps is the longest minus the shortest delay over every dwell, the larger of the two outputs. The figures below are schematic runs of that deck in the blocks bench before and after the change, each pair with the same delay line as load.

| Corner | Spread before, ps | Spread after, ps | Delay before, ps | Delay after, ps | psel_mismatch_ps before | psel_mismatch_ps after | psel_pj before | psel_pj after |
|---|---|---|---|---|---|---|---|---|
| tt | 60.8 | 1.6 | 224.0 to 284.2 | 228.0 to 229.2 | 1.18 | 0.41 | 0.164 | 0.165 |
| ss_cold | 85.8 | 2.2 | 304.1 to 389.7 | 305.6 to 307.7 | 2.01 | 1.82 | 0.148 | 0.150 |
| ss_hot | 71.0 | 0.5 | 305.4 to 376.3 | 310.4 to 311.1 | 0.54 | 0.53 | 0.159 | 0.160 |
| ff_hot | 46.0 | 1.1 | 181.9 to 227.6 | 186.4 to 187.4 | 0.70 | 0.78 | 0.196 | 0.200 |

The delay of each pair after the change, from its tap to cke, in ps, is below. Each odd delay to cko is within 1.8 ps of the even delay of the same pair.

| Pair | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 228.3 | 307.7 | 310.9 | 186.4 |
| 1 | 228.6 | 307.2 | 310.9 | 186.4 |
| 2 | 228.8 | 307.5 | 311.0 | 186.7 |
| 3 | 228.6 | 307.4 | 310.9 | 187.0 |
| 4 | 228.2 | 307.6 | 310.9 | 186.9 |
| 5 | 228.6 | 307.3 | 310.6 | 186.8 |
| 6 | 228.5 | 306.8 | 310.8 | 186.9 |
| 7 | 229.2 | 305.6 | 310.4 | 187.4 |

After the change no pair change gains or loses an edge at any corner, and the shortest high and low pulses are at least 782.0 and 605.2 ps, against 400. The energy rises by 0.8 % at tt and at most 2.1 %, at ff_hot. Each tap still drives one gate and one enable register in each bank, so its load is unchanged. The deck takes 22,634 to 25,055 Newton iterations over 5,692 to 5,974 time points after the change, within 1.4 % of the same corner before it, and 129 to 180 CPU s at each corner before and after on a shared machine.

## Delay that moved with the supply

In the drift deck with the real tap loads, the phase select's delay from a rising tap to its even output fell by 48.7 ps at tt from 1.71 to 1.89 V and by 42.0 ps at ss_cold from 1.71 to 1.8 V, a quarter of the clock path's move (the timing note, section Clock path drift over the supply range). Its tree of minimum gates took 274 ps at tt and 347 ps at ss_cold there, and each CMOS gate there gets faster as the supply rises. The gates that carry the rising tap edge were widened, while the devices on the taps stayed as they were, so the ring's taps and their copy in lane/tap_load.spice see the same gates. The stack device under each tap device (xng2, gated by the enable) went from 0.84 to 2.52 um, the pull-ups of the first NAND from 0.84 to 1.26 um, the pull-downs of the NOR from 0.42 to 0.84 um and the driver's pull-ups from 1.2 to 2.4 um. The copy's stack device follows the cell's, and the copy still draws 17.8 fC from a tap at tt on each edge (9.9 fF a phase select), where the whole cell now draws 17.1 fC rising and 17.8 fC falling.

In the drift deck the delay fell to 209 ps at tt and 259 ps at ss_cold, and its move to 41.3 ps at tt over the range and 34.1 ps at ss_cold from 1.71 to 1.8 V. The move fell less than the delay, since the taps' edges take 250 ps at tt and 320 ps at ss_cold from 20 to 80 % and the first gate, whose tap devices are unchanged, still switches on that ramp. The figures are from the held drift runs named in that section.

The phase select deck's rows before and after, from `python3 -m apulse.bench blocks --only phase_sel` on commit 3b83682 and from the same deck with the cell of commit 8b5dff6, all schematic, are below. Its taps come from kit inverters with fast edges, so its delays are shorter than in the clock path.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|---|
| psel_delay_even_p0_ps | 228.3 | 162.6 | 307.7 | 212.9 | 310.9 | 214.0 | 187.1 | 137.7 |
| psel_pair_spread_ps | 1.61 | 2.81 | 2.34 | 1.62 | 0.54 | 1.55 | 1.00 | 1.27 |
| psel_extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| psel_min_high_ps | 783.8 | 892.1 | 785.4 | 940.6 | 792.3 | 949.4 | 781.9 | 864.6 |
| psel_min_low_ps | 612.5 | 504.6 | 611.4 | 456.8 | 605.2 | 448.1 | 614.4 | 532.4 |
| psel_mismatch_ps | 0.64 | 1.66 | 1.72 | 1.46 | 0.53 | 0.91 | 0.81 | 0.55 |
| psel_pj | 0.165 | 0.185 | 0.150 | 0.165 | 0.160 | 0.178 | 0.199 | 0.225 |

The rows pair_spread, pair_change_edges, pair_change_high and pair_change_low hold at every corner. The shortest low pulse while pairs change falls by up to 157 ps, since the rising edge through the tree now comes sooner than the falling one, and is 448 ps at ss_hot against the row's 400. The energy rises by 10 to 13 %, and the deck costs 55 to 72 CPU s a corner after the change against 49 to 65 CPU s before, on a shared machine.

## Rising edge sped up ahead of the falling one

The widened gates above were taken back. They carry only the rising tap edge, so the phase select's output stayed high 108 ps longer at tt and 155 ps longer at ss_cold than before (psel_min_high_ps above), and the slicer clock with it. The dividers take each half's demux clock from the falling edge of its slicer clock, so every capture moved later by as much. In the CI run of commit fb984c4 the lane at ss_cold held cke high for 938 ps of its 1,600 ps period, ck4 came 166 ps after the falling edge, and the demux captured its bits 1.37 to 1.58 UI after the slicer clock's rising edge. The lane's measurement fails a capture more than 1.5 UI after its slicer clock, because it can no longer tell which decision the capture took, so the lane at ss_cold and lane16 at tt gave no figures. The cell is back to its sizes of commit 60914a1, and its copy's stack device in lane/tap_load.spice with it, at the cost of the 7 to 8 ps of supply drift that the change had saved. A faster phase select has to speed both edges alike.
