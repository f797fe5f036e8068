# Logic failures

## Reference trained for half ones

The first reference step searched each slicer's code for half ones at the crossing centre, as planned. In the first run of the link case on the nominal parameters the references fell 3 to 8 mV below the model's crossing level, and a third of the slicers missed it by more than a ladder step. At the crossing instant the transitions spread over tens of mV, and the model's slicer input there has gaps, so the half-ones level moves to 87.5 mV 5 ps before the crossing, 78.1 mV at it and 80.8 mV 5 ps after. The crossing centre from the trainer's edges is good to about one delay code (9 ps). The reference now goes midway between the codes where the ones count passes 33/64 and 31/64, which lies within a few mV of the middle of the rising and falling transitions at any instant near the crossing.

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
