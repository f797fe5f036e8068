# clk_rx

## Duty error from unbalanced restoring stages

The first version used a p to n width ratio of 2 in every stage, and its second stage drove both output branches. It gave a duty error of -67 ps at tt. The rising edges of the heavily loaded stages were slower than the falling ones, so ckp's high time was short. The second stage now drives a single inverter, the restoring stages use a ratio of 2.7, and the stage that feeds both branches and the two output stages use wider p devices. The duty error at tt fell to 12 ps.

## Slow linear stages at the cold slow corner

With standard-threshold devices the duty error was 197 ps at ss_cold, 43 ps at ss_hot and 19 ps at ff_hot. At -40 C and 1.71 V the first stage's trip point sits about 0.1 V above the n threshold, so its output slews over most of a half period and crosses the second stage's trip point unevenly. The n devices of the linear stages and their replica were changed to low-threshold devices. The kit's low-threshold p device has no 0.15 um length, so the p devices were left as they were. With this change the duty error is 5 ps at tt, 14 ps at ff_hot, 27 ps at ss_hot and 79 ps at ss_cold. The two slow corners still fail the 15 ps budget.

## Input settling

With a 10 kohm bias resistor (a 5 ns time constant) the duty error at ss_cold was still moving by more than 2 ps at 56 ns. The resistor was halved to 5 kohm, and the duty now settles within 2 ps of its final value by 44 ns at ss_cold.
