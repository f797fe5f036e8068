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
