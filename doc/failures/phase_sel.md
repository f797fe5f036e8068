# Phase select failures

## Delay that depends on the pair

Each bank of the phase select gathers the four gated taps of a half in a NAND of four, with four parallel pull-ups and a stack of four NMOS in which tap 0 (or 4) sits at the output and tap 3 (or 7) at the source. A rising tap turns its stack device off, and the node then rises through one pull-up that must also charge every stack node between the output and that device. Tap 0 charges none of them and tap 3 all three, so the path from a tap to the bank's output grows with the tap's place down the stack. The even and odd clocks of a pair take their taps at the same place, so the phase select deck's mismatch between cke and cko does not show it.

The model placed pair p at pair 0's latency plus p mean tap steps of the ring_lag deck, 206.8 ps at tt and 211.8 ps at ss_cold, and the architecture allows 10 ps of pair mismatch within the 80 ps centring budget. Schematic runs of the drift deck with the taps and the phase select's outputs also saved, stepping the pair from 0 to 3 at code 0 and the nominal supply, give these delays from a rising tap to the phase select's rising output, in ps. Tap k + 4 through the odd bank agrees with tap k through the even bank within 1 ps.

| Tap | tt, band 2 | ss_cold, band 3 |
|---|---|---|
| 0 | 224.8 | 318.0 |
| 1 | 247.8 | 350.2 |
| 2 | 267.9 | 378.9 |
| 3 | 284.3 | 403.3 |

The phase select thus adds 59.5 ps at tt and 85.3 ps at ss_cold between pairs 0 and 3. In the same runs the ring's taps 0 to 3 span 617.2 ps at tt and 632.1 ps at ss_cold, within 4 ps of three mean steps. The drift deck's schematic runs over all pairs at code 0 put pair 3 676.4 ps after pair 0 at tt and 717.4 ps at ss_cold, 56.2 and 81.9 ps later than the model's instant. Pair 7 comes 678.7 and 720.8 ps after pair 4, 58.4 and 85.3 ps later than the model's. Pairs 0 and 4 take the first place of the stack, so the step from pair 3 to pair 4 is only 121.2 ps at tt and 78.9 ps at ss_cold, where the ring_lag deck's step across a reset is 179.7 and 164.4 ps.

The cell is unchanged. The drift deck's run before training now steps the pair from 0 to 7 one step at a time after pair 0 has settled and gives the latency of cke and cko at every pair, path_latency_even_p0_ps to path_latency_odd_p7_ps. The model is to take its sampling instants from these figures in place of the ring's mean step, so that the phase select's delay at each pair reaches the codes that training finds. Each further pair is held for seven periods and measured over the last four, since a change passes through both taps for a period and the last edge from the old tap reaches cke up to 2.4 periods after the select moves at ss_cold.
