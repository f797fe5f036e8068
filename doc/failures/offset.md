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

## Raw offset larger than planned

Over 30 samples at tt (the offset bench run by signoff sim on the schematic) the raw offset had a sigma of 14.6 mV, so its 3 sigma was about 44 mV against the 25 mV that the voltage budget of the architecture (Budgets) assumes. All 30 samples trained inside the ladder (codes 7 to 25), and the largest trained offset was 3.1 mV.

### Cause

A voltage source of 10 mV in series with one device's gate moved the trip point as below, in a deck of the slicer alone with an ideal reference at 85 mV, a 25 ohm line and no mismatch (tt, the bisection of the offset bench, not committed). With the kit's threshold mismatch of 5.9 mV um for a PMOS and 3.4 mV um for an NMOS over the square root of the area, the regenerative PMOS pair gave as much offset as the input pair.

| Pair | First slicer (um) | Moved by 10 mV (mV) | Share of raw sigma (mV) | Kept slicer (um) | Moved by 10 mV (mV) | Share of raw sigma (mV) |
|---|---|---|---|---|---|---|
| input | 4 by 0.15 | 10.0 | 10.7 | 12 by 0.15 | 10.0 | 6.2 |
| regenerative PMOS | 4 by 0.15 | 11.25 | 12.0 | 24 by 0.15 | 9.75 | 4.3 |
| regenerative NMOS | 2 by 0.15 | 2.75 | 2.4 | 12 by 0.15 | 3.5 | 1.2 |
| reset devices, output inverters | | 0 | 0 | | | |

The shares add to 16.3 mV in quadrature against the 14.6 mV measured with the first slicer, and to 7.6 mV against the 7.4 mV measured with the kept one.

### Sizing

Longer devices were refused. With every pair at 0.3 um the 2 mV decision failed at tt and the 50 mV one took 665 ps, and a regenerative PMOS pair of 16 by 0.3 um failed the 2 mV decision at ss_cold, because a longer gate loads the outputs that regenerate. Width at the minimum length keeps the regeneration's current and capacitance in proportion, but the input pair's gate charge kicks the reference, which the ladder holds through about 1.7 kohm and 1.5 pF, while the line recovers through 25 ohm. The kick through those unequal impedances is a systematic offset, which training removes but which the 2 mV decision of the slicer deck reads. With every pair four times as wide (16 um input devices) the kick reached 9.8 mV and the 2 mV decision failed at tt. With 12 um input devices it failed too while the regenerative pairs were 16 and 8 um, and passed with 24 and 12 um. The input pair therefore grew three times, to 12 um, and the regenerative pairs six times, to 24 um for the PMOS and 12 um for the NMOS, with the tail, the clock inverter and the resets scaled to drive them. A regenerative PMOS pair of 32 um would take, by its share, about 1 mV off the 3 sigma, but it took the 2 mV decision to 887 ps at ss_cold, 37 ps before the demux's earliest capture. These sizings were screened with the slicer deck at tt and ss_cold, and the kept one is the first that ran the 30 samples.

On commit eb5e865 `signoff sim signoff/apulse.toml offset --corner tt` (schematic, mismatch) gave the figures below. The before column gives the offsets of the clean-clone CI run and the cost of `signoff sim signoff/apulse.toml offset --corner tt --samples 30 -j 3 --schematic` on commit e69fb98, with the first slicer and the crossing at 2/9 of vddq. That run read a raw sigma of 14.9 mV about a mean moved by the recentred ladder.

| Figure, 30 samples at tt | Before | After |
|---|---|---|
| raw offset, sigma (mV) | 14.6 | 7.40 |
| raw offset, mean plus 3 sigma (mV) | about 44 | 23.3 |
| largest raw offset (mV) | 30.1 | 14.5 |
| largest trained offset (mV) | 3.1 | 3.4 |
| trained codes | 7 to 25 | 10 to 19 |
| crossing, least to greatest (mV) | | 80.7 to 86.6 |
| ladder middle less the crossing (mV) | | -3.3 to 3.4 |
| ngspice's analysis time, all samples (s) | 355 | 495 |
| Newton iterations, all samples | 849,548 | 982,009 |

The crossing comes from a replica of the lane's driver, route and termination in each sample, so the raw offset also holds that sample's crossing, whose sigma is 1.6 mV from the poly mismatch of rx_term and the driver's series resistor. Held on through the transients the replica tripled the Newton iterations of a sample (115,528 against 33,422 in sample 1), so the deck turns its rails off once the operating point has read the crossing, which leaves every figure of that sample unchanged. The iterations rose 16 % with the larger slicer.

### Cost in the slicer

The slicer deck's figures, from `APULSE_ONLY=rx_slicer,rx_demux APULSE_JOBS=3 python3 -m apulse.bench blocks --corner CORNER` (schematic), with the first slicer on commit f1ba48f and the kept one on commit eb5e865. The input capacitance is the larger of the clock-low and the decided states at 100 MHz, and the decided state is always the larger.

| Figure | tt, before | tt, after | ss_cold, before | ss_cold, after |
|---|---|---|---|---|
| input capacitance on the line node (fF) | 5.4 | 16.2 | 5.4 | 16.1 |
| kickback on the reference (mV) | 2.49 | 7.04 | 1.74 | 5.04 |
| aperture after the clock pin (ps) | 83.9 | 105.0 | 120.1 | 152.7 |
| decision at 2 mV (ps) | 420 | 449 | 774 | 812 |
| decision at 50 mV (ps) | 345 | 379 | 483 | 549 |
| energy a decision (pJ) | 0.28 | 0.77 | 0.23 | 0.59 |
| earliest demux capture after the slicer clock (ps) | 901 | 896 | 924 | 913 |

At ss_cold the 2 mV decision reaches half vdd 101 ps before the earliest capture, against 150 ps with the first slicer. The demux deck found no error at tt, ss_cold, ss_hot and ff_hot with the kept slicer, and the receive data path took 0.99 pJ a bit at tt against 0.54. The offset deck's sampling instant was moved from 103 to 124 ps after its drive edge by the 21 ps that the aperture grew at tt, and was not searched again.

## Cost of a sample

The offset bench's 30 samples cost 1,078 s in the clean-clone run against the 600 CPU s of the architecture's budget (Budgets). On commit cb56ec3, `signoff sim signoff/apulse.toml offset --corner tt --samples 30 -j 2` (schematic, mismatch) took 588 CPU s of signoff and its ngspice runs, 19.6 CPU s a sample, with 32,435 Newton iterations and 8,976 time points a sample. Samples 1 to 4, rerun with an uncommitted copy of the deck that reads the ngspice process's CPU time after each step, show where a sample's time goes.

| Step of a sample | CPU s | Iterations |
|---|---|---|
| model loading and parsing | 0.70 | none |
| operating point | 0.04 | counted in the next step |
| input search at code 16, 11 decisions | 3.24 | 4,811 |
| training, five words of 10 decisions | 12.81 | 22,794 |
| input search at the trained code, 11 decisions | 2.80 | 4,726 |

A decision costs about 450 iterations and 125 time points wherever it falls, so the cost follows the 72 decisions a sample. ngspice 45 prints its total analysis time as wall time. A run sharing its core with a busy loop printed 3.02 s against 1.46 s of its process's CPU, and the 30 samples above print 666 s in all against 588 CPU s. The project's accounting reads these totals, so the bench's figure grows with the machine's load.

### Kept

A training word now ends once five ones or four zeros settle its count, which the remaining decisions cannot change. In the 30 samples below, 147 of the 150 words ended after six counted decisions. The transient pauses 0.4 ns after each output point, where nothing switches, because a pause sets a breakpoint. On commit 219305f the same command gave every one of the 30 samples the same trained code and the same raw and trimmed offsets as on cb56ec3, with 28,279 iterations and 7,833 time points a sample, 12.8 % fewer. It took 526 CPU s, 17.5 CPU s a sample. Scaled by iterations, the clean-clone run's 1,078 s would become about 940 s.

### Refused

Each setting below ran samples 1 to 4 at tt with the same command on the deck of cb56ec3, or on that of 219305f where marked, some of them with KLU as noted. A setting is kept only if every sample keeps its trained code and moves neither offset by more than 0.1 mV. The deck's own run lies within one search step (0.25 mV) of a run at reltol 1e-5 in both offsets of sample 4 and equals it in the others.

| Setting | Iterations a sample | Codes changed | Largest move of raw offset (mV) | Largest move of trimmed offset (mV) |
|---|---|---|---|---|
| deck of cb56ec3, reltol 1e-4 | 32,332 | 0 | 0 | 0 |
| deck of 219305f (marked) | 28,301 | 0 | 0 | 0 |
| reltol 1e-5 | 65,447 | 0 | 0.25 | 0.25 |
| reltol 2e-4 | 26,444 | 1 | 0.25 | 3.5 |
| reltol 1e-3 | 17,891 | 0 | 2.75 | 3.75 |
| trtol 14, KLU | 27,080 | 1 | 0.25 | 3.5 |
| trtol 28, KLU | 22,730 | 0 | 0.75 | 1.0 |
| reltol 1e-3 with trtol 0.7, KLU | 31,220 | 0 | 0.25 | 0 |
| KLU | 32,712 | 0 | 0 | 0 |
| xmu 0.4 (marked) | 28,214 | 2 | 0.5 | 3.25 |
| Gear (marked) | 36,182 | 0 | 0.25 | 0.25 |
| flat pattern during the input searches, KLU (marked) | 27,969 | 0 | 0 | 0 |

The truncation error, not the Newton tolerance, sets the trip point. Doubling reltol and doubling trtol move the same sample by the same code, while reltol 1e-3 with trtol 0.7, which keeps the truncation tolerance of the deck, saves only 3.4 % of the iterations and still moves one raw offset by a search step. KLU changes no figure and saves no measurable time on these 1,163 equations. A flat pattern during the input searches, where its amplitude is zero, removes its breakpoints and changes no figure, but it saves 2.5 % against the same deck with KLU (28,674 iterations) at the cost of a second copy of the pattern. Fewer input search steps were not run, since seven steps would report offsets 1 mV apart to save 4 of the 72 decisions.

The deck alone does not reach 20 CPU s a sample at the load of the clean-clone run. What remains would come from looser truncation, which moves the trained offsets, or from fewer decisions, which the rows' resolution and the training rule fix.

### The 2 mV decision at ff_hot

The rx_slicer deck holds the reference through 1.7 kohm and 1.5 pF and the line through 25 ohm, and the widened input pair's kick through those unequal impedances is a systematic offset of the slicer. At ss_hot and ff_hot it passes 2 mV, so the deck's 2 mV decisions go the wrong way (slicer_ok_2mv 0, kick 6.5 and 9.96 mV, in the CI run of commit 13b0a02), and `make crossed` found the same at ff, 125 °C with either supply (doc/crossed_corners.md). At tt and ss_cold it still decides 2 mV correctly. No row holds this figure. Training trims the systematic offset with the mismatch, as the offset bench shows at tt, so the lane's rows at ss_hot and ff_hot read a trained slicer, but the offset bench does not run at the hot corners, and the trimmed offset there is not measured.
