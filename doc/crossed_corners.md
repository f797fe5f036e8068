# Crossed corners

The locked corners pair slow devices with the low supplies and high passives, and fast devices with the high supplies and low passives. The specification allows both supplies anywhere within 5 % at any temperature from -40 to 125 °C, so every block deck was also run once where those ranges cross. The sweep runs outside CI with `make crossed` (apulse/crossed.py). It builds each case's model cards with `apulse.ngspice.header`, runs each deck through the blocks bench's own runner and post-processing (`apulse.bench.run_blocks`), and holds each figure to the limits of every row of signoff/apulse.limits.toml and signoff/apulse.toml that reads it, whatever the row's corner list. Every figure here comes from the schematics with junction areas and estimated wire loads. None comes from the model or from an extracted layout. The ring is simulated from its extraction with parallel devices merged, as in the benches.

## What was run

The runs below used the tree of commit a3b7cce, after the ladder was centred on half the received swing and the slicer's pairs were widened, exported by `make crossed` so that edits in progress stayed out. The exported tree has no build folder, so `make crossed` now draws and extracts the ring in it first, and the first run of a3b7cce failed all 88 decks that hold a ring for want of that extraction. The blocks bench no longer lists the ring deck, so the ring's seven runs came from commit a7b5ec0, which runs each deck through the deck runner (`python3 -m apulse.crossed --commit HEAD --deck ring`). Each run has its own folder, build/crossed/CASE/DECK, and build/crossed/results.json keeps its figures, its verdicts and its CPU time. `python3 -m apulse.crossed --table` prints the tables below from that file. The 95 runs took 1,608 CPU s.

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
| rx_term | rx_term | a362d3e | 0.2 to 0.3 |
| pad_esd | pad_esd | dd59586 | 0.2 |
| channel | channel | dd59586 | 0.2 |
| tx_driver | tx_driver | a362d3e | 1.0 to 1.5 |
| rx_ladder | rx_ladder | eb5e865 | 2.8 to 3.6 |
| rx_slicer | rx_slicer | eb5e865 | 7.3 to 9.1 |
| delay_line | delay_line | 8b4746d | 61 to 65 |
| ring, supply drift | ring | c1f7668 | 23 to 29 |
| phase_sel | phase_sel | 7e6c889 | 47 to 56 |
| edge_gen with the ring | ring_lag | c1f7668 | 15 to 18 |
| rx_demux4, rx_div4, rx_div8, rx_slicer | rx_demux | eb5e865 | 11 to 14 |
| clk_rx | clk_rx | 6e564e2 | 22 to 37 |
| tx_mux2 and the serialiser tree with tx_driver | tx_ser8 | 7a5b52a | 28 to 33 |

The lane, the drift deck and the model were not run at any crossing, so the rows on the model's margins, drift margin, trained bits, ladder centring and training time are not judged here. The offset bench and the ladder bench's own rows read the same decks as the blocks bench's rx_ladder and were not run apart.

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
| rx_ladder | ladder_lsb_min_mv | no row | 3.264 | 3.139 | 3.271 | 3.131 |
| rx_ladder | ladder_lsb_max_mv | no row | 3.264 | 3.139 | 3.271 | 3.131 |
| rx_ladder | ladder_mid_mv | no row | 86.05 | 80.38 | 86.14 | 80.27 |
| rx_ladder | ladder_reach_low_mv | no row | 50.59 | 48.65 | 50.7 | 48.53 |
| rx_ladder | ladder_reach_high_mv | no row | 50.59 | 48.65 | 50.7 | 48.53 |
| rx_slicer | slicer_ok_2mv | no row | 1 | 0 | 0 | 1 |
| rx_slicer | slicer_tcq_2mv_ps | no row | 518.3 | 3498 | 3458 | 818.1 |
| delay_line | dly_step_min_ps | at least 0.1 | 9.32 | 8.64 | 8.88 | 7.52 |
| delay_line | dly_step_max_ps | at most 25 | 12.99 | 10.68 | 12.36 | 11.03 |
| delay_line | dly_span_ps | at least 400, at least 560 | 718.1 | 600.6 | 660.2 | 579.3 |
| ring | ring_drift_min_ps | at least 800 | 778.4 missed | 816.3 | 813.3 | 824.2 |
| phase_sel | psel_extra_edges | 0 | 0 | 0 | 0 | 0 |
| phase_sel | psel_min_high_ps | at least 400 | 783.8 | 781 | 781.8 | 785.4 |
| phase_sel | psel_min_low_ps | at least 400 | 611.2 | 616.2 | 614.4 | 611.2 |
| ring_lag | ring_lag_ok | at least 1 | 0 missed | 1 | 1 | 1 |
| ring_lag | ring_band | no row | 2 | 0 | 0 | 3 |
| ring_lag | ring_step_ps | no row | 216.1 | 206.5 | 204.5 | 220 |
| rx_demux | demux_errors | 0 | 0 | 0 | 0 | 0 |
| rx_demux | demux_bits | no row | 45 | 45 | 45 | 45 |
| clk_rx | clk_rx_duty_ps | -15 to 15 | -4.838 | 5.143 | 6.857 | -5.62 |
| clk_rx | clk_rx_delay_ps | no row | 499 | 503.8 | 480.4 | 560.9 |
| clk_rx | clk_rx_skew_ps | no row | -2.461 | -7.014 | 6.213 | 4.223 |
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
| rx_ladder | ladder_lsb_min_mv | no row | 2.953 | 3.264 | 2.953 | 3.264 | 3.139 | 3.469 | 3.043 | 3.363 |
| rx_ladder | ladder_lsb_max_mv | no row | 2.953 | 3.264 | 2.953 | 3.264 | 3.139 | 3.47 | 3.043 | 3.363 |
| rx_ladder | ladder_mid_mv | no row | 77.85 | 86.05 | 77.85 | 86.05 | 80.38 | 88.84 | 79.07 | 87.39 |
| rx_ladder | ladder_reach_low_mv | no row | 45.77 | 50.59 | 45.77 | 50.59 | 48.65 | 53.77 | 47.16 | 52.12 |
| rx_ladder | ladder_reach_high_mv | no row | 45.77 | 50.59 | 45.77 | 50.59 | 48.65 | 53.78 | 47.16 | 52.12 |
| rx_demux | demux_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rx_demux | demux_bits | no row | 45 | 45 | 45 | 45 | 45 | 45 | 45 | 45 |
| clk_rx | clk_rx_duty_ps | -15 to 15 | -4.187 | -7.098 | 1.218 | -2.238 | 6.46 | 4.489 | 0.7516 | -0.8622 |
| clk_rx | clk_rx_delay_ps | no row | 510.2 | 592.9 | 589.2 | 646.2 | 459.5 | 490.8 | 474.5 | 529.7 |
| clk_rx | clk_rx_skew_ps | no row | -2.395 | 3.646 | 3.985 | -3.634 | 5.948 | -6.851 | 2.154 | 1.891 |
| tx_ser8 | tx_ser8_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tx_ser8 | tx_ser8_bits | no row | 128 | 128 | 128 | 128 | 128 | 128 | 128 | 128 |
| tx_ser8 | tx_ser8_eye_mv | no row | 219.1 | 237.7 | 213.2 | 230.3 | 212.5 | 230.2 | 216 | 234.3 |

## Ring at the middle supply

| Deck | Figure | Row limit | ss_cold_middle_supply | ss_hot_middle_supply | ff_hot_middle_supply |
|---|---|---|---|---|---|
| ring | ring_drift_min_ps | at least 800 | 794.8 missed | 800 | 815.3 |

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

Every row on the driver, the pads, the channel, the delay line, the phase select, the demux, the clock receiver and the serialiser holds at every crossing and split supply. The driver's ratio to rx_term stays within 0.95 to 1.07, and the clock receiver's duty error within -7.1 and 6.9 ps. The delay line's span is least at ss_cold_passives_low (579.3 ps) and its largest step is 12.99 ps at ss_cold_high_supply. The ladder reaches 45.8 mV either side of its middle at the low vddq and more at the high one, above the 43 mV of the project's reach rows, which the crossings do not judge since they read the ladder bench.

## Failures

### The ring at ss, -40 °C over the supply range

At ss, -40 °C the ring deck run from 1.8 V (ss_cold_middle_supply) keeps band 3, whose free half period of 821.5 ps at 1.8 V falls to 794.8 ps at 1.89 V, under ring_drift's 800 ps. From 1.89 V (ss_cold_high_supply) it keeps band 2, which runs at 778.4 ps at 1.9845 V, a supply 5 % above the specification's range, and the ring_lag deck there reads lag_flag as missed. The locked corners run the ring's supply from their own vdd, so no signoff run covers these cases. They are the review's finding U3 on the clock path over the whole supply range, which the ring's supply compensation and the guarded band floor are to mend, and the rows stand as measured here until then.

### The slicer's 2 mV decision at ff, 125 °C

At ff_hot_low_supply and ff_hot_passives_high the rx_slicer deck's 2 mV decisions go the wrong way (slicer_ok_2mv 0, clock to output 3,458 and 3,498 ps), and the blocks bench's rx_slicer deck at the locked ss_hot and ff_hot does the same in the CI run of commit 13b0a02, with 6.5 and 9.96 mV of kick on a reference held through 1.7 kohm and 1.5 pF. The widened slicer kicks its reference harder than the line, so its systematic offset passes 2 mV there. No row holds the figure. Training trims that offset with the rest, the demux deck made no error at any crossing, and the lane's rows at ff_hot read the trained slicer (doc/failures/offset.md).

The run of commit 04bd482, before the ring was drawn, also found clk_rx stopping at ff, 125 °C, 1.71 V and a duty error of -15.76 ps at ss_cold_passives_low. The converter change of commit 8b31ebd (section clk_rx after the converter change) mended both, and this run finds clk_rx within its row everywhere.

## Keeping the crossings in CI

`signoff help spec` allows a row to add `at = {vdd = [...], temp = [...]}` to run its bench at every combination at each corner. Its example also varies a parameter (cload), so vddq should serve the same way, though that was not tried. Rows of the blocks bench would rerun all 13 block decks at each combination (about 5 CPU minutes a case here), so a bench of its own is the cheaper way for clk_rx. It would be a command bench named supply_ends, with `command = "python3 -m apulse.bench blocks --only clk_rx"` and `cell = ["clk_rx"]`, and a row on `supply_ends.clk_rx_duty_ps` with min -15, max 15 and `at = {vdd = [1.71, 1.89]}`. At each locked corner it runs the clk_rx deck at both ends of the core supply with the corner's vddq. That covers ff, 125 °C at 1.71 V (the failing case, as ff_hot_line_high) and ss, -40 °C at 1.89 V, in eight runs of 47 to 88 CPU seconds each in this sweep, which signoff spreads over the machine's cores. Adding `vddq = [0.4275, 0.4725]` to `at` covers the split supplies too, in 16 runs. The ring's drift over the supply range is kept by the deck change above.

The crossings of the passives with the devices (ff_hot_passives_high and ss_cold_passives_low) cannot be reached with `at`, which changes supply, temperature and parameters only, and a corner of their own would also run the lane there. They stay in `make crossed`, which should be run again whenever clk_rx, the ring or a block deck changes.
