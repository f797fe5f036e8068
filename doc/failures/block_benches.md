# Block bench failures

## Ring half period read before the stages settled

The ring deck started each band with a reset pulse and measured the half period over the second to sixth periods. A 30 ns run of band 2 at tt showed the half period falling from 865 ps in the first period to 807.9 ps from the eighth on, since the stages' starved rails and the bias take about five periods to reach where they run. The old window read 815.2 ps. The deck now starts the ring as a falling reset leaves it and measures the sixth to eighth periods, which reads 807.7 ps. In schematic runs of the ring deck before and after the change, the least half period of the kept band over the supply range fell from 813.4 to 806.2 ps at tt, from 813.8 to 808.2 ps at ss_cold and from 805.8 to 798.4 ps at ss_hot. At ss_hot band 3, kept at the low supply, runs at 798.4 ps at the high supply, under the 800 ps of the supply drift row. The cell is unchanged.

## Slicer kickback as large as the aperture step

The aperture search steps the input by 6 mV across the reference. When the step was timed on the slicer's own input, the kickback of about 2.6 mV at the clock edge crossed the reference before some steps arrived, and the measured instant came from the kickback. The instant is now taken on a copy of the input network with no slicer on it. At the default reltol of 1e-3 the aperture at tt came 1.1 ps earlier than at 1e-5, so the search runs at 1e-4, which agrees with 1e-5 within 0.2 ps.

## Slicer energy depended on the operating point

The slicer deck integrates the supply over eight decisions from the first clock edge. The latch's state at the operating point was low at tt and high at ss_cold, so the first decision changed the latch at tt and not at ss_cold. The deck now starts the latch low at every corner, which raised the ss_cold figure from 0.221 to 0.232 pJ.

## Clock receiver deck without its ring

Leaving the ring out of the clock receiver deck cut its cost by two thirds and kept its duty, delay, skew and energy within 0.05 ps and 0.1 %. The settling time of the duty loop moved from 47.2 to 40.8 ns at ss_cold, because the ring's lag dummies feed the edge generator's flops and so reach ckp. The ring stays in the deck.

## Shorter dwells in the phase select deck

Two tap periods and 115 ps at each pair left no even edge with a whole period on both sides, which the pair mismatch needs. Each pair is held for three periods and 115 ps, and the fourteen changes still walk across the whole tap cycle.

## First delay line edge after the operating point

Measuring the even path's first rising edge in place of its second moved the delay by up to 8 ps and the path mismatch from 1.3 to 9.7 ps at tt, since the line's code nets have not yet taken their share of charge from an edge. The deck keeps the second edge and stops each run 500 ps after the last edge of the code before.

## Drift deck start-up

Started from its operating point, where the duty loop's integrator sits at a rail, the ring ran free at its own period for about 50 ns at tt before the resets locked it. With the ring's core nodes, the duty loop's sense nodes and integrator and the threshold of clk_rx started near where they run, the ring locks at the first reset. Its latency then still settles, the remaining error shrinking by about a quarter each period from about 40 ps at tt, because the starved rails of each stage move with a time constant of several ns and sit at corner-dependent voltages. A supply step starts the same slow settling again. The runner therefore holds the first supply for 18 periods and each later one for 16, and fails a run whose mean latency over its last four periods differs by more than 1.5 ps from the four before.
