Design review
=============

The plan was reviewed twice before the circuits were built, by reading and arithmetic only. The first review (R1 to R10) gave the fixes that the architecture carries. The second review (S1 to S5) came after the first lane had been planned. This table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run or test that covers it. A finding marked pending is covered by a part that is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lag flag compared three stage delays with the reset interval, so it read 1 below a free half period of 1,000 ps and the band step found no band.
     - rows 1, 3, 8
     - The flag samples a dummy copy of the first stage, driven by the last stage, at the leading edge of each reset, so it reads 1 exactly below 800 ps.
     - RING_LAG
   * - R2
     - A reference trained on the eye's left edge kept the slicer's offset, leaving 17 to 20 mV against 12 mV.
     - row 5
     - Train at the crossing centre, where the ones count falls from 75 % to 25 % at the crossing level.
     - Pending: the offset bench and the logic bench with seeded offsets are not built.
   * - R3
     - Four pairs and a 400 ps line could not hold both edges of one eye at ff_hot for 45 % of latencies.
     - rows 1, 3
     - Eight pairs (k, k+4 mod 8) and a 3-bit select.
     - Pending: the model's centring over skews across a UI. The lane runs with fixed codes.
   * - R4
     - Codes trained on a bit with seeded skew and offset would be handed to a lane that has neither.
     - row 3
     - The model's twin of the lane bit has no seeded skew or offset.
     - Pending: the model. The lane now runs on codes from its own sweep, recorded in lane/codes.toml.
   * - R5
     - A two-word asynchronous FIFO loses about half the words.
     - training, rows 1, 3, 8
     - A four-word mesochronous buffer with pointers set two apart once the clocks run.
     - Pending: the logic bench.
   * - R6
     - A pair change registered on the word clock could leave a 120 to 140 ps runt pulse that clocks the slicers and the divider once more.
     - row 3
     - phase_sel changes an enable only while its tap is low, and pairs change one step at a time.
     - PHASE_SEL
   * - R7
     - At a 400 ps span adjacent pairs did not always share an edge at ff_hot.
     - rows 3, 8
     - Design span of at least 560 ps at ff_hot, with the limit kept at 400.
     - DELAY_SPAN
   * - R8
     - The step across a reset differs from the others, so one codes-per-step figure misplaces an eye that straddles a reset.
     - row 3
     - Band window narrowed to 800 to 860 ps, with 30 ps of the centring budget for it.
     - RING_STEP
   * - R9
     - A driver of 50 ohm within 15 % cannot hold at ss_hot, where the poly is 21 % high.
     - cosmetic
     - The driver is held within 15 % of rx_term at each corner, since the swing depends on their ratio.
     - DRIVER_RATIO
   * - R10
     - The CPU table left out the lane's repeat of the blocks, lane16 and the faults.
     - cosmetic
     - The table was recounted in CPU minutes.
     - .ci/run prints the time that CI took.
