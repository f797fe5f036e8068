# Crossed corners

The locked corners pair slow devices with the low supplies and high passives, and fast devices with the high supplies and low passives. The specification allows both supplies anywhere within 5 % at any temperature from -40 to 125 °C, so every block deck was also run once where those ranges cross. The sweep runs outside CI with `make crossed` (apulse/crossed.py). It builds each case's model cards with `apulse.ngspice.header`, runs each deck through the blocks bench's own runner and post-processing (`apulse.bench.run_blocks`), and holds each figure to the limits of every row of signoff/apulse.limits.toml and signoff/apulse.toml that reads it, whatever the row's corner list. Every figure here comes from the schematics with junction areas and estimated wire loads. None comes from the model or from an extracted layout. These runs predate the drawn ring. `make crossed` now simulates the extracted ring, and it has not been run again since the ring was drawn.

## What was run

All 95 runs used the tree of commit 04bd482, exported by `make crossed` so that edits in progress in the working tree stayed out. Each run has its own folder, build/crossed/CASE/DECK, and build/crossed/results.json keeps its figures, its verdicts and its CPU time. `python3 -m apulse.crossed --table` prints the tables below from that file.

| Case | Process | Temperature (°C) | vdd (V) | vddq (V) | Passives | Decks |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | -40 | 1.89 | 0.4725 | high | all 13 |
| ff_hot_low_supply | ff | 125 | 1.71 | 0.4275 | low | all 13 |
| ff_hot_passives_high | ff | 125 | 1.89 | 0.4725 | high | all 13 |
| ss_cold_passives_low | ss | -40 | 1.71 | 0.4275 | low | all 13 |
| CORNER_line_low | as the locked corner | as the locked corner | 1.89 | 0.4275 | as the locked corner | the five on vddq |
| CORNER_line_high | as the locked corner | as the locked corner | 1.71 | 0.4725 | as the locked corner | the five on vddq |
| CORNER_middle_supply | as the locked corner | as the locked corner | 1.8 | 0.45 | as the locked corner | ring |

The split supplies were run at tt, ss_cold, ss_hot and ff_hot on the five decks whose blocks use vddq (tx_driver, rx_ladder, rx_demux, clk_rx and tx_ser8). The ring deck sweeps vdd from 5 % below to 5 % above the case's vdd, so the middle-supply cases (ss_cold, ss_hot and ff_hot) put its three supplies at exactly 1.71, 1.8 and 1.89 V.

| Block | Deck | Deck, includes and cells last changed in | CPU time of one run (s) |
|---|---|---|---|
| rx_term | rx_term | a362d3e | 0.3 |
| pad_esd | pad_esd | dd59586 | 0.3 |
| channel | channel | dd59586 | 0.3 |
| tx_driver | tx_driver | a362d3e | 1.2 to 2.0 |
| rx_ladder | rx_ladder | 6845e04 | 3.5 to 5.7 |
| rx_slicer | rx_slicer | 6845e04 | 4.6 to 6.1 |
| delay_line | delay_line | 50dfbff | 43 to 59 |
| ring, supply drift | ring | 50dfbff | 25 to 35 |
| phase_sel | phase_sel | 50dfbff | 96 to 170 |
| edge_gen with the ring | ring_lag | 50dfbff | 32 to 50 |
| rx_demux4, rx_div4, rx_div8, rx_slicer | rx_demux | a362d3e | 44 to 69 |
| clk_rx | clk_rx | a362d3e | 47 to 88 |
| tx_mux2 and the serialiser tree with tx_driver | tx_ser8 | a362d3e | 38 to 59 |

The sweep took 53 CPU minutes on a shared machine. The shortened block decks were still being written and were not run. The lane, the drift deck and the model were not run at any crossing, so the rows on the model's margins, drift margin and training time are not judged here.

## Results at the crossings

| Deck | Figure | Row limit | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|---|---|---|
| rx_term | term_ohm | no row | 54.82 | 48.79 | 62.96 | 42.47 |
| pad_esd | pad_ff | at least 150 | 176.1 | 158.9 | 158.1 | 176.9 |
| channel | channel_loss_db | at least 3 | 3.116 | 3.116 | 3.116 | 3.116 |
| channel | channel_fext_db | at least -26 | -25.86 | -25.86 | -25.86 | -25.86 |
| tx_driver | drv_ratio_high | 0.85 to 1.15 | 0.9565 | 1.039 | 0.9722 | 1.021 |
| tx_driver | drv_ratio_low | 0.85 to 1.15 | 0.9475 | 1.066 | 0.9974 | 1.001 |
| tx_driver | drv_high_ohm | no row | 52.44 | 50.68 | 61.21 | 43.35 |
| tx_driver | drv_low_ohm | no row | 51.94 | 51.99 | 62.8 | 42.5 |
| tx_driver | drv_swing_mv | no row | 241.5 | 209.4 | 239.5 | 211.4 |
| rx_ladder | ladder_lsb_min_mv | no row | 3.057 | 2.944 | 3.064 | 2.936 |
| rx_ladder | ladder_lsb_max_mv | no row | 3.057 | 2.944 | 3.064 | 2.936 |
| rx_ladder | ladder_mid_mv | no row | 103.9 | 96.16 | 103.9 | 96.07 |
| rx_slicer | slicer_ok_2mv | no row | 1 | 1 | 1 | 1 |
| rx_slicer | slicer_tcq_2mv_ps | no row | 493.8 | 368.6 | 315.2 | 775.8 |
| delay_line | dly_step_min_ps | at least 0.1 | 9.11 | 8.241 | 8.06 | 10.65 |
| delay_line | dly_step_max_ps | at most 25 | 10.81 | 11.09 | 10.17 | 12.29 |
| delay_line | dly_span_ps | at least 400, at least 560 | 628 | 641.5 | 588.9 | 714.9 |
| ring | ring_drift_min_ps | at least 800 | 797.8 missed | 826.2 | 841.6 | 813.8 |
| phase_sel | psel_extra_edges | 0 | 0 | 0 | 0 | 0 |
| phase_sel | psel_min_high_ps | at least 400 | 719.1 | 760.2 | 759.4 | 705.6 |
| phase_sel | psel_min_low_ps | at least 400 | 615.6 | 602.7 | 604.3 | 619 |
| ring_lag | ring_lag_ok | at least 1 | 1 | 1 | 1 | 1 |
| ring_lag | ring_band | no row | 2 | 1 | 1 | 3 |
| ring_lag | ring_step_ps | no row | 212 | 200.5 | 200.5 | 208.4 |
| rx_demux | demux_errors | 0 | 0 | 0 | 0 | 0 |
| rx_demux | demux_bits | no row | 45 | 45 | 45 | 45 |
| clk_rx | clk_rx_duty_ps | -15 to 15 | -5.245 | failed | 8.66 | -15.76 missed |
| clk_rx | clk_rx_delay_ps | no row | 379.5 | failed | 433.1 | 452.6 |
| clk_rx | clk_rx_skew_ps | no row | -2.537 | failed | -11.21 | -13.97 |
| tx_ser8 | tx_ser8_errors | 0 | 0 | 0 | 0 | 0 |
| tx_ser8 | tx_ser8_bits | no row | 128 | 128 | 128 | 128 |
| tx_ser8 | tx_ser8_eye_mv | no row | 241.4 | 209.4 | 239.5 | 211.2 |

## Results at the split supplies

| Deck | Figure | Row limit | ss_cold_line_low | ss_cold_line_high | ss_hot_line_low | ss_hot_line_high | ff_hot_line_low | ff_hot_line_high | tt_line_low | tt_line_high |
|---|---|---|---|---|---|---|---|---|---|---|
| tx_driver | drv_ratio_high | 0.85 to 1.15 | 0.9512 | 0.9846 | 1.004 | 1.045 | 1.011 | 1.049 | 0.9786 | 1.014 |
| tx_driver | drv_ratio_low | 0.85 to 1.15 | 0.9475 | 0.9589 | 0.9875 | 1.002 | 1.05 | 1.066 | 0.9753 | 0.9864 |
| tx_driver | drv_high_ohm | no row | 52.14 | 53.98 | 63.84 | 66.48 | 49.32 | 51.16 | 49.47 | 51.24 |
| tx_driver | drv_low_ohm | no row | 51.94 | 52.57 | 62.82 | 63.73 | 51.24 | 51.99 | 49.3 | 49.86 |
| tx_driver | drv_swing_mv | no row | 219.1 | 237.8 | 213.3 | 230.4 | 212.5 | 230.2 | 216.1 | 234.3 |
| rx_ladder | ladder_lsb_min_mv | no row | 2.766 | 3.057 | 2.766 | 3.057 | 2.944 | 3.254 | 2.852 | 3.152 |
| rx_ladder | ladder_lsb_max_mv | no row | 2.766 | 3.057 | 2.766 | 3.058 | 2.944 | 3.254 | 2.852 | 3.152 |
| rx_ladder | ladder_mid_mv | no row | 93.97 | 103.9 | 93.96 | 103.9 | 96.16 | 106.3 | 95.03 | 105 |
| rx_demux | demux_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rx_demux | demux_bits | no row | 45 | 45 | 45 | 45 | 45 | 45 | 45 | 45 |
| clk_rx | clk_rx_duty_ps | -15 to 15 | -5.18 | -11.52 | 9.654 | 2.386 | -5.47 | failed | -1.473 | -6.217 |
| clk_rx | clk_rx_delay_ps | no row | 387.3 | 457.3 | 485.3 | 570.6 | 606.1 | failed | 366.3 | 426.3 |
| clk_rx | clk_rx_skew_ps | no row | -2.996 | -7.434 | 14.81 | -12.29 | -6.571 | failed | -0.7734 | -2.154 |
| tx_ser8 | tx_ser8_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tx_ser8 | tx_ser8_bits | no row | 128 | 128 | 128 | 128 | 128 | 128 | 128 | 128 |
| tx_ser8 | tx_ser8_eye_mv | no row | 219.1 | 237.7 | 213.2 | 230.3 | 212.5 | 230.2 | 216 | 234.3 |

## Ring at the middle supply

| Deck | Figure | Row limit | ss_cold_middle_supply | ss_hot_middle_supply | ff_hot_middle_supply |
|---|---|---|---|---|---|
| ring | ring_drift_min_ps | at least 800 | 804.3 | 800.8 | 833.1 |

## clk_rx after the converter change

After the runs above, clk_rx was changed in commit 8b31ebd. Its converters have low-threshold mirrors, 0.2 um input pairs and twelve-unit tails, its third stage has low-threshold devices and tighter cross coupling, and the later stages were rebalanced. The operating points and each step are in the clk_rx failure notes, sections "Converters out of saturation at the fast hot corner" to "Delay and settling". The failures described below were found in the cell before this change.

The clk_rx deck was run again at that commit in every case of this report that runs it. The locked corners ran through `python3 -m apulse.bench blocks --corner CORNER --only clk_rx --dir build/clkwork/runner/CORNER`. Every other case wrote its header with `apulse.ngspice.header` into build/clkwork/runner/CASE and ran the deck through `apulse.bench.run_decks`. The deck has run with a largest step of 10 ps since commit 7a5b52a, against 5 ps in the runs above, and the old cell on the present deck gives -15.78 ps at ss_cold_passives_low against -15.76 ps above (build/clkwork/base). Every figure comes from the schematics with junction areas and estimated wire loads. The CPU time is that of the whole run, ngspice and Python together.

| Case | vdd (V) | vddq (V) | clk_rx_duty_ps | clk_rx_skew_ps | clk_rx_delay_ps | clk_rx_settle_ns | clk_rx_pj | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 0.45 | 0.30 | -2.22 | 493 | 34.4 | 1.04 | 36 |
| ss_cold | 1.71 | 0.4275 | -4.63 | -1.97 | 598 | 45.7 | 0.67 | 38 |
| ss_hot | 1.71 | 0.4275 | -1.00 | 3.59 | 655 | 47.4 | 0.85 | 43 |
| ff_hot | 1.89 | 0.4725 | 5.77 | 5.58 | 441 | 24.8 | 1.62 | 43 |
| ss_cold_high_supply | 1.89 | 0.4725 | -3.68 | 1.40 | 493 | 47.2 | 0.95 | 59 |
| ff_hot_low_supply | 1.71 | 0.4275 | 4.73 | 6.58 | 498 | 24.8 | 1.21 | 35 |
| ff_hot_passives_high | 1.89 | 0.4725 | 6.27 | 5.73 | 475 | 39.2 | 1.39 | 39 |
| ss_cold_passives_low | 1.71 | 0.4275 | -4.09 | 2.69 | 554 | 34.5 | 0.78 | 38 |
| ss_cold_line_low | 1.89 | 0.4275 | -2.93 | 1.30 | 504 | 44.0 | 0.95 | 41 |
| ss_cold_line_high | 1.71 | 0.4725 | -5.61 | 2.04 | 586 | 48.9 | 0.67 | 37 |
| ss_hot_line_low | 1.89 | 0.4275 | 0.84 | 3.60 | 583 | 45.7 | 1.15 | 38 |
| ss_hot_line_high | 1.71 | 0.4725 | -2.34 | -3.48 | 640 | 49.0 | 0.85 | 40 |
| ff_hot_line_low | 1.89 | 0.4275 | 6.15 | -5.64 | 454 | 23.2 | 1.63 | 49 |
| ff_hot_line_high | 1.71 | 0.4725 | 4.05 | 6.37 | 485 | 24.8 | 1.19 | 40 |
| tt_line_low | 1.89 | 0.4275 | 0.75 | 2.24 | 469 | 32.8 | 1.22 | 43 |
| tt_line_high | 1.71 | 0.4725 | -0.51 | -2.25 | 524 | 36.0 | 0.87 | 32 |

The clock_duty row holds in every case, with the duty error between -5.61 and 6.27 ps. In every run ckp rose 31 times between 30 and 80 ns, once for each rising edge at the pad, with periods of 1.598 to 1.601 ns. The old cell on the same deck gives a delay of 392 ps at tt, 468 ps at ss_cold and 527 ps at ff_hot and 0.76 pJ a bit at tt, so the new cell is slower at tt and the slow corners, faster at ff_hot and uses 0.28 pJ more a bit at tt. Between the two ends of the core supply at one process and temperature (the line_low and line_high cases, which also swap the ends of vddq) the delay now moves by 31 ps at ff_hot, 55 ps at tt, 57 ps at ss_hot and 82 ps at ss_cold, against 60, 85 and 70 ps with the old cell at tt, ss_hot and ss_cold. The ring, the drift deck and the lane were not run with the new cell. The deck's cost did not change: at the locked corners both cells take 9800 to 10400 time points and 30 to 40 s of analysis time a run.

The supply_ends bench proposed in "Keeping the crossings in CI" must list rx_term, edge_gen and ring beside clk_rx, since its deck terminates the pad with rx_term and loads the receiver with the edge generator and the ring. With clk_rx alone, signoff's netlist lacks rx_term and the run fails. A copy of signoff/apulse.toml with that bench and a row on supply_ends.clk_rx_duty_ps (min -15, max 15, at = {vdd = [1.71, 1.89]}) passes `signoff validate`, and `signoff sim` of it at ff_hot with vdd=1.71 gave 4.05 ps, the figure of ff_hot_line_high above.

## What held

Every row on the driver, the pads, the channel, the delay line, the phase select, the lag flag, the demux and the serialiser holds at every crossing and split supply. The driver's ratio to rx_term stays within 0.95 to 1.07. The delay line's span is least at ff_hot_passives_high (588.9 ps) and its largest step is 12.29 ps at ss_cold_passives_low. Three blocks without a row of their own also work. The slicer decides 2 mV correctly at every crossing, with its slowest clock-to-output (775.8 ps) at ss_cold_passives_low. The ladder's step stays between 2.77 and 3.25 mV, so it follows vddq as designed. The termination runs from 42.5 to 63.0 ohm with the passives.

## Failures

### clk_rx stops at ff, 125 °C, 1.71 V

In the clk_rx runs of ff_hot_low_supply and ff_hot_line_high, ckp changes state about once every 5.6 ns instead of every 0.8 ns. It rises 8 times in the 80 ns run where 50 rises are due, so the post-processing finds fewer than two whole cycles between 60 and 76 ns and the run fails. Both cases have vdd at 1.71 V and differ in vddq, so the low core supply causes it and the line swing does not. At 1.89 V the same devices and passives work (ff_hot_line_low, -5.47 ps). Since the edge generator resets the ring on ckp and ckn, the ring would be reset about once every seven clock periods, and the whole clock path fails at this case. The lane was not run there.

The inner nodes were written out by a copy of the clk_rx deck at commit 04bd482 with only its output list lengthened. It reproduces the sweep's figures exactly (for example -15.76 ps at ss_cold_passives_low).

| Node (V) during 60 to 76 ns | ff, 125 °C, 1.71 V, low | ff, 125 °C, 1.89 V, low | ss, -40 °C, 1.71 V, high |
|---|---|---|---|
| pad | 0.00 to 0.15 | 0.00 to 0.17 | 0.00 to 0.17 |
| first_n (first stage output) | 0.22 to 0.36 | 0.28 to 0.43 | 0.10 to 0.28 |
| tail_true (converter tail) | 1.12 to 1.17 | 1.20 to 1.26 | 1.26 to 1.38 |
| true_diode (converter mirror gate) | 0.96 to 0.99 | 1.00 to 1.05 | 0.90 to 1.01 |
| second_p (converter output) | 0.81 to 1.06 | 0.81 to 1.13 | 0.08 to 1.32 |
| rising edges of ckp | 1 | 10 | 10 |

Each converter is a PMOS pair with an NMOS mirror load. Its output rests near the mirror diode's voltage and cannot rise above its tail. The reference of clk_rx sets its current by the voltage left across a poly resistor below a PMOS diode, and that voltage is highest with fast devices hot (0.63 V at ff, 125 °C, 1.71 V against 0.44 V at ss, -40 °C, 1.71 V), so the converters run at their highest current and the mirror diode needs 0.96 to 0.99 V. The tail sits only 0.13 to 0.21 V above it, because the first stage's output is low (0.29 V mean) and the fast PMOS needs little source-gate voltage. The input devices therefore spend most of each cycle in triode, the converter's gain falls to about one, and second_p swings only from 0.81 to 1.06 V. The third-stage inverters and the weak cross-coupled inverters between them flip only near the bottom of that swing. At 1.89 V third_p rises when second_p reaches 0.815 V, 4 mV above its lowest point, so the locked ff_hot corner passes by that margin. At 1.71 V the flip point is lower and the swing no longer reaches it, so the third stage holds its state. The duty loop then integrates the stuck output until its trim pushes the first stage over, which gives the 11 ns relaxation seen at ckp. This is the third-stage latch in the receiver's failure notes, now at the low supply.

The proposed fix is to give the converters headroom, with the four mirror devices (xtrue_diode, xtrue_mirror, xcomp_diode, xcomp_mirror) widened from 1 to 3 um and the first stage's loads (xload_n, xload_p) lengthened from 28 to 37.3 um (3 to 4 kohm). The wider mirror lowers the diode's voltage at a given current, and the larger loads lift the first stage's output and with it the converters' tails. The cell was not changed. Copies of clk_rx with each change applied by hand, run in the same deck under build/diag, gave these duty errors (ps), where "stops" means the run failed as above.

| Change to a copy of clk_rx | ff, 125 °C, 1.71 V, low | ss, -40 °C, 1.71 V, low | tt | ff_hot | ss_hot | ss_cold |
|---|---|---|---|---|---|---|
| none | stops | -15.76 | -3.43 | -2.54 | 3.51 | -11.77 |
| converter tails halved (m=8 to m=4) | 17.11 | not run | not run | not run | not run | not run |
| mirror devices 3 um wide | 22.64 | not run | not run | not run | not run | not run |
| mirror devices 3 um wide, first-stage loads 4 kohm | 18.69 | -8.55 | 2.32 | 26.14 | 19.36 | -8.28 |
| third-stage n devices 0.42 um by 0.3 um, p devices 2 um | stops | not run | not run | not run | not run | not run |
| converter inputs 8 um wide, tails halved | stops | not run | not run | not run | not run | not run |

With the wider mirror and the larger loads the converter output swings from 0.29 to 1.03 V at ff, 125 °C, 1.71 V, the receiver toggles on every edge, and its delay is 424 ps. The same change cuts the duty error at both cold cases. It moves the hot corners to 19 to 26 ps, however, because the output edges were balanced for the old converter swing, and the skew between ckp and ckn follows (18.8 ps at ff_hot, -24.5 ps at ss_hot). The converter change therefore needs the output stage rebalanced with it (the p to n ratio of the output drivers and of the cross-coupled inverters), and the whole change must then be run at the locked corners and the crossings. A second route, not tried, is to bias the converters from a current that does not rise with fast devices, so that the mirror diode stays near its typical voltage at every corner.

### clk_rx duty error at ss, -40 °C, 1.71 V, passives low

The clk_rx run of ss_cold_passives_low gives -15.76 ps against the clock_duty row's limit of 15 ps, with a skew of -13.97 ps between ckp and ckn. The same copy of the deck at the locked ss_cold, with the passives high, gives -11.77 ps and -8.54 ps. The low termination (42.5 ohm) against the deck's 50 ohm source leaves the pad with 141 mV instead of 166 mV, so the first stage swings less. The low reference resistor raises the converters' current, and their mirror diode rises to 0.93 to 1.03 V. The converter output now spans 0.15 to 1.30 V, clipped at its tail, and its edges about the third stage's threshold grow more unequal. The duty loop balances the means of ckp and ckn, so the output skew is left in the duty error. The headroom change above gave -8.55 ps here. Note that the lane's clock driver at this case is 43 ohm rather than 50 ohm, so the deck's pad swing is about 8 % below the lane's and this figure is on the pessimistic side.

### Ring supply drift at ss, -40 °C, 1.89 V

The ring run of ss_cold_high_supply gives 797.8 ps against the supply_drift row's 800 ps. Band 3 runs at 813.8 ps at 1.7955 V, 804.3 ps at 1.89 V and 797.8 ps at 1.9845 V, so the miss lies at a supply 5 % above the specification's range. Over the range itself (the middle-supply cases) the least free half period of the kept band is 804.3 ps at ss, -40 °C, 800.8 ps at ss, 125 °C and 833.1 ps at ff, 125 °C. The row therefore holds at every process and temperature run, by 0.8 ps at ss, 125 °C. No change to the ring is proposed for this miss. The ring deck, however, sweeps 5 % about the corner's vdd, so at the locked slow corners it runs from 1.6245 to 1.7955 V, half outside the range, and never reaches the top of the range, where the least margin lies. The proposed change to the deck is to step vdd through fixed supplies of 1.71, 1.8 and 1.89 V at every corner, whatever the corner's own vdd. The row would then read the range that it describes, at no extra cost.

## Keeping the crossings in CI

`signoff help spec` allows a row to add `at = {vdd = [...], temp = [...]}` to run its bench at every combination at each corner. Its example also varies a parameter (cload), so vddq should serve the same way, though that was not tried. Rows of the blocks bench would rerun all 13 block decks at each combination (about 5 CPU minutes a case here), so a bench of its own is the cheaper way for clk_rx. It would be a command bench named supply_ends, with `command = "python3 -m apulse.bench blocks --only clk_rx"` and `cell = ["clk_rx"]`, and a row on `supply_ends.clk_rx_duty_ps` with min -15, max 15 and `at = {vdd = [1.71, 1.89]}`. At each locked corner it runs the clk_rx deck at both ends of the core supply with the corner's vddq. That covers ff, 125 °C at 1.71 V (the failing case, as ff_hot_line_high) and ss, -40 °C at 1.89 V, in eight runs of 47 to 88 CPU seconds each in this sweep, which signoff spreads over the machine's cores. Adding `vddq = [0.4275, 0.4725]` to `at` covers the split supplies too, in 16 runs. The ring's drift over the supply range is kept by the deck change above.

The crossings of the passives with the devices (ff_hot_passives_high and ss_cold_passives_low) cannot be reached with `at`, which changes supply, temperature and parameters only, and a corner of their own would also run the lane there. They stay in `make crossed`, which should be run again whenever clk_rx, the ring or a block deck changes.
