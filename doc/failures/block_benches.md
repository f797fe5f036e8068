# Block bench failures

## Ring half period read before the stages settled

The ring deck started each band with a reset pulse and measured the half period over the second to sixth periods. A 30 ns run of band 2 at tt showed the half period falling from 865 ps in the first period to 807.9 ps from the eighth on, since the stages' starved rails and the bias take about five periods to reach where they run. The old window read 815.2 ps. The deck now starts the ring as a falling reset leaves it and measures the sixth to eighth periods, which reads 807.7 ps. In schematic runs of the ring deck before and after the change, the least half period of the kept band over the supply range fell from 813.4 to 806.2 ps at tt, from 813.8 to 808.2 ps at ss_cold and from 805.8 to 798.4 ps at ss_hot. At ss_hot band 3, kept at the low supply, runs at 798.4 ps at the high supply, under the 800 ps of the supply drift row. The cell is unchanged.

## Slicer kickback as large as the aperture step

The aperture search steps the input by 6 mV across the reference. When the step was timed on the slicer's own input, the kickback of about 2.6 mV at the clock edge crossed the reference before some steps arrived, and the measured instant came from the kickback. The instant is now taken on a copy of the input network with no slicer on it. At the default reltol of 1e-3 the aperture at tt came 1.1 ps earlier than at 1e-5, so the search runs at 1e-4, which agrees with 1e-5 within 0.2 ps.

## Slicer energy depended on the operating point

The slicer deck integrates the supply over eight decisions from the first clock edge. The latch's state at the operating point was low at tt and high at ss_cold, so the first decision changed the latch at tt and not at ss_cold. The deck now starts the latch low at every corner, which raised the ss_cold figure from 0.221 to 0.232 pJ.

## Clock receiver deck without its ring

Leaving the ring out of the clock receiver deck cut its cost by two thirds and kept its duty, delay, skew and energy within 0.05 ps and 0.1 %. The settling time of the duty loop moved from 47.2 to 40.8 ns at ss_cold, because the ring's lag dummies feed the edge generator's flops and so reach ckp. The ring stays in the deck.

## Shorter dwells in the phase select deck

Two tap periods and 115 ps at each pair left no even edge with a whole period on both sides, which the pair mismatch needs. Each pair is held for three periods and 115 ps, and the fourteen changes still walk across the whole tap cycle.

## First delay line edge after the operating point

Measuring the even path's first rising edge in place of its second moved the delay by up to 8 ps and the path mismatch from 1.3 to 9.7 ps at tt, since the line's code nets have not yet taken their share of charge from an edge. The deck keeps the second edge and stops each run 500 ps after the last edge of the code before.

## Drift deck start-up

Started from its operating point, where the duty loop's integrator sits at a rail, the ring ran free at its own period for about 50 ns at tt before the resets locked it. With the ring's core nodes, the duty loop's sense nodes and integrator and the threshold of clk_rx started near where they run, the ring locks at the first reset. Its latency then still settles, the remaining error shrinking by about a quarter each period from about 40 ps at tt, because the starved rails of each stage move with a time constant of several ns and sit at corner-dependent voltages. A supply step starts the same slow settling again. The runner therefore holds the first pair of the latency run for 18 periods and each supply of the drift runs for 28 periods from the start, and fails a run whose mean latency over its last four periods differs by more than 1.5 ps from the four before.

## Bench run time

The blocks bench ran its decks one after another in one process, and the lane and lane16 benches ran again the block decks and the latency run that the blocks bench runs at the same corner. With every bench and the flow sharing 8 cores, CI's blocks bench took an hour at each corner and its lane bench spent 4.5 to 6.2 CPU s a bit, against a budget of 2.

Each bench now runs its decks a few at once (APULSE_JOBS, 3 by default, each ngspice run on one thread). A drift run takes up to 1.3 GB and the block decks 0.1 to 0.9 GB, so three runs a bench keep the eleven benches that start together within the machine's 23 GB. The latency run starts as soon as ring_lag gives the band, and the drift deck's three supplies are three runs at once, each holding its supply from the start for the 28 periods that the run over the supplies held its first plateau. A run whose deck and every file it includes, comment lines aside, match a finished run is copied from build/cache instead of run again. The key is a hash of that text, ngspice's version and its start-up file, so a patched copy of the project or another rate or corner never takes another's result. A lock per key makes a second bench wait for the first's run. An entry whose log or any file it lists is missing or altered fails the bench. The store was removed later, since benches share no results, and each bench now runs every deck whose figures it reads (doc/failures/ci_budget.md). Each run folder holds the run's CPU and wall time in a cost file, and the bench prints them.

KLU in place of the default solver cut the phase select, delay line, clock receiver, ring and ring lag decks. Device bypass cut a 70 ns lane run from 720 to 482 CPU s but moved the trained sampling point by about 270 ps against the eye centre, and a 40 ps largest step in the delay line deck cut its time by a fifth but moved single code steps by up to 3 ps, so neither is used. The lane bench stops at 296 ns, which compares about 312 bits where the rows need 300, in place of the sources' 336 ns and 362 bits.

The table gives ngspice's CPU time of each run at tt from `python3 -m apulse.bench blocks --corner tt` on the shared machine, before and after these changes. The runs are schematic runs with the ring as extracted. CPU times of one deck differed by up to half between runs at different loads, so the before and after figures of a deck come from runs made under similar load. The drift deck's figure before is the analysis time of CI's run at tt.

| Run | Before (CPU s) | After (CPU s) | Change |
|---|---|---|---|
| delay_line | 871 | 598 | KLU |
| phase_sel | 349 | 176 | KLU |
| clk_rx | 201 | 148 | KLU |
| ring | 260 | 211 | KLU |
| ring_lag | 214 | 131 | KLU |
| latency | 426 | 426 | none |
| drift, three supplies | 733 in one run | 890 in three runs at once | held supplies |
| tx_ser8, rx_demux, pulse, rx_slicer, rx_ladder and the rest | 172 | 172 | none |
| blocks bench | 3,226 | 2,752 | |

With two runs at once (APULSE_JOBS=2) and the machine shared with other jobs, the blocks bench at tt took 32 minutes of wall time, where its decks one after another take 3,226 CPU s, about 54 minutes. The blocks bench at ss_cold, started while the lane bench at ss_cold was running, took the lane bench's delay_line, latency, pulse, rx_slicer and rx_ladder runs from the store and ended in 22 minutes after 2,087 CPU s. The lane deck took 1,959 CPU s for 312 bits at tt and 1,565 CPU s at ss_cold, against 2,229 and 1,865 CPU s for 362 bits in CI, so 6.4 and 5.2 CPU s a bit where CI's runs took 6.2 and 5.2. With the blocks bench's runs in the store, a lane bench runs only its lane deck, where before it ran another 1,767 CPU s of block decks and the latency run at tt. The lane's budget of 2 CPU s a bit is still not met.

At tt and ss_cold every figure of the block decks matched CI's run at commit 9dabcb0 within 0.06 ps, 0.01 % and the last printed digit. At the same codes the three held supply runs gave a clock drift of -97.36 ps at tt and 166.19 ps at ss_cold, where the run over the supplies gave -97.44 and 166.17 ps, with each supply's latency within 0.11 ps. The trained codes moved with the logic's own changes after that commit. The old logic trains the same block runs at ss_cold to CI's codes, and at those codes the model gives CI's margins to the last digit.

## Delay curve read before the line settled

The delay line deck ran one transient a code, each from its own operating point, and read the third rising and the second falling edge. The stages' bias settles from the operating point with a time constant of about 2.3 ns, so those edges read short. Single runs of code 63 over nineteen periods at tt read 1648.9 ps at the third rising edge and 1661.0 ps from the tenth on, where the time steps move single edges by up to 1 ps in a pattern that repeats every three periods.

A settled reference deck, benches/reference/delay_line_settled.sp, holds each code from its operating point for twelve periods and takes the mean of the tenth to twelfth edges. It lies outside the decks that the blocks bench runs. `make delay-settled CORNER=corner` runs it beside the delay line deck and prints the difference at each code, the largest and rms differences of the rising, falling and odd delays, and the row figures of both curves. It fails where any of these differ by more than 2 ps, about a quarter of the least code step, or the energy by more than 1 %.

The delay line deck now runs one transient of 320 ns. Code 0 holds for eight periods, and the code then counts up one every three periods through the same kit inverters, its bits changing at one instant 200 ps before a rising even input. A step takes about 700 ps to settle on the bit 5 load nets and moves the edges then in the line by up to 30 ps, and an edge's delay moves by about a tenth of any change in the edge before it in its path. The deck therefore reads the rising and falling inputs one period after the step, each behind an edge that entered the settled line. Their outputs leave the line 400 ps before the next step at code 63 at ss_cold. The delays come from trig and targ, since meas keeps seven digits of an instant, 0.1 ps late in the run.

Shorter dwells failed at tt. With two periods a code and the rising edge read 300 ps after the step, code 32 read 27 ps short while the bit 5 load net was still falling. With two and a half periods and the first edges after the step, the falling delay at code 32 read 2.9 ps long. Pulse sources for the taps stopped the run at ss_hot at 129.8 ns with a time step too small, also with the code held at 0, so the taps repeat a PWL period with the same edges.

The table compares both decks with the settled reference at each corner. The figures are schematic runs with the ring as extracted, each deck run alone through the project's ngspice runner with the corner's header, on the shared machine with the decks of commit 8b4746d. The ff_hot row comes from `make delay-settled CORNER=ff_hot`. CPU seconds moved with the machine's load by up to a factor of 2.6, as the one transient at tt took 92 CPU s in a quieter run with the same iterations and curve, so the table also gives ngspice's Newton iterations.

| Corner | Third edge against settled, largest rise, fall, odd (ps) | One transient against settled, largest rise, fall, odd (ps) | Least step, settled and one transient (ps) | Largest step, settled and one transient (ps) | Span, settled and one transient (ps) | CPU s, third edge and one transient | Iterations, third edge and one transient |
|---|---|---|---|---|---|---|---|
| tt | -12.2, -13.4, -8.6 | -1.2, -1.5, -0.8 | 9.19, 9.17 | 12.04, 12.03 | 666.0, 666.1 | 226, 243 | 103,005, 76,621 |
| ss_cold | -7.0, -8.0, -4.8 | -1.3, -1.4, -1.2 | 7.57, 7.34 | 10.15, 10.88 | 580.6, 579.4 | 226, 186 | 102,242, 76,404 |
| ss_hot | -9.1, -9.9, -6.5 | -1.1, 0.6, -0.7 | 8.80, 8.75 | 10.91, 10.91 | 604.1, 604.6 | 219, 172 | 97,331, 72,782 |
| ff_hot | -16.3, -15.2, -11.8 | -1.6, -1.1, -0.8 | 8.75, 8.84 | 11.74, 12.40 | 659.9, 659.9 | 203, 208 | 87,938, 74,637 |

The third edge read the span 5 to 11 ps short and the path mismatch 2.5 to 4.3 ps high at every corner. The one transient agrees with the settled curve within 1.7 ps at every code and corner and within 1.4 ps on the figures of both curves, and it takes about three quarters of the third edge deck's iterations. The settled reference took 755 to 810 CPU s a corner. Each code still needs three periods where the third edge deck simulated about three and a half, so the saving is smaller than the count of transients suggests. The rows on the deck hold at every corner: the least step is at least 7.34 ps, the largest step at ss_cold and ss_hot is at most 10.91 ps, and the span at ff_hot is 659.9 ps.

The fault patch that swaps code bits 4 and 5 in the delay line still applies. On a patched copy, `APULSE_CACHE=off APULSE_ONLY=delay_line python3 -m apulse.bench blocks --corner ss_cold` read a least step of -279.25 ps and a largest step of 159.51 ps, so the one transient still shows the line as not monotonic.

## Deck lengths

The drift deck's held runs were started with the clock path's nodes at fractions of the supply that they hold, and stopped after 20 periods in place of 28 (commit 7a027b3). That change was taken back. In the clean blocks bench at ss_cold of the fault check run on commit 60190ca (`signoff run signoff/apulse.toml --only faults`), the twin trained to band 3, pair 2, delay 46, and the held run at the low supply found no initial operating point for its transient (timestep too small on the forwarded clock's pad diode, after gmin and source stepping failed), so the bench failed. The same composed deck with its starts at fractions of the nominal supply ran to its end. Started at fractions of the nominal supply, the held runs at the low and high supplies fail the lock check when stopped at up to 17 periods at tt, so a 20-period run would fail its settling check, and the held runs keep their nominal starts and their 28 periods. The rest of this paragraph and the table record the change as it was tried. Started at fractions of their own supply, the held runs pass the lock check from 11 periods, and every held run at the trained codes passed the settling check, the mean latency over the last four periods against the four before, by the margin below. The figures come from held runs of 28 periods at the codes that the twin bit trained to in CI's run of commit 8892ea8, read at 20 and at 28 periods, with the cells of commit 8e175f3 and the ring as extracted. At tt and ss_cold the nominal supply's figures are the first 28 periods of the old run over the supplies, which is the same run until its first step. At tt the figure at 28 periods is from the held runs with the old starts, which give -97.34 ps with the new ones.

| Corner | Band, pair, delay | Largest move at 20 periods (ps) | clock_drift_ps at 28 periods | clock_drift_ps at 20 periods |
|---|---|---|---|---|
| tt | 1, 1, 34 | 0.53 | -97.36 | -97.30 |
| ss_cold | 3, 2, 49 | 0.51 | 166.17 | 166.48 |
| ss_hot | 3, 3, 34 | 0.47 | 130.90 | 131.06 |
| ff_hot | 0, 2, 47 | 0.11 | 37.74 | 37.75 |

The drift moves by 0.30 ps at most, at ss_cold, where the latency at the low supply still falls by 0.03 to 0.05 ps a period at the end of the longer run. The blocks bench of commit 7b21e5c at tt (`python3 -m apulse.bench blocks --corner tt`) trained the twin bit to the same codes and printed a clock_drift_ps of -97.30 ps and a drift_margin_ui of 0.3009, where the drifts of the held runs of 28 periods give 0.3010 on the same model. Its other figures of the changed decks are those in the tables below. The bench's supply runs of that commit at ss_cold, at the codes above, gave 166.48 ps, as read from the longer runs.

A run stepping through the supplies settles after each step about as long as a held run settles from its start. In the old run over the supplies at tt and ss_cold, the step to the low supply took 17 to 19 periods and the step to the high supply 20 to 21 to pass the check by 0.75 ps or less, where the held runs took 15 to 20 from their start. One stepped run would therefore cost as much CPU as the three held runs and take three times their wall time, so the bench keeps the held runs.

The latency run before training is unchanged. After 18 periods at pair 0 and code 0 its odd clock still moves by 0.77 ps at tt and 0.75 ps at ss_cold, and a pair change reaches both clocks only in the third period after it, so its dwells hold no spare periods. The supply runs hold the trained pair and delay code, so their nominal part gives the latency of one pair at one code, while the model needs the eight pairs' latencies at code 0 before training. The latency run therefore stays a run of its own.

The clock receiver deck measures eight periods from 60 ns in place of ten and stops at 75.2 ns in place of 80 ns. Its duty loop settles by 47.4 ns at ss_hot, the latest corner. The pulse deck starts its bit and the forwarded clock at 0.4 ns in place of 1 ns and stops at 7.8 ns, since it starts at rest from its operating point and the quiet level needs only the 0.3 ns before the bit. The clock receiver's figures before and after, from its deck at commit 8e175f3 with the shorter window read from the same runs, and at tt also from the deck of commit 6e564e2, are below, each cell giving the figure before and then after.

| Corner | clk_rx_duty_ps | clk_rx_delay_ps | clk_rx_skew_ps | clk_rx_settle_ns | clk_rx_pj |
|---|---|---|---|---|---|
| tt | -0.109, -0.095 | 498.32, 498.32 | 1.94, 1.95 | 34.41, 34.41 | 1.0575, 1.0575 |
| ss_cold | -6.093, -6.153 | 605.21, 605.25 | 3.62, 3.62 | 45.72, 45.72 | 0.6880, 0.6880 |
| ss_hot | -0.623, -0.719 | 661.38, 661.42 | 3.90, -3.89 | 47.38, 47.38 | 0.8670, 0.8671 |
| ff_hot | 5.999, 6.000 | 446.18, 446.18 | -5.71, -5.71 | 24.76, 24.76 | 1.6373, 1.6373 |

The skew is the larger of the rising and the falling skew, which at ss_hot are equal within 0.01 ps with opposite signs, so its sign there follows the window. The pulse deck's figures at tt and ss_cold are unchanged to their printed digits (pulse_peak_mv 166.772 and 162.902, clock_pad_ps 239.995 and 280.233), and its pulses on the model's 2 ps grid move by at most 0.07 mV.

The other block decks keep their lengths. The ring lag deck's taps still move by about 1 ps a period at the end of each band's dwell (ring_step_ps went from 214.1 to 213.2 ps over the last period of band 1 at tt), so a shorter dwell would change its figures. The serialiser deck's 128 bits cover PRBS7 once. Its largest time step of 10 ps sets most of its time points, but 20 ps moved tx_ser8_delay_ps by 1.7 ps and 40 ps by 8.1 ps. KLU left the serialiser deck's time unchanged and moved the demux deck's energy by 1.2 %. The slicer, ladder, driver, termination, pad and channel decks took 16 CPU s together at tt.

Moving the phase select's changes onto the taps' 0.2 ns grid, one change every three periods with 30 ps ramps, cut that deck's time points by 3.7 % and its iterations by 3.2 % at tt. The fourteen changes still walk across the whole tap cycle, but in steps of 200 ps against the taps that each one switches, where the deck's forward changes step by 85 ps. psel_min_low_ps moved from 612.49 to 613.62 ps, psel_pair_spread_ps from 1.61 to 0.88 ps and single pair delays by up to 0.93 ps, since each is read at another distance from a change, and psel_pj from 0.1647 to 0.1571 pJ. Three periods and 400 ps a pair kept psel_min_low_ps but took more time points than the deck has now. The deck is unchanged. Its energy depends on where its window falls. The same run integrated over two periods starting from 70.6 to 71.4 ns in steps of 0.1 ns gives 0.155 to 0.171 pJ.

The table gives each changed run's ngspice CPU time and time points at tt, the held runs' figures after being those of the change that was taken back. The runs before are from commit 8e175f3, those after from commit 7b21e5c, on the shared machine at loads of 2 to 10, so the time points and iterations show the change better than the CPU time.

| Run | CPU s before | Time points before | CPU s after | Time points after |
|---|---|---|---|---|
| drift, held at the low supply | 137.4 | 5,496 | 126.6 | 3,935 |
| drift, held at the high supply | 150.0 | 5,498 | 118.3 | 3,927 |
| drift, held at the nominal supply | not run alone | | 125.4 | 3,932 |
| clk_rx | 69.2 | 9,406 | 77.9 | 8,842 |
| pulse | 12.3 | 1,816 | 12.2 | 1,689 |

The held runs' Newton iterations fell from 23,685 and 24,357 to 17,328 and 17,897. The unchanged decks took, in the same run before, 66.0 CPU s for phase_sel, 44.3 for ring_lag, 38.4 for tx_ser8, 19.1 for rx_demux, 10.1 for rx_slicer and 3.8 for rx_ladder, and the latency run 229 CPU s at tt and 227 at ss_cold at a load of about 10. The whole blocks bench of commit 7b21e5c at tt spent 1,392 CPU s on its own runs at a load of 6 to 8, of which 457 went to the three held runs, 216 to the latency run, 267 to delay_line and 104 to the ring deck.

## Drift deck tolerances

The drift deck keeps ngspice's default tolerances (reltol 1e-3) and its largest time step of 10 ps, since each cheaper setting tried moved the latencies by more than 0.5 ps. Each setting ran in a copy of the deck of commit d9471b0 at tt, once as the held run at the nominal supply at the trained codes (band 1, pair 1, delay 34, references 10 and 10, 50 uA) through apulse.drift.run_held, and once as the latency run before training (band 1, pair 0, delay 0) through apulse.drift.run with the nominal supply alone. The runs went through the project's ngspice runner with APULSE_CACHE=off, three at once on the shared machine at a load of about 7. They are schematic runs with the ring as extracted. A setting would have been kept only where path_latency_ps of the held run and every pair's even and odd latency of the latency run stayed within 0.5 ps of the present deck, and both runs still passed the settling and lock checks.

| Setting | Held run, iterations | Held run, time points | Held run, CPU s | Latency run, iterations | Latency run, time points | Latency run, CPU s | Largest move, held run (ps) | Largest move, latency run (ps) |
|---|---|---|---|---|---|---|---|---|
| present deck | 17,152 | 3,931 | 79.6 | 34,725 | 7,678 | 227.5 | | |
| largest step 20 ps | 14,524 | 2,751 | 66.9 | 30,230 | 5,444 | 208.6 | +1.15 | +3.29 |
| vntol 1e-3 and abstol 1e-9 | 15,842 | 3,930 | 100.1 | 28,749 | 7,689 | 194.8 | -0.53 | -0.82 |
| reltol 2e-3 | 15,725 | 3,589 | 90.2 | 29,395 | 7,008 | 146.5 | -0.75 | -0.84 |

The largest step of 20 ps saved 15 % of the held run's iterations and 30 % of its time points, and 13 % and 29 % of the latency run's, but moved pair 3's even latency by 3.29 ps and pair 2's odd latency by 2.95 ps. The wider voltage and current tolerances saved 8 % of the held run's iterations and 17 % of the latency run's but no time points, and moved the held run's latency by 0.53 ps. Their latency run failed the lock check, since pair 3's window of two periods held one rising edge of cke where two are needed. The latency run's move in the table comes from the same run measured again with the window's edge tolerance widened from 0.5 to 20 ps. A reltol of 2e-3 saved 8 % of the held run's iterations and 15 % of the latency run's, and 9 % of the time points of each, and moved every latency earlier by 0.50 to 0.84 ps. CPU seconds moved with the machine's load, as the run with the wider tolerances took more CPU than the present deck with fewer iterations, so the iterations and time points give the saving.

Every setting moved the latencies by 0.5 to 3.3 ps, the step limit later and the two tolerances earlier, so the present deck's latencies are themselves probably no closer than about a picosecond to a tighter run. None was run at ss_cold, since none passed at tt.

In the present deck's latency run at tt, pair 3's first counted rising edge of cke falls 0.24 ps before the start of its measured window, inside the window's 0.5 ps edge tolerance, and the edge two periods later falls 0.65 ps after the window's end. A move of the even clock by a few tenths of a picosecond can therefore leave one edge in the window and fail the lock check.
