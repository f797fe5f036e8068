# Lane

## Timestep too small on the neighbours' pad diodes

The lane deck first ran with the trapezoidal rule and a largest step of 10 ps, then 20 ps. At tt it stopped at 158 ns (20 ps) and at 255 ns (10 ps) with a timestep too small on the substrate diode of a neighbour's near-end pad_esd, while the same deck ran to the end at ss_cold, ss_hot and ff_hot. The deck then used Gear integration with a largest step of 20 ps, which ran the tt lane to the end with 0 errors in 280 bits. A lane run then took about 37 CPU minutes at tt against about 21 with the trapezoidal rule.

The stall was found again on that deck with only the trapezoidal rule put back, at tt with the delay code of the first tt sweep run (21). It stopped at 157.9 ns with a timestep of 2.5e-23 s on the n+ to p-well clamp of neighbour 3's near-end pad (xnear3.xdown), where the pad undershoots to about -27 mV at each of the neighbour's falling edges. At the delay code the lane runs with now (23) the same deck ran through 170 ns. With xmu 0.45 the deck at delay 21 also ran through 170 ns, so the damping gets past the stall that Gear was taken for.

## Run time

The lane deck took 1,312 CPU s at tt for 280 bits (4.7 s a bit) on a machine with few other runs, with 33,624 accepted and 8,233 rejected steps and 203,317 Newton iterations, and 3,475 s in an earlier run on a loaded machine. CPU time a Newton iteration moved between 6.4 and 13 ms with the load in the runs below, so the changes were judged by their iterations, and their accuracy against a tight run (trapezoidal rule, reltol 1e-4, largest step 5 ps) of the first 40 ns at tt. Each row adds its change to the rows above it.

| Change | Newton iterations a ns | Steps a ns | cke against the tight run (ps) | Kept |
|---|---|---|---|---|
| deck as it was, Gear | 712 | 144 | +8.2 | no |
| .save of the written vectors only | same | same | same | yes, 3.4 GB to 1.5 GB |
| trapezoidal rule | 601 | 113 | not run | yes |
| sources on one grid, loops started near their operating point | 516 | 97 | +4.9 | yes |
| bench clocks without corners | 479 | 92 | +6.2 | yes |
| reltol 2e-3 | 395 | 70 | +8.2 | no |
| reltol 5e-3 | 335 | 60 | +9.3 | no |
| reltol 1e-2 | 300 | 56 | +9.0 | yes |

The sources had about 1,300 breakpoints in 290 ns at staggered instants, and each restarts the step at a tenth of the one before. The words now change with 40 ps edges at the bench clocks' edges, and each neighbour's serial stream comes from a tx_mux2 on ck625, as the victim's does, fed by half-rate sources that ramp over 0.8 ns between multiples of 0.8 ns. The neighbours' driver inputs then switch with the victim's at every corner, where a fixed lag of 0.3 ns stood before. The bench clocks are smooth sources with the PULSE sources' crossings and 10 to 90 % edges, since a PULSE sets four breakpoints a period.

Started from 0 V, the clock receiver's duty loop wound up while its mean settled, and the ring started from its balance point, ran ahead of the resets and read lag 1 until 48 ns at tt. The deck now starts the mean and sense nodes at their averages and the ring one stage before stage 0 rises. The ring then holds from the first few resets, and the duty loop trims from balance. In 40 ns runs the sampling phase and the loop's control node settled by 22 ns at tt, 27 ns at ss_cold and 17 ns at ff_hot. At ss_hot the ring ran ahead until 11 ns, the sampling phase held within 3 ps from 15 ns, and the control node still moved by 3 mV in 5 ns at 37 ns. The settle window is 40 ns.

These were tried and not kept.

| Change | Effect | Why not kept |
|---|---|---|
| device bypass | 23 % less CPU | the ring lost its lock and cke moved by 31 ps |
| largest step 25 ps, 40 ps | 10 %, 26 % fewer iterations | cke moved by 12 ps and 26 ps against the tight run, the line crossings by up to 14 ps and 22 ps |
| chgtol 1e-16 with a 40 ps largest step | as accurate as the default tolerances | 585 iterations a ns |
| chgtol 1e-15 with a 40 ps largest step | 47 % fewer iterations | cke moved by 20 ps |
| abstol 1e-10 and vntol 1e-5 | no change in iterations | |
| itl4 30 | no change | every rejected step was a truncation error, not a Newton failure |
| skin branches ten times slower (diagnostic) | 11 % fewer steps, the same iterations | the channel does not set the cost |
| pads as plain capacitors (diagnostic) | 22 % fewer iterations, 12 % from the neighbours' four pads | it changes the neighbours' pads, which are the IP's |
