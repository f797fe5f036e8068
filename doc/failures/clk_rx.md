# clk_rx

## Duty error from unbalanced restoring stages

The first version used a p to n width ratio of 2 in every stage, and its second stage drove both output branches. It gave a duty error of -67 ps at tt. The rising edges of the heavily loaded stages were slower than the falling ones, so ckp's high time was short. The second stage now drives a single inverter, the restoring stages use a ratio of 2.7, and the stage that feeds both branches and the two output stages use wider p devices. The duty error at tt fell to 12 ps.

## Slow linear stages at the cold slow corner

With standard-threshold devices the duty error was 197 ps at ss_cold, 43 ps at ss_hot and 19 ps at ff_hot. At -40 C and 1.71 V the first stage's trip point sits about 0.1 V above the n threshold, so its output slews over most of a half period and crosses the second stage's trip point unevenly. The n devices of the linear stages and their replica were changed to low-threshold devices. The kit's low-threshold p device has no 0.15 um length, so the p devices were left as they were. With this change the duty error is 5 ps at tt, 14 ps at ff_hot, 27 ps at ss_hot and 79 ps at ss_cold. The two slow corners still fail the 15 ps budget.

## Input settling

With a 10 kohm bias resistor (a 5 ns time constant) the duty error at ss_cold was still moving by more than 2 ps at 56 ns. The resistor was halved to 5 kohm, and the duty now settles within 2 ps of its final value by 44 ns at ss_cold.

## Differential front end with little first-stage gain

The inverter front end was replaced by a PMOS-input pair that compares the pad with its own mean (4 kohm and 1 pF), poly loads, two swapped current-mirror converters, restoring inverters and cross-coupled inverters between the two sides. The bench load became the edge generator with its ring. In the first version the 16 kohm reference gave about 25 uA instead of 50 uA, and the first stage had a differential gain near 2, so the converters ran in their linear region and the pad-to-ckp delay was 646 ps at tt. The reference resistor and the tails were resized, which cut the delay to 445 ps, but the gain stayed near 2 because the wide input devices still run with about 0.24 V of overdrive.

## Latch in the third stage at the fast corner

At ff_hot ckp stayed high and ckn low. The converters swing only from about 0.2 V to 1.2 V, so at 1.89 V the third-stage inverters could not overpower the cross-coupled inverters between them, and the pair latched. Those inverters were weakened to 0.42 um devices with 0.3 um long n devices, and the receiver toggles again at every corner.

## Duty error left by the converters

With the changes above the duty error is -14.8 ps at tt, -29.7 ps at ss_cold, -20.1 ps at ss_hot and -14.7 ps at ff_hot. Its sign is the same at every corner, and ckp and ckn differ in duty by about 20 ps at tt and 35 ps at ss_cold, so the two converter paths are not mirror images. The first stage's output common mode moves with the pad's slope, and the current-mirror converters turn that common-mode motion into opposite timing shifts on the two sides, which the weakened cross-coupling no longer averages out. The slow corners are better than with the inverter front end (79 ps at ss_cold, measured with kit inverters as the load), but tt and ff_hot are worse, and no corner is under 10 ps. A first stage with enough gain to switch fully, converters with better common-mode rejection, or a duty-cycle correction loop that senses the mean of ckp against that of ckn has not been tried.

## Duty loop with standard-threshold devices

The first duty-cycle correction loop filtered ckp and ckn through 60 and 30 kohm dividers, compared them in a 10 uA PMOS pair with an NMOS mirror into a 0.29 pF hold, and steered 20 uA between the first stage's loads through a second PMOS pair. With standard-threshold devices the mirror sat at 0.78 V, the trim pair's tail was left with 20 mV across it, and the trim pair had almost no gain. At tt the duty error crept from -31 ps to -19 ps over 60 ns and had not settled at the end of the run. The sensing pair, the mirror and the trim pair were changed to low-threshold devices, which hold the trim pair's gates near 0.6 V and its tail in saturation.

## Duty loop too slow

With low-threshold devices the loop still needed about 30 ns per time constant, and the duty error was -12.2 ps and still moving at 77 ns at tt. The sensing pair's tail was doubled to 20 uA, its devices widened to 4 um and the hold cut to 0.16 pF. The loop then settled by 31 ns at tt.

## Output skew left in the duty error

The loop balances the means of ckp and ckn, so its residual duty error equals half the difference of the two output skews. At tt ckp rose 6.5 ps after ckn fell and fell 6.9 ps before ckn rose, which left -8.5 ps. The output p devices were widened from 4 um to 5 um, and the error fell to -1.9 ps with a skew of 0.4 ps.

## Start-up windup at the slow corners

The bench starts with the pad at 0 V, so the mean lags the clock for the first few nanoseconds, ckp runs long, and the loop drives the trim pair to its limit. At ss_cold the duty error then swung to -96 ps and settled at 53.6 ns, and at ss_hot it swung to -144 ps and settled at 56.9 ns. The trim pair's tail was halved to 10 uA and the hold cut to 85 fF to keep the loop's speed, the mean's time constant was cut from 4 ns to 2 ns, and the output cross-coupled inverters were made half as strong as the drivers to pull the crossings together. Both slow corners now settle by 47.3 ns.

## Residual error at ss_cold

The output edges are not balanced over temperature. At ss_cold the rising edges are late by about 8 ps, and at ss_hot the falling edges are late by about 11 ps, so the loop leaves -11.8 ps at ss_cold. Two changes were tried and dropped. Sensing and mirror devices of 2 um length gave -10.1 ps at ss_cold but settled at 56.8 ns, and with the hold cut to 60 fF they gave -10.9 ps and settled at 55.2 ns. A mirror of 0.5 um length changed nothing. About 2 mV of the remaining error is an offset between the sensed means, and the rest follows the output skew.

## Converters out of saturation at the fast hot corner

The crossed-corner runs stopped the receiver at ff, 125 °C, 1.71 V and put ss, -40 °C, 1.71 V with the passives low at -15.8 ps. A DC run of the cell with the first stage's outputs held at their mean level and swept apart gave each converter's operating point at balance. The standard-threshold mirror (1 by 0.3 um) needed 0.96 to 1.03 V at every corner. The 0.15 um input pair's threshold collapses when fast and hot, so its drain must stay below about 0.74 V at ff, 125 °C, 1.71 V, and its drain-source voltage was 0.16 V short of saturation there, 0.14 V short at ff_hot and 0.08 V short at ss_hot. The converter's gain at the third stage's trip point (0.81 to 0.98 V) was 1.4 at the fast corners, and the third stage needed 92 mV of first-stage difference to flip at ff, 125 °C, 1.71 V against a peak of about 140 mV.

The mirrors were changed to low-threshold devices of 4 by 0.15 um, which sit at 0.62 to 0.76 V over the converters' 2.3 to 1 range of current, so a bias current that does not rise with fast devices was not needed. The input pairs were lengthened to 0.2 um (5.4 um wide), which raises their drain limit at ff, 125 °C, 1.71 V from 0.74 to 0.91 V at a cost of 0.07 V of the tail's headroom at -40 °C. The third stage's n devices became low-threshold devices like the mirror, so its trip point (0.65 to 0.77 V) follows the converter's resting level. The table below gives the operating points of the final cell at balance, from that DC run, and the margins seen in its transient runs: how far second_p went on past the level at which third_p flipped, upward and downward.

| Case | Mirror (V) | Tail source Vsd, Vdsat (V) | Input Vds above Vdsat (V) | Trip (V) | First-stage difference to trip (mV) | Gain at trip | Margin up (V) | Margin down (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.69 | 0.43, 0.26 | 0.42 | 0.71 | -4 | 5.3 | 0.27 | 0.24 |
| ss_cold | 0.74 | 0.33, 0.19 | 0.45 | 0.74 | 0 | 6.9 | 0.34 | 0.30 |
| ss_hot | 0.69 | 0.46, 0.27 | 0.29 | 0.71 | -2 | 6.3 | 0.20 | 0.20 |
| ff_hot | 0.64 | 0.56, 0.34 | 0.35 | 0.67 | -8 | 4.0 | 0.16 | 0.13 |
| ss_cold_high_supply | 0.76 | 0.41, 0.22 | 0.51 | 0.77 | -2 | 6.7 | 0.40 | 0.29 |
| ff_hot_low_supply | 0.62 | 0.48, 0.31 | 0.30 | 0.65 | -6 | 4.0 | 0.12 | 0.11 |
| ff_hot_passives_high | 0.62 | 0.58, 0.31 | 0.38 | 0.67 | -13 | 4.1 | 0.21 | 0.17 |
| ss_cold_passives_low | 0.76 | 0.31, 0.21 | 0.44 | 0.74 | 2 | 6.7 | 0.29 | 0.26 |
| ss_cold_line_low | 0.76 | 0.41, 0.22 | 0.51 | 0.77 | -2 | 6.7 | 0.38 | 0.30 |
| ss_cold_line_high | 0.74 | 0.33, 0.19 | 0.45 | 0.74 | 0 | 6.9 | 0.35 | 0.30 |
| ss_hot_line_low | 0.71 | 0.54, 0.30 | 0.34 | 0.74 | -5 | 6.2 | 0.24 | 0.20 |
| ss_hot_line_high | 0.69 | 0.46, 0.27 | 0.29 | 0.71 | -2 | 6.3 | 0.21 | 0.19 |
| ff_hot_line_low | 0.64 | 0.56, 0.34 | 0.35 | 0.67 | -8 | 4.0 | 0.14 | 0.11 |
| ff_hot_line_high | 0.62 | 0.48, 0.31 | 0.30 | 0.65 | -6 | 4.0 | 0.14 | 0.12 |
| tt_line_low | 0.70 | 0.47, 0.27 | 0.45 | 0.73 | -5 | 5.3 | 0.27 | 0.24 |
| tt_line_high | 0.69 | 0.39, 0.24 | 0.39 | 0.70 | -3 | 5.4 | 0.25 | 0.24 |

The cases are those of the crossed-corner runs. The trip is that of the third-stage inverter alone, and the first-stage difference is first_n less first_p. The least margin, 0.11 V, is at ff, 125 °C, 1.71 V, where the converter swings least (0.27 to 0.96 V).

## Slow rising edge of the low-threshold third stage

The first version with the new mirrors (8 by 0.5 um) used low-threshold n devices of 2 um and the old 1 um standard p devices in the third stage. It toggled at every case, but its duty error ran from -40.5 ps at ss_cold_passives_low to +12.5 ps at ff_hot_passives_high. At -40 °C the 0.15 um p device is weak against the low-threshold n device, so the third stage's rising edge took 222 ps against 116 ps for its falling edge. With the smaller 4 by 0.15 um mirror the converters' edges became even, and all of that stage's imbalance showed (-64.7 ps at ss_cold, +2.0 ps at ff_hot).

## Balanced third stage at the fast corner

A third stage of standard devices with a p to n ratio of 2 gave -7.6 ps at ss_cold and +80.3 ps at ff_hot. Its trip point (0.78 V at ss_cold, 0.97 V at ff_hot) sits near the top of the converter's swing at ff_hot (1.05 V), so the converter's rising output reached it late. Input pairs 0.35 um long or twice as wide, or a first stage at half its current into 6 kohm loads, left that swing below 1.15 V and the error at +74 to +84 ps.

## Third stage with cross-coupled loads only

A third stage of n pull-downs with cross-coupled p loads and no p devices of its own turns on both edges with the converters' rising outputs alone. Each output then rose only through a 0.42 um load after the other side fell, and the error was -152.7 ps at ss_cold and -53.7 ps at ff_hot.

## Spread between the cold and hot corners

The third stage kept its low-threshold n devices and took low-threshold p devices (2 by 0.35 um), whose strength falls less at -40 °C. Its cross-coupled inverters were strengthened (n 1.5 um, low-threshold p 2 by 0.35 um), so each rising edge follows the other side's falling edge. The fourth stage runs at a p to n ratio of 1.5, so its slow rising edge offsets the third stage's at every corner, and the output drivers (p 6 um) and their cross-coupled inverters (n 2 um, p 3 um) tie the outputs' crossings together. The table gives the duty error after each step.

| Run | Change | ss_cold (ps) | ff_hot (ps) |
|---|---|---|---|
| v1 | mirror 8 by 0.5 um, low-threshold third stage n | -33.7 | 8.7 |
| v2 | mirror 4 by 0.15 um, inputs 0.2 um | -64.7 | 2.0 |
| v4d | third stage of standard devices, ratio 2 | -7.6 | 80.3 |
| v4b | third stage with cross-coupled loads only | -152.7 | -53.7 |
| v5d | third stage n 4 um, low-threshold p 2 by 0.35 um, cross coupling 1 um, fourth stage n 0.5 um | -18.2 | 4.8 |
| v7d | fourth stage n 1 um, p 1 um | 7.3 | 22.7 |
| v8b | output p 4 um, its coupling p 2 um | -5.8 | 12.4 |
| v10b | third-stage coupling n 1.5 um, low-threshold p 2 by 0.35 um | -4.6 | 9.3 |
| v11d | output p 6 um, its coupling p 3 um, fourth stage n 0.7 um | 8.9 | 16.0 |
| v13c | output coupling n 2 um, fourth stage n 0.6 um | -5.8 | 5.9 |
| v16a | converter tails of twelve units | -6.9 | 4.3 |
| v17a | fourth stage n 0.65 um, the cell as committed | -4.6 | 5.8 |

## Delay and settling

Version v13c held -6.5 to +7.1 ps at all sixteen cases, but its delay reached 737 ps at ss_hot and its duty settled only by 57 ns at ss_hot_line_high, 3 ns before the measuring window. The tight coupling slows the third stage, and the converters' eight-unit tails (about 50 uA at ss_cold) leave their edges slow. The tails were raised from eight to twelve units (about 120 uA at tt), which cut the delay by 60 to 80 ps and brought the settling time to 49 ns or less, for 0.06 to 0.14 pJ more a bit. The fourth stage's n devices were then widened from 0.6 to 0.65 um to centre the error. Halving the duty loop's tail or its trim current was tried on v13c and dropped, since the loop still rang after its start-up windup and settled no sooner.

Every figure in these sections is from the schematic, in a copy of the clk_rx deck that also writes out the inner nodes (build/clkwork/RUN/CASE), and none is from the model. The final cell's figures at every case are in the crossed-corner report, section "clk_rx after the converter change".

## Bias current that rose with the supply

The receiver took its bias from a 14 kohm resistor under a pmos diode. Its current rose from 27.0 to 36.1 uA between 1.71 and 1.89 V at ss_cold and from 36.3 to 46.5 uA at tt, so every tail sped up with the supply and the receiver's delay fell by 95.1 ps at ss_cold and 67.3 ps at tt over the range. That was the largest share of the clock path's drift that lies in this cell (the timing note, section Clock path drift over the supply range). The reference is now a degenerated nmos pair, one unit against four of 10 by 1 um over 1.9 kohm, mirrored by a second pmos, with a weak long pmos that starts it. Its current moves 3.5 to 4 % over the range at every corner.

The first pair tried had 2.5 by 1 um units over 3.4 kohm. It held its current within 5 to 7 % over the range and cut the delay's move at ss_cold to 33.8 ps, but its units ran in strong inversion, so its current spread 3.2 times from ss_cold to ff_hot against the resistor's 1.8. At ff_hot it gave 76 to 85 uA, the duty error became 16.9 ps against the clock_duty row's 15 ps and the energy 2.11 pJ a bit. Units four times wider run near weak inversion, where the current follows temperature over the resistor rather than mobility, and spread 2.4 times.

| Reference current (uA), 1.71 to 1.89 V | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| resistor | 36.3 to 46.5 | 27.0 to 36.1 | 34.1 to 41.9 | 48.9 to 60.0 |
| pair of 2.5 by 1 um units, 3.4 kohm | 42.8 to 45.6 | 24.1 to 25.4 | 39.1 to 41.4 | 75.9 to 85.1 |
| pair of 10 by 1 um units, 1.9 kohm, kept | 40.1 to 41.5 | 26.3 to 27.3 | 35.4 to 36.4 | 61.6 to 63.7 |

The currents are operating points of the reference alone. The delays over the range are from the clk_rx deck with its receiver and bench supplies held at 1.71 and at 1.89 V, and the rows from `python3 -m apulse.bench blocks --only clk_rx` at each corner on commit 3b83682, against the same deck with the resistor. All are schematic runs with the tap loads of sixteen phase selects.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|---|
| clk_rx_duty_ps | -0.11 | 0.00 | -6.15 | -6.07 | -0.74 | -0.84 | 6.00 | 6.83 |
| clk_rx_delay_ps | 498.3 | 501.3 | 605.2 | 613.2 | 661.4 | 650.3 | 446.2 | 434.7 |
| clk_rx_settle_ns | 34.4 | 34.4 | 45.7 | 45.7 | 47.4 | 47.4 | 24.8 | 23.1 |
| clk_rx_pj | 1.06 | 1.11 | 0.69 | 0.71 | 0.87 | 0.93 | 1.64 | 1.79 |
| delay's move, 1.71 to 1.89 V (ps) | -67.3 | -20.0 | -95.1 | -31.0 | | | | |

The deck's cost is unchanged at 28 to 32 CPU s a corner. With the first pair the duty loop settled at 55.4 ns at ss_cold, since its lower current slowed the loop, and the kept pair settles as the resistor did.

The reference also rests with no current, and the drift deck's transient once found no operating point with it (the timing note, section Clock path drift over the supply range). A lane deck cut to 56 ns at tt on commit 17ab466, with the codes the blocks bench trained there, found its transient's operating point at once and ran through in 127 CPU s. Its figures were not read, and the lane was not run at the other corners.
