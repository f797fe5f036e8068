# Offset bench failures

## Integration tolerance moved the trip point

At ngspice's default reltol of 1e-3 the input search found the trip point 1.6 mV away from the one at 1e-5 (tt, no mismatch). At 2e-4 three mismatch samples rerun at 1e-5 were 1.25 to 2 mV off. The StrongARM resolves its input within a few tens of picoseconds while its drain nodes move by about a volt, so a relative tolerance on those nodes is larger than the overdrive. The deck runs at 1e-4. Six samples rerun at 1e-5 found the same raw trip point in five and one search step (0.25 mV) away in the sixth.

## Sampling instant

The first deck put the drive edge of the slicer clock 60 ps before each data boundary. The slicer samples later than that, so every edge was read at its new level, the ones count stayed near one half, and training stopped at code 11, 14 mV below the crossing (tt, no mismatch). The instant at which rising and falling edges turn the decisions over at the same threshold is 103 ps after the drive edge at tt. A sample with 30 mV of raw offset gave the same instant within 0.1 ps.

## Linear edges at other corners

With linear edges of 300 ps and the instant found at tt, the deck trained 6.6 to 8.9 mV away from the crossing at ss_cold, ss_hot and ff_hot (no mismatch). The aperture moves with the corner, and an edge of 0.33 mV/ps turns each picosecond into a third of a millivolt. Each edge now holds the crossing level for 200 ps around its boundary, and the same runs train within 1.9 mV at all four corners.

## Count window

The logic counts 16 words at each trial of its binary search. A decision costs about 0.17 CPU s in this deck at reltol 1e-4, so 16 words at each of the five trials would take about 110 s a sample, or 55 CPU minutes for 30 samples against the 10 minutes budgeted. The transient has no noise, so more words only repeat the same few cases. Each trial counts one word of eight decisions, two at each kind of boundary (high, low, rising and falling). Near the trained code the decisions on edges are marginal. Rerun at reltol 1e-5, two of six samples trained one code apart, both where a code's trip point lay within 0.2 mV of the crossing, so the trained offset of such a sample can move by one step of 3 mV.

## Input search

A bisection with a fresh transient at each level needs two decisions before the one it reads, because kickback moves the reference over the first decisions after the operating point. That cost 27 decisions a search. The search now pauses the transient after each decision and sets the next level there, and takes 11 decisions.

## Raw offset larger than planned (open)

Over 30 samples at tt (the offset bench run by signoff sim on the schematic) the raw offset has a sigma of 14.6 mV, so its 3 sigma is about 44 mV against the 25 mV that the voltage budget of the architecture (Budgets) assumes. The kit's threshold mismatch for one 4 um by 0.15 um PMOS of the input pair is 7.6 mV (5.9 mV um over the square root of the area), 10.7 mV for the pair, and the regenerative pairs add to it. The ladder's ±48 mV then leaves about 4 mV at 3 sigma for the rail mismatch (±11 mV) and the line's DC loss. All 30 samples trained inside the ladder (codes 7 to 25), and the largest trained offset is 3.1 mV.

Either of two cell changes restores the budget. An input pair of four times the area (8 um by 0.3 um) halves the pair's share, at the cost of pad capacitance, kickback and decision time. A ladder step of vddq/100 (4.5 mV at 0.45 V) spans about ±70 mV and leaves a trained offset of about one step, still well inside 12 mV. The cells are unchanged.
