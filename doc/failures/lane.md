# Lane

## Timestep too small on the neighbours' pad diodes

The lane deck first ran with the trapezoidal rule and a largest step of 10 ps, then 20 ps. At tt it stopped at 158 ns (20 ps) and at 255 ns (10 ps) with a timestep too small on the substrate diode of a neighbour's near-end pad_esd, while the same deck ran to the end at ss_cold, ss_hot and ff_hot. The deck then used Gear integration with a largest step of 20 ps, which ran the tt lane to the end with 0 errors in 280 bits. A lane run then took about 37 CPU minutes at tt against about 21 with the trapezoidal rule.

The stall was found again on that deck with only the trapezoidal rule put back, at tt with the delay code of the first tt sweep run (21). It stopped at 157.9 ns with a timestep of 2.5e-23 s on the n+ to p-well clamp of neighbour 3's near-end pad (xnear3.xdown), where the pad undershoots to about -27 mV at the neighbour's falling edges. At the delay code the lane runs with now (23) the same deck ran through 170 ns. With xmu 0.45 the deck at delay 21 ran through 170 ns too. On the present deck xmu 0.45 took 2.5 times the Newton iterations of the plain rule and moved cke by 12 ps, so the deck uses the plain trapezoidal rule. It ran to the end at tt with delay 21 and delay 23 and at ss_cold.

## Run time

The lane deck took 1,312 CPU s at tt for 280 bits (4.7 s a bit) on a machine with few other runs, with 33,624 accepted and 8,233 rejected steps and 203,317 Newton iterations, and 3,475 s in an earlier run on a loaded one. The CPU time of a Newton iteration moved between 6.4 and 13 ms with the load in the runs below, so the changes were judged by their iterations, and their accuracy against a tight run (trapezoidal rule, reltol 1e-4, largest step 5 ps) of the first 40 ns at tt. Each row adds its change to the rows above it.

| Change | Newton iterations a ns | Steps a ns | cke against the tight run (ps) | Kept |
|---|---|---|---|---|
| deck as it was, Gear | 712 | 144 | not run | no |
| .save of the written vectors only | same | same | same | yes, 3.4 GB to 1.5 GB |
| trapezoidal rule | 601 | 113 | not run | yes |
| sources on one grid, loops started near their operating point | 516 | 97 | +4.9 | yes |
| bench clocks without corners | 479 | 92 | +6.2 | yes |
| reltol 2e-3 | 395 | 70 | +8.2 | no |
| reltol 5e-3 | 335 | 60 | +9.3 | no |
| reltol 1e-2 | 300 | 56 | +9.0 | yes |

Gear at the default tolerances on the deck of the fourth row put cke 8.2 ps after the tight run.

The sources had about 1,300 breakpoints in 290 ns at staggered instants, and each restarts the step at a tenth of the one before. The words now change with 40 ps edges at the bench clocks' edges, and each neighbour's serial stream comes from a tx_mux2 on ck625, as the victim's does, fed by half-rate sources that ramp over 0.8 ns between multiples of 0.8 ns. The bench clocks are smooth sources with the PULSE sources' crossings and 10 to 90 % edges, since a PULSE sets four breakpoints a period.

The neighbours had been driven 0.3 ns after the grid to line up with the victim's driver input, which switches 0.19 ns after it at tt. Their near-end pads crossed 0.17 ns after the victim's, so their coupled edges fell between the victim's crossings and spread them. Through the mux they cross within 14 ps of the victim's at tt.

Started from 0 V, the clock receiver's duty loop wound up while its mean settled, and the ring started from its balance point and ran ahead of the resets, for 48 ns at tt with the ring before its supply sink was strengthened and for 9 ns with it now. The deck now starts the mean and sense nodes at their averages and the ring one stage before stage 0 rises. In runs of 30 and 40 ns the ring held to the resets by 3 ns at tt, 5 ns at ss_cold and ff_hot and 11 ns at ss_hot, and the sampling phase and the loop's control node settled by 22 ns at tt, 27 ns at ss_cold and 17 ns at ff_hot. At ss_hot the sampling phase held within 3 ps from 15 ns while the control node still moved by 3 mV in 5 ns at 37 ns. With the receiver, delay line and phase select of commit 428bb36 a 60 ns run at tt held the ring by 7 ns and settled by 30 ns. The settle window is 40 ns, and the stop time gives 362 bits.

These were tried and not kept.

| Change | Effect | Why not kept |
|---|---|---|
| device bypass | 23 % less CPU | the ring lost its lock and cke moved by 31 ps |
| largest step 25 ps, 40 ps, at reltol 3e-3 | 302 and 268 iterations a ns | cke 12 ps and 26 ps after the tight run, the line crossings up to 14 ps and 21 ps off it |
| chgtol 1e-16 with a 40 ps largest step, reltol 3e-3 | cke 4.5 ps after the tight run | 585 iterations a ns |
| chgtol 1e-15 with a 40 ps largest step, reltol 5e-3 | 267 iterations a ns | cke 20 ps after the tight run |
| abstol 1e-10 and vntol 1e-5 | no change in iterations | |
| itl4 30 | no change | every rejected step was a truncation error, not a Newton failure |
| xmu 0.45 | 2.5 times the iterations | cke moved by 12 ps |
| skin branches ten times slower (diagnostic) | 11 % fewer steps, the same iterations | the channel does not set the cost |
| pads as plain capacitors (diagnostic) | 22 % fewer iterations, 12 % from the neighbours' four pads | the neighbours' pads are the IP's cell |

## Whole runs

Both decks ran on the same cells (commit 72b98130) with the hand-chosen codes the lane ran with before it took the logic's (tt band 2, pair 0, delay 23, references 11; ss_cold band 3, pair 0, delay 38, references 12), an aperture of 0 and a load of 5 to 11 on the machine's 8 cores, the reference deck over 60 to 290 ns and the changed deck over 40 to 336 ns.

| Figure | tt, reference | tt, changed | ss_cold, reference | ss_cold, changed |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| bits compared | 280 | 362 | 280 | 362 |
| eye height (mV) | 161.1 | 162.6 | 155.0 | 156.7 |
| centring (ps) | 48.2 | 57.3 | 22.4 | 22.7 |
| energy (pJ) | 9.34 | 9.32 | 8.07 | 8.05 |
| Newton iterations | 208,849 | 101,329 | 196,092 | 86,049 |
| accepted and rejected steps | 33,681 and 8,640 | 18,533 and 193 | 31,357 and 8,314 | 18,197 and 59 |
| CPU s | 2,096 | 1,079 | 2,304 | 885 |
| CPU s a bit | 7.5 | 3.0 | 8.2 | 2.4 |

Over the same window (60 to 290 ns) the changed deck's eye is 1.5 mV higher at tt and 1.8 mV at ss_cold, its centring 9.0 ps and 0.2 ps larger, and cke 2.5 ps later at tt and 2.2 ps earlier at ss_cold. The line differs by up to 81 mV near its crossings, where the neighbours' coupled edges now fall, which moves the eye centre found from the crossings at tt. The integration alone accounts for little of this. The changed deck run with Gear at the default tolerances, over 40 to 100 ns at tt, differs from it by 0.02 mV in eye height and 2.2 ps in centring, with cke 2.5 ps apart. The sampling phase held within 1 ps from 20 ns to the end of both whole runs.

The deck costs 2.4 to 3.0 CPU s a bit at this load, against the aim of 2, after the three attempts in the first table that are kept (trapezoidal rule with grid and starting points, smooth clocks, reltol 1e-2). At the 6.4 ms a Newton iteration of the lightly loaded run, the tt run's 101,329 iterations would take about 650 s, 1.8 s a bit, which was not measured. The rest of the cost is the cells' devices at about five Newton iterations a step, with every step within 20 ps.

With the ring extracted from its layout, the lane deck printed 5.6, 4.5, 4.8 and 4.9 CPU s a bit at tt, ss_cold, ss_hot and ff_hot in the CI run on a clean clone of commit 8892ea8, on a machine shared with other simulations for the first half of that run, against 4.1 to 4.3 at ss_cold, ss_hot and ff_hot in a whole sign-off run of commit 06dc59d. The extracted ring adds its wiring capacitors and the doubled stages to every step. No attempt to cut this cost was made after the ring was drawn.

## Cost a bit with the drawn ring

The lane bench ran at tt on commit 8e175f3 (`APULSE_CACHE=off APULSE_JOBS=3 python3 -m apulse.bench lane --corner tt`), on the schematic lane with the ring extracted from its layout, while other simulations kept 8 to 12 runs on the machine's 8 cores. The twin bit trained to band 1, pair 1, delay 34 and references 10 and 10, with the slicer's aperture at 83.9 ps. The lane deck compared 312 bits with 0 errors, an eye of 161.6 mV, centring of 26.3 ps and 10.93 pJ a bit, in 16,437 time points with 158 rejected and 91,700 Newton iterations.

The total analysis time that ngspice prints, which the bench divides by the bits it compares, is elapsed time and not CPU time. That run printed 1,514 s of analysis (4.85 s a bit) and 1,520 s of wall time, while the ngspice process took 1,052 CPU s (3.37 s a bit) by the operating system's count. On a shared machine the printed figure also counts the time the run waits for a core.

### Profile

Each group of devices was made ideal in a copy of the deck of commit 8e175f3 (the deck before), at the codes above, and the run's accounting was read at 20 ns and at 45 ns. The CPU time of a Newton iteration moved between 10 and 21 ms with the load during these runs, so the table gives the iterations and steps, which do not move with the load, and the transistors that each group evaluates at every iteration.

| Group made ideal | Transistors removed | Newton iterations a ns | Steps a ns |
|---|---|---|---|
| none | 0 of 2,359 | 285 | 55.2 |
| bench source inverters, as sources behind 300 ohm | 176 | 327 | 56.5 |
| neighbours' muxes and drivers | 64 | 293 | 55.5 |
| transmit tree | 140 | 299 | 55.5 |
| pads, as 168 fF | 16 diodes | 254 | 54.2 |
| channel, as lumped resistors and capacitors | none | 254 | 54.2 |
| ring, its taps driven by sources into their loads | 524 | no operating point | |
| phase select and delay line | 836 | 289 | 55.4 |
| slicers, ladders, dividers and demuxes | 434 | 312 | 56.2 |
| clock receiver | 42 | 297 | 55.6 |

The copy with the ring as sources found no operating point, with a singular matrix at a node of the edge generator, and was ended. Every other run takes near the 50 steps a ns of the 20 ps largest step, and 4.7 to 5.8 Newton iterations a step. No group sets the step, and none but the pads and the channel, each worth 11 % of the iterations, sets the iterations. So each group costs about its share of the transistors at every iteration. The IP holds 2,119 of the lane's 2,359 transistors, the phase select 666 and the extracted ring 524 of them, and the bench's sources and neighbours hold 240, so no bench-side device can take off more than a tenth of the cost. The pads and the channel are the IP's own.

### Changes

Each change was judged over 40 to 70 ns at tt against the deck before and against a run of it with a 10 ps largest step. The rows below the streams from B sources each add their change to that deck alone.

| Change | Newton iterations a ns | Steps a ns | cke against the deck before (ps) | Line crossings against it (ps) | Eye over 30 bits (mV) | Kept |
|---|---|---|---|---|---|---|
| deck before | 287 | 55.3 | 0 | 0 | 162.0 | |
| largest step 10 ps (finer run) | 438 | 104.9 | -7.0 | -3.4 | 161.7 | reference |
| streams from B sources | 277 | 51.3 | +1.4 | +0.9 | 162.3 | yes |
| vntol 0.1 mV and abstol 0.1 nA | 252 | 50.8 | +0.6 | +0.3 | 162.1 | no |
| vntol 1 mV and abstol 1 nA | 217 | 50.3 | -0.7 | -0.6 | 162.1 | yes |
| vntol 0.1 mV, abstol 0.1 nA and largest step 30 ps | 176 | 34.7 | +12.6 | +9.0 | 162.0 | no |

The words and the neighbours' half-rate inputs were PWL sources with about one breakpoint a unit interval, and each breakpoint restarts the step at a tenth of the one before. They are now B sources whose value is a pwl of time with the same points, which sets no breakpoint. The clocks were already smooth B sources. With vntol at 1 mV and abstol at 1 nA the Newton loop no longer chases microvolts on nodes near ground, and cke, cko, the received clock and the line kept their crossings within 1.6 ps of the deck before on average.

The deck before put cke 7.0 ps and the received clock line 7.3 ps after the 10 ps run, so the 20 ps step's error lies mostly in the transmit clock path and the channel and moves clock and data together. A 30 ps largest step moved cke by 12.6 ps and the line by 9.0 ps from the deck before, away from the finer run, and the centring over 30 bits by 6.9 ps, so larger steps stay refused.

The bench stops each rate's run at about 270 bits, where the rows need 254. At 1.25 Gb/s it stops at 263 ns and compares 271 bits, and at 1.6 Gb/s it stops at 214 ns and compares 271 bits, against 300 over the sources' whole 232.5 ns before.

These were tried and not kept.

| Change | Effect | Why not kept |
|---|---|---|
| the bench's kit inverters as inv_1 with m=4 and m=2 | inv_1 with m=4 fell 241 ps later than inv_4 into 100 fF | the multiplier does not reach the kit's transistors, so the edges change |
| itl1 400 for the operating point | 3,037 iterations against 2,737 | no gain |
| noopiter for the operating point | 2,636 iterations, 4 % fewer | the operating point is about 3 % of the run |

### Whole runs

The changed deck is that of commit ee8d5d6 and the deck before that of commit 8e175f3, each run through the lane's own run function at the codes of a lane bench at the same corner and rate. The codes at ss_cold (band 3, pair 2, delay 47, references 1 and 6, aperture 120.1 ps) and for lane16 (band 3, pair 1, delay 33, references 10 and 11, aperture 83.9 ps) came from lane benches on the deck before, ended once their logic had trained. The tt run of the deck before is also read over 40 to 263 ns, the window of the changed deck.

| Figure | tt, deck before, 296 ns | tt, deck before, to 263 ns | tt, changed | ss_cold, deck before | ss_cold, changed | lane16 at tt, deck before | lane16 at tt, changed |
|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared | 312 | 271 | 271 | 271 | 271 | 271 | 271 |
| eye height (mV) | 161.61 | 161.61 | 161.64 | 157.09 | 157.40 | 157.78 | 156.39 |
| centring (ps) | 26.25 | 25.56 | 26.75 | 33.81 | 36.08 | 35.33 | 35.26 |
| energy (pJ) | 10.927 | 10.908 | 10.908 | 9.421 | 9.425 | 10.316 | 10.307 |
| time points, rejected | 16,437, 158 |  | 13,336, 58 | 14,287, 43 | 13,180, 8 | 12,216, 155 | 10,932, 78 |
| Newton iterations | 91,700 |  | 63,357 | 67,896 | 57,258 | 71,203 | 54,007 |
| analysis time printed (s) | 1,514 |  | 864 | 1,001 | 842 | 1,014 | 782 |
| CPU s of the ngspice process | 1,052 |  | 837 | 997 | 754 | 1,004 | 699 |
| printed s a bit | 4.85 |  | 3.19 | 3.70 | 3.11 | 3.74 | 2.89 |
| CPU s a bit | 3.37 |  | 3.09 | 3.68 | 2.78 | 3.70 | 2.58 |

At tt the changed deck moves the eye by 0.03 mV, the centring by 1.2 ps and the energy by less than 0.01 % over the same window, and at ss_cold by 0.31 mV, 2.3 ps and 0.04 %, with 0 errors in both. For lane16 it moves the centring by 0.07 ps and the energy by 0.09 %, but the eye by 1.39 mV, more than the 1 mV that the change was held to at tt. No run says which of the two deck changes moves it or which deck is nearer a finer run at 1.6 Gb/s, so the deck's change stays open for lane16 until a run with a 10 ps largest step at 1.6 Gb/s decides it.

The changed deck takes 31 % fewer Newton iterations at tt, 16 % at ss_cold and 24 % for lane16, and 234 iterations a bit at tt against 294. The CPU time of an iteration moved with the machine's load between 11.5 and 14.7 ms across these runs, so the CPU a bit fell by 8 % at tt, 24 % at ss_cold and 30 % for lane16. At the 6.4 to 8 ms an iteration of a lightly loaded machine the changed tt deck would take 1.5 to 1.9 CPU s a bit, which was not measured. The budget of 1.5 CPU s a bit (aim 1) and of 450 CPU s for lane16's deck is not met on this machine. The rest of the cost is the IP's transistors at every step of 20 ps, with about 4.6 Newton iterations a step.
