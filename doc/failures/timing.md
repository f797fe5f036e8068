# Timing failures

## Delay line

The first trial line switched each load through a series NMOS onto a gate capacitor. At code 0 every stage was still loaded by the drains of 63 switch fingers, so a stage took about 120 ps at tt and a least significant step added about 47 ps over eight stages. The loads were changed to PMOS gates whose source and drain take the code bit, which leaves only overlap and a depleted well on the stage node when the bit is clear.

A trial of six stages with minimum inverters (0.42/0.84 um) gave no output edge at code 63 at ss_cold and ss_hot. Each stage was too slow to complete a transition within the 800 ps half period, so the pulse was lost in the line. The stage inverters were widened to 0.6/1.2 um.

## Phase select

In the first run of the phase select bench, cko came 22 ps early or late against cke plus 800 ps depending on whether taps 0 to 3 or 4 to 7 carried the even clock. The final NOR placed the two halves at different positions of one pull-up stack, and the inner node loaded only the upper input's edge. The pull-up was split into two half-width stacks with the inputs swapped, which brought the mismatch to about 1 ps.
