# Edge generator failures

## Reset pulse too wide

The first pulse delay used three inverters with 0.3 um devices on the slow edge, which gave a pulse of 190 ps at tt. They were changed to 0.15 um, which gives 97 ps.

## Lag threshold below 800 ps

With the sample clock buffered like the reset output, the flag changed at a free half period of about 790 ps at tt, so a band running between 790 and 800 ps would have been kept. The sample inverter was made smaller (PMOS 0.55 um, NMOS 0.42 um) to sample later. The flag now changes between 798.0 and 800.8 ps at tt, found by stepping iref in band 1.

## Bench did not start locked

A run that starts the ring from an arbitrary state can leave it ahead of the resets. The resets then do almost nothing, and the ring drifts back only by its residual lag each half period, while the flag reads 1. The band-step bench therefore starts both rings from the state a falling reset leaves and places the first rising reset just before stage 0 would switch. With 8 ns a band, the taps were still moving at the end of band 0 at ff_hot and of band 3 at ss_cold, while the bias settled. Band 0 is now held for 16 ns and every later band for 12 ns, and the post-processing fails a band whose taps do not span exactly one half period.

## Reset pulse and lag sample with the drawn ring

With the ring drawn and its stages doubled, the reset pulse at rst_r peaked at 0.83 V at ff_hot, because the doubled reset drivers and drop gate of the ring loaded an output inverter sized for the old ones, and the ring ran free of the resets. In the lane bench of a whole sign-off run at commit a23a29c, band 1 at ff_hot ran free at 785 ps, below the clock's 800 ps, and the flag stayed 0. The pulse's nand and output inverter were doubled, which brings the peak to 1.62 V at ff_hot. The probe's edge then came 161 ps (ff_hot) and 314 ps (tt) after the sample with the ring locked in band 0, since the dummy's starved edge now carries the drawn wire. Two inverters of 0.42 um width and 0.28 um length after the sample inverter move the sample there. In ring_lag deck runs on the extracted ring with these changes (`python3 -m apulse.bench blocks --only ring_lag` at ff_hot, tt and ss_cold), the flag agreed with the free half period in every band and the kept bands were 0, 1 and 3. The lag deck also starts the stages' rails near their running point, because from the supply the first half periods ran fast and left the ring ahead of the resets for all of band 0.

## Lag floor under the supply drift

Over the whole supply range the kept band moves by up to 44 ps, so the flag must read 1 below 850 ps and not below 800 ps. With the sample inverters at 0.28 um the flag turned below 832 ps at ff_hot and below 841 ps at tt. Lengthening both sample inverters moves the floor, by more at the slow corners. The windows below, over both ends of the supply where both ran, come from ring_lag deck runs on the extracted ring with the slower bias of the ring failures note, between the fastest band that read 0 and the slowest that read 1 (build/lagx). A floor above 931 ps at ff_hot leaves no band at 1.71 V, and above 937 ps at ss_cold it drops band 3 at 1.71 V, whose next band runs at 1,026 ps.

| Length (um) | ss_cold, 1.71 V | ss_cold, 1.89 V | tt | ff_hot | Outcome |
|---|---|---|---|---|---|
| 0.28 | under 937.5 | under 895.8 | under 840.6 | 786.1 to 831.9 | under 850 at ff_hot and tt |
| 0.36 | under 937.5 | under 895.8 | not run | 829.9 to 887.1 | kept bands hold, no lower bound at ss_cold |
| 0.38, kept | 862.9 to 892.7 | 812.8 to 855.4 | 835.3 to 889.3 | 831.9 to 887.1 | every corner keeps a band |
| 0.40 | 892.7 to 930.7 | 855.4 to 904.9 | 840.6 to 886.4 | 879.5 to 942.6 | band 0 at ff_hot with 52.5 uA (882.5 ps at 1.71 V) lies inside the window |
| 0.50 | 976.8 to 1,026.8 | not run | 943.6 to 1,004.9 | over 943.5 | no band at ff_hot |

The ss_cold windows come from runs with iref at 58 uA, which moves every band about 10 % faster, since at 50 uA no band at ss_cold runs under 895 ps. At the kept length the floor at ss_cold falls by 8 to 80 ps from 1.71 to 1.89 V, because the sample inverters speed up with the supply more than the ring does. Its lower end at 1.89 V may lie under 850 ps, where the flag still keeps band 3, the fastest band, whose least half period over the supply range is 862.9 ps at 52.5 uA. At 50 uA no band at ss_cold or ss_hot lags at either end, so the lag deck does not reach the floor there, and the rows hold the kept band's half periods instead.

In a tt trial at 0.40 um one band ran so near the floor that the flag ended between the rails, and the post-processing failed the run, as it should.
