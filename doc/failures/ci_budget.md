# CI budget

CI runs every bench at its corners, the ring's configuration and the faults, and the CPU table of the plan bounds them: everything but the flow within 8,800 CPU s, so that CI also ends within its two hours on a 2-core machine, and CI's wall time on 8 cores within the flow bench's own plus 10 minutes. The run of .ci/run on a clean clone of commit 61499ba took 9,017 CPU s for everything but the flow and 2,664 s of wall time, where its run of commit 8e175f3 took 6,967 s and a clean-clone run of the same commit 40,682 CPU s for all benches and faults. Both figures of this run miss by a few percent, and so do the blocks bench's 600 CPU s a corner and the faults' 1,000 CPU s. A second run on a clean clone of commit 8c0f8df, whose code is the same, printed every design figure to the last digit and took 12,352 CPU s for everything but the flow and 3,645 s of wall time, with the flow's control block at 50.0 minutes. Its tt lane deck took 659 CPU s where the first run's took 368, for the same simulation, about 10.8 ms a Newton iteration against 6.0, so the CPU figures of one CI run move by half with the state of the machine. The lane's CPU a bit was 1.18 to 1.36 in the first run and 2.18 to 2.90 in the second, against 1.5. README.md, section Cost of CI, gives each bench's CPU by corner from that run.

## Attempts

1. The store of runs was removed, so each bench runs every deck whose figures it reads. The drawn ring is simulated from its extraction with parallel devices merged, which took the ring deck at tt from 100.4 to 43.7 CPU s and the lane bench's ring_lag, clk_rx and delay_line runs by 46 to 65 % (doc/ring_layout.md). The blocks bench runs no ring deck, whose held figure the ring's configuration holds. The delay line fault is aimed at a margin row held at ss_cold alone, and the ladder fault at the ladder bench's monotonic row, in place of the blocks bench at both slow corners and the offset bench's 30 samples.
2. The delay curve is one transient, with a quarter fewer Newton iterations than the 64 transients it replaced (doc/failures/block_benches.md). The clock receiver and pulse decks stop sooner. The lane deck's bench sources set no breakpoints, its Newton loop stops at 1 mV and 1 nA, and it stops at about 271 bits, which took it from 3.37 to 3.09 CPU s a bit on a loaded machine and to 1.18 to 1.36 in CI (doc/failures/lane.md). The offset bench ends each training word once its count is decided, which saved 13 % of its iterations (doc/failures/offset.md).
3. The drift deck's held runs were started at fractions of their own supply and shortened from 28 to 20 periods, which saved 28 % of their time points. That was taken back, because the held run at the low supply then found no operating point at ss_cold with the codes that the clean bench trained. A largest step of 20 ps, vntol 1 mV with abstol 1 nA, and reltol 2e-3 each moved the drift deck's latencies by more than 0.5 ps, so the deck is unchanged (doc/failures/block_benches.md, sections Deck lengths and Drift deck tolerances).

## Largest remaining costs

The drift deck is the largest. In the CI run the blocks bench at tt spent 216 CPU s on the latency run and 233 on the three held supply runs, of its 869, then 127 on the delay line and 100 on the phase select. The latency run takes 154 CPU s of the lane bench's 699 at tt, where the lane deck takes 368. The latency run must give all eight pairs at code 0 before training, and the supply runs hold the trained codes after it, so neither can take the other's place.

The faults' 1,170 CPU s are the delay line fault's blocks bench at ss_cold (1,021) and the logic fault's logic bench (149). The patched blocks bench spent 532 CPU s on its three held supply runs, more than at tt, since the patched line trains to other codes at ss_cold.

CI's wall time is the flow's 32.0 minutes, the 2.4 minutes by which the spec check ended after it, the fault check's 8.8 minutes, which signoff starts after every other check, and about a minute of installs and tests. The fault check's long pole is the patched blocks bench at ss_cold, whose latency run, training and held supply runs follow one another.

The offset and ladder benches are decks that signoff runs itself, so their CPU time is not counted apart. Together with signoff's own work they took the 754 CPU s of signoff/apulse.toml that no bench process counts.

The CPU time of a Newton iteration moved between 6.4 and 13 ms in the lane deck with the machine's load in the runs of these attempts, so the figures of one CI run move with how many runs share the machine. The offset bench's samples run together at the start, beside the benches' eight ngspice runs and the flow, on a machine of 8 cores.

## The run after the logic's partition

The plan's CPU table now allows 12,000 CPU s for all of CI and 2,000 for the flow, and CI aims at 30 minutes on 8 cores. The run of .ci/run on a clean clone of commit a7abd5d took 12,238 CPU s, of which the flow bench took 4,144, and 2,080 s of wall time, with both configurations signed off. All three figures are missed. The fourth attempt at the CI budget was the logic's partition and the flow's settings (doc/failures/flow.md), which took the flow from 6,187 CPU s in the run of 61499ba to 4,144 and its control block from 32.0 minutes to 25.8. The flow is still the largest single cost and the longest chain, and signoff's spec check ended 28.5 minutes in, 2.7 minutes after the flow. The fault check then took 5.1 minutes, where it took 8.8 in the run of 61499ba, and its patched blocks bench at ss_cold took 628 CPU s against 1,021.

| Bench | Budget (CPU s) | Run of 61499ba | Run of a7abd5d |
|---|---|---|---|
| flow, both blocks | 2,000 | 6,187 | 4,144 |
| blocks, a corner | 600 | 825 to 869 | 654 to 724 |
| lane, a corner | 400, then 1.5 a bit | 600 to 699 | 762 to 821 |
| lane deck, a bit | 1.5 | 1.18 to 1.36 | 1.80 to 1.93 |
| lane16 | 850 | 678 | 778 |
| logic bench | 300 | 192 | 167 |
| ring configuration | 400 | 225 | 109 |
| faults | 1,000 | 1,170 | 806 |

The benches' simulations are the same in both runs, with the same figures to the last digit, so the moves of the blocks, lane and lane16 benches come from the machine. The lane deck's CPU a bit, which met its 1.5 in the run of 61499ba, misses it here for the same work. The missed figures stand in signoff/pending with their best figures.

A second run of .ci/run on a clean clone of commit be22b5a, whose code is that of a7abd5d, also ended SIGNOFF PASS for both configurations. It took 13,192 CPU s, of which the flow bench took 4,462, and 2,059 s of wall time, so the same three figures are missed there too.

## The run after the slicer was widened

The run of .ci/run on a clean clone of commit 13b0a02, after the ladder was centred, the slicer's pairs widened, the offset bench given its replica crossing and the logic bench two more cases, took 13,384 CPU s, of which the flow bench took 4,219, and 2,074 s of wall time. It ended SIGNOFF PASS for the ring and SIGNOFF OPEN for signoff/apulse.toml with the project's row ladder_centring in signoff/pending.

| Bench | Budget (CPU s) | Run of a7abd5d | Run of 13b0a02 |
|---|---|---|---|
| flow, both blocks | 2,000 | 4,144 | 4,219 |
| blocks, a corner | 600 | 654 to 724 | 801 to 841 |
| lane, a corner | 400, then 1.5 a bit | 762 to 821 | 793 to 842 |
| lane deck, a bit | 1.5 | 1.80 to 1.93 | 1.61 to 1.83 |
| lane16 | 850 | 778 | 790 |
| logic bench | 300 | 167 | 251 |
| ring configuration | 400 | 109 | 127 |
| faults | 1,000 | 806 | 878 |

The blocks bench trains sixteen bits on each corner's model as before, and its deck runs are the same list. The same bench took 588 to 680 CPU s a corner in runs outside CI (`make blocks` on commits 8b596d1 and, at ss_hot with the widened slicer, c35bc49), so most of the rise in CI comes from the load on its machine. The logic bench's two new cases, lock_near_crossing and slow_corner, took it from 167 to 251 CPU s, within its 300. The offset bench's 30 samples took 1,765 s of ngspice's wall-clock analysis against 1,063, with the larger slicer and the replica's operating point. No attempt was made in this work to bring the totals back under the table, and the missed figures stand in signoff/pending with those of this run.

A second run of .ci/run on a clean clone of commit 115c5eb, whose benches run the same simulations as 13b0a02 with the post-processing of a deck called from one place, gave the same verdicts and every design figure the same to the last digit. It took 13,480 CPU s, of which the flow bench took 4,269, and 2,282 s of wall time.
