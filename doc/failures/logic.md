# Logic failures

## Reference trained for half ones

The first reference step searched each slicer's code for half ones at the crossing centre, as planned. In the first run of the link case on the nominal parameters the references fell 3 to 8 mV below the model's crossing level, and a third of the slicers missed it by more than a ladder step. At the crossing instant the transitions spread over tens of mV, and the model's slicer input there has gaps, so the half-ones level moves to 87.5 mV 5 ps before the crossing, 78.1 mV at it and 80.8 mV 5 ps after. The crossing centre from the trainer's edges is good to about one delay code (9 ps). The reference then went midway between the codes where the ones count passes 33/64 and 31/64.

## Reference judged against the median of one instant

With the midway rule the logic bench still failed 54 reference checks, with references 2.3 to 3.0 mV below the model's crossing level on average. That level was the median of the slicer input at the crossing time, which is the half-ones level above and moves by about 2 mV a ps, so no count could be held to one step of it. The model now gives the level the training rule converges to, at the instant the bit held when it trained its references, from the expected ones count with the stated jitter and noise. For the nominal set it is 74.8 mV and moves by less than 0.1 mV over 30 ps either side of the crossing. Against it the unchanged logic failed 9 checks.

## Count thresholds centred on half

While the reference lies in the gap between the rising and the falling transitions, the ones count of PRBS7 holds at 64/127 of the decisions, not at one half, because the pattern has one more one than zeros. The thresholds 33/64 and 31/64 sat 1.5 and 2.5 transitions from that count, so the level midway between them lay 0.4 to 2 mV above the middle of the gap, and where in that range depended on the instant (75.2 mV at the crossing, 76.8 mV 20 ps before it, nominal set). The thresholds are now a sixty-fourth of the decisions either side of 64/127. Over 16 words that is 67 and 63 of 128, a count that passes half the time where 66.5 and 62.5 are expected.

## References one step off with the midway rule

Against the new level the midway code missed by more than a step for 9 of the 126 trained slicers. Two causes added up. The code where a count passes its threshold is a floor, so the midway code of two floors lies up to a code below the midway level. And near both thresholds the count changes by only 0.6 to 1.3 of 128 decisions a mV, while it varies by 1.2 to 2 from one window of 16 words to the next, which puts 1.1 to 1.4 mV of noise on the midway level for an instant within 15 ps of the crossing (model, nominal set). After the two searches the step now settles the code with two tests. Each counts a pair of codes set symmetric about a half code below or above the midway code, 128 words a code, and compares the sum with twice the gap's count, which says on which side of that half code the crossing lies to 0.4 to 0.5 mV. The code moves one up when both tests say the crossing lies above, one down when both say below. The reference step takes 978 words instead of 408. In the logic bench's next run every reference lay within 2.5 mV of the crossing level, 1.1 mV rms, and no check failed.

## Reference search beyond the ladder

Two intermediate versions took the midway code between the 5/8 and 3/8 points, then the 9/16 and 7/16 points. Both points lie 15 to 25 mV either side of the crossing level, so slicers with offsets near 28 mV ran the second search to code 31 and timed out in the reference step though their crossing lay inside the ladder. The points are now 33/64 and 31/64, and the step fails only when the crossing itself lies beyond the ladder, that is when the upper count holds at code 31 or the lower count fails at code 0.

## Steps ended at once

The first sequencer checked every bit's done flag in the clock after it started a step, while the flags still held the previous step's done. The edges step ended at once and every bit timed out in it. The sequencer now waits three clocks before it reads the flags.

## Align step too slow

With one marker in a frame of eight words and 10 words of settling after each odd offset, the align step took 222 words for the slowest bit. The frame now holds a second marker half a frame after the first, and an odd offset change waits 6 words, since it moves no clock. The step takes about 90 words.

## Ladder points overlapping

When the count of each measurement moved to two words after the change beyond the receive pipeline (11 words in all), the ladder kept its points four words apart. In the bench the receive pipeline takes 9 to 10 words, so each point's second counted word already held decisions made at the next pair, ladder points inside the eye read as errors, and the edges step measured eyes two pairs wide with centring errors up to 74 ps. The points are now five words apart.

## Unknown outputs counted in a known design

The first reset bench counted 10,386 clocks with an unknown output, while every output was known when printed. It tested the outputs with $isunknown on their concatenation inside a function, which Icarus 13 answered with 1. The bench now takes the reduction xor of the outputs, which is unknown when any bit is, and a copy of the logic with one flop left without reset gives 3 unknown clocks.

## A bit aligned at a crossing

Trained on the tt corner's parameters from the blocks bench, bit 10 found the marker at pair 0, where its instant lay 368 ps from the eye centre and about one decision in five was wrong. A marker read whole once confirmed the alignment, the lock at that pair never came clean, and the bit timed out in the edges step after 1,024 words (training 2,590 words). The align step now asks for four markers in a row whole, half a frame apart, which an instant at a crossing almost never reads, so it moves on to the next pair. A lock that is still not clean after eight tries fails the bit, and a step ends once every bit that has not finished it has failed it. The same parameters now train all sixteen bits in 2,058 words.

## A short scan with no loud point

The first scan of the reset case, into whose middle the host writes another bit's select, stepped the pairs at delay code 24 and reference 15 only. Its check that the map holds points of high error rate failed with none, since the self-synchronising check passes in every eye and so counts only where the reference leaves the signal or an instant sits at a crossing, and at code 24 no pair of bit 3 (seed 5, nominal set) came near one. The scan now also takes reference 30 at every pair, which the model rates above 0.3 at all eight, so its counts show which slicer the scan reads.

## Read latency taken as the same for every bit

The first test of the read chain expected every bit's codes on read_data exactly 18 clocks after the address and none a clock before. It failed for bit 6, whose value came at 12 clocks. Every slice sees the select from the same clock on, so bit b's value needs only the chain's last 16 - b slices. The latency of 18 clocks is that of bit 0, the longest, and the test now checks that bit b's value arrives b clocks earlier and holds to 18.

## A lock where the marker was read near a crossing

With the seeded offsets drawn from the slicer's sigma, the first blocks run at tt (`APULSE_JOBS=3 make blocks CORNER=tt`, the blocks of commit e69fb98 with the model of e51c20e) trained 15 bits of 16. Bit 13 found the marker at pair 0 and code 0, where its even instant lay 350 ps before its eye centre, 7 ps inside the eye's edge at the crossing level, and the model puts 2 % of its decisions wrong there. Four whole markers in a row still came, the lock was not clean in any of its eight tries, and the bit failed about 80 words into the edges step, well inside its time-out of 1,024 words. This is the fault that an earlier run saw as one bit of sixteen timing out in the edges step at tt and at ss_hot.

A first fix moved the lock 4 codes later after the eight tries, and 40 codes later with the framing a bit later after eight more, taking an instant that failed both to have lain at an eye's right edge. It trained all sixteen bits on the tt run folder, but bit 15 of the logic bench's upper_pairs case and bit 15 of the ss_hot blocks run (`APULSE_JOBS=3 make blocks CORNER=ss_hot` on commit d57bacf with that fix) then failed in the verify step. Bit 15 of upper_pairs had read its markers 393 ps after its eye centre, past the edge in a crossing where the model puts 15 % of decisions wrong, and 4 codes later its lock came clean in the next eye with the marker's framing, so its words came a bit off the others'. The lock now goes back to the marker's instant after any move and counts 16 words there against the new lock. More than a quarter of the 256 decisions wrong means the eye before the lock's held the marker, so the framing moves a bit later and the lock is loaded again (doc/logic.md, section Edges and centre). Retrained from the kept run folders with it, the tt and ss_hot parameters train all sixteen bits. The logic bench's case lock_near_crossing places four bits in the crossing at pair 0, and the logic before the fix failed three of them and upper_pairs' bit 15 in the edges step, where the fixed logic passes both cases. A run of the same bench on the tt parameters with bits placed 362 to 394 ps after their eye centre took one lock through both moves and back, and every bit trained. On commit 8b596d1 the blocks bench (`APULSE_JOBS=3 make blocks CORNER=...`, model from the schematic's block runs) trained all sixteen bits at every corner, and six bits needed a move: one at tt, ss_cold and ff_hot and three at ss_hot. Three came clean 4 codes later, and three only 40 codes later, of which the count at the marker's instant moved the framing of two.

## Scans with no loud point after the offsets became Gaussian

With the seeded offsets drawn from a Gaussian of 25/3 mV in place of a uniform spread of ±30 mV, bit 3's even slicer held 2.5 mV of offset in the link case and 13.6 mV in training_reset, where it had held -28.3 and 30.0 mV. The scans' references 0 and 30 then stayed inside the signal at most points, and the checks that their maps hold points of high error rate failed with 2 such points of the 5 asked for and 0 of the 4. Both cases now give bit 3's even slicer -28 and 30 mV, since the scans need a slicer whose ladder reaches past the signal, and the model rates 32 and 8 of their points above 0.2.

## Centring from a pair step

The centre step placed the code midway between two edges found under different pairs, with one pair step in codes between them, measured from an edge seen under two adjacent pairs. The ring's steps are not equal. On the drawn ring at ss_cold the step across a reset is 81 ps short of the 220 ps mean and the first step after it 28 ps long, so an eye that straddled a reset was centred about 40 ps off and one that straddled the step after it about 21 ps off. Where both pairs reach no common edge, no step can be measured at all, and the mean step put the centre about 45 ps late (the design review's V2). The delay line now spans the widest counted eye plus the longest pair step, and the edges step finds both edges of one eye under one pair, which the centre step then splits (doc/logic.md, section Edges and centre). On the drawn ring's steps at ss_cold, reset_straddle's eight straddling bits now lie within 9.3 ps of their eye centres, against 28.6 ps before with a step only 40 ps short.

## Nominal line short of the nominal eye

With the model's nominal line at 15 ps a code, 945 ps from code 0 to 63, the first run of the logic bench on the one-pair logic failed bits 4 and 11 of the link case in the edges step. The nominal eye is 755 ps wide at the crossing level and the pair step 200 ps, so an eye needs 955 ps of line, and for those two bits no pair held both edges. Bit 4's code 63 under pair 0 fell 0.2 ps inside its right edge and its code 0 under pair 1 10 ps inside its left edge. The nominal line now has 16 ps a code, 1,008 ps, since a line that holds 950 ps at its shortest corner spans more at tt (the earlier line spanned 15 % more at tt than at ss_cold), and a bit whose eye no pair holds now says so in bit 15 of its status.

