# Edge generator failures

## Reset pulse too wide

The first pulse delay used three inverters with 0.3 um devices on the slow edge, which gave a pulse of 190 ps at tt. They were changed to 0.15 um, which gives 97 ps.

## Lag threshold below 800 ps

With the sample clock buffered like the reset output, the flag changed at a free half period of about 790 ps at tt, so a band running between 790 and 800 ps would have been kept. The sample inverter was made smaller (PMOS 0.55 um, NMOS 0.42 um) to sample later. The flag now changes between 798.0 and 800.8 ps at tt, found by stepping iref in band 1.

## Bench did not start locked

A run that starts the ring from an arbitrary state can leave it ahead of the resets. The resets then do almost nothing, and the ring drifts back only by its residual lag each half period, while the flag reads 1. The band-step bench therefore starts both rings from the state a falling reset leaves and places the first rising reset just before stage 0 would switch. With 8 ns a band, the taps were still moving at the end of band 0 at ff_hot and of band 3 at ss_cold, while the bias settled. Band 0 is now held for 16 ns and every later band for 12 ns, and the post-processing fails a band whose taps do not span exactly one half period.

## Reset pulse and lag sample with the drawn ring

With the ring drawn and its stages doubled, the reset pulse at rst_r peaked at 0.83 V at ff_hot, because the doubled reset drivers and drop gate of the ring loaded an output inverter sized for the old ones, and the ring ran free of the resets. In the lane bench of a whole sign-off run at commit a23a29c, band 1 at ff_hot ran free at 785 ps, below the clock's 800 ps, and the flag stayed 0. The pulse's nand and output inverter were doubled, which brings the peak to 1.62 V at ff_hot. The probe's edge then came 161 ps (ff_hot) and 314 ps (tt) after the sample with the ring locked in band 0, since the dummy's starved edge now carries the drawn wire. Two inverters of 0.42 um width and 0.28 um length after the sample inverter move the sample there. In ring_lag deck runs on the extracted ring with these changes (`python3 -m apulse.bench blocks --only ring_lag` at ff_hot, tt and ss_cold), the flag agreed with the free half period in every band and the kept bands were 0, 1 and 3. The lag deck also starts the stages' rails near their running point, because from the supply the first half periods ran fast and left the ring ahead of the resets for all of band 0.
