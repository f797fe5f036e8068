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
