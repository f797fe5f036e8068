Design review
=============

The plan was reviewed twice before the circuits were built, by reading and arithmetic only. The first review (R1 to R10) gave the fixes that the architecture carries. The second review (S1 to S5) worked five more cases through the plan. This table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run or test that covers it. A finding marked pending is covered by a part that is not built yet and stands in signoff/pending.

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
     - The ring_lag deck of the blocks bench reads the flag in every band at every corner and prints ring_lag_ok, held by the project's row lag_flag.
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
     - The phase_sel deck steps the pair through every one-step change and back at every corner, held by the rows pair_change_edges, pair_change_high and pair_change_low.
   * - R7
     - At a 400 ps span adjacent pairs did not always share an edge at ff_hot.
     - rows 3, 8
     - Design span of at least 560 ps at ff_hot, with the limit kept at 400.
     - The delay_line deck measures all 64 codes at every corner, held by the row delay_span_design at ff_hot.
   * - R8
     - The step across a reset differs from the others, so one codes-per-step figure misplaces an eye that straddles a reset.
     - row 3
     - Band window narrowed to 800 to 860 ps, with 30 ps of the centring budget for it.
     - The ring_lag deck prints the mean tap step and the step across the reset, and the lane's centring row holds the result at every corner.
   * - R9
     - A driver of 50 ohm within 15 % cannot hold at ss_hot, where the poly is 21 % high.
     - cosmetic
     - The driver is held within 15 % of rx_term at each corner, since the swing depends on their ratio.
     - The tx_driver deck loads the driver with rx_term at the same corner, held by the rows driver_ratio_high and driver_ratio_low.
   * - R10
     - The CPU table left out the lane's repeat of the blocks, lane16 and the faults.
     - cosmetic
     - The table was recounted in CPU minutes.
     - .ci/run prints the time that CI took.
   * - S1
     - The band is kept at one supply, and the supply may then move within 5 %. At ss_cold the first ring's kept band moved by about 10 % across the supply range, so a band kept at the low end of the supply ran under 800 ps at the high end, where a reset no longer advances the ring.
     - rows 1, 3
     - The ring now takes a current that rises with vdd out of its reference before the mirror, which cut the drift of the kept band to 6.6 % at ss_cold and 4.4 % at ss_hot. The margins are thin (6 to 14 ps at tt, ss_cold and ss_hot).
     - The ring deck picks the band at each supply extreme and runs it at the other, held by the project's row supply_drift at every corner.
   * - S2
     - Swapping the halves when sel[2] is set puts the bits of pairs 4 to 7 out of order, since both slicer clocks and the dividers move together.
     - rows 1, 8
     - No swap. Each half's divider runs from its own slicer clock, and the word is read in the order of the sampling instants.
     - Pending: the logic, whose rule is written in its description.
   * - S3
     - The shared ring was sized for one bit's load, while each tap drives the phase select of sixteen bits and the wire across them.
     - rows 1, 6
     - Tap buffers in the ring. The lane loads each tap with fifteen more phase select inputs and 200 fF of wire, and counts their energy.
     - The lane bench, held by the rows prbs_tt and energy.
   * - S4
     - Dividers without reset start in any state, so bits can return words rotated against the transmitter and against each other, and a self-synchronising PRBS check cannot see it.
     - function
     - A marker step in training that shifts each bit by whole bits and words until all sixteen agree.
     - Pending: the logic and its bench with random divider start states.
   * - S5
     - A jump from pair 7 to pair 0 skips a clock edge, so scans lose clocks and overrun the word buffer.
     - function
     - Pairs change one step at a time and a scan returns through every pair, never wrapping.
     - The phase_sel deck shows a sweep of every pair and back with no edge lost or gained. The rule for the sequencer is pending with the logic.
