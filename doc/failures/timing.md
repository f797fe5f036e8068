# Timing failures

## Delay line

The first trial line switched each load through a series NMOS onto a gate capacitor. At code 0 every stage was still loaded by the drains of 63 switch fingers, so a stage took about 120 ps at tt and a least significant step added about 47 ps over eight stages. The loads were changed to PMOS gates whose source and drain take the code bit, which leaves only overlap and a depleted well on the stage node when the bit is clear.

A trial of six stages with minimum inverters (0.42/0.84 um) gave no output edge at code 63 at ss_cold and ss_hot. Each stage was too slow to complete a transition within the 800 ps half period, so the pulse was lost in the line. The stage inverters were widened to 0.6/1.2 um.

## Supply drift of the switched-load line

The six-stage line of CMOS inverters carried 1,163 ps at code 0 and 1,590 ps at code 38 at ss_cold, and its delay moved with its own supply like any CMOS chain. In the drift deck at pair 0, with the clock path's supply stepped to -5 % and +5 %, the sampling edge moved as below. The nodes were probed in a copy of the deck that also saves them, with the cells of commit 2d3047f. Each cell is the move of the part's output edge less that of its input edge, at the low supply over the high one, in ps. The ring's part runs from the rising reset to the falling edge of core4, which at pair 0 comes 19 to 29 ps before that reset, so it carries the ring's own stages since the reset before.

| Part | tt, band 2, code 23 | ss_cold, band 3, code 38 | ss_hot, band 3, code 38 | ff_hot, band 2, code 23 |
|---|---|---|---|---|
| clk_rx, pad to ckp | +40.8 / -31.0 | +63.0 / -44.7 | +92.4 / -64.3 | +107.1 / -63.5 |
| edge_gen, ckp to rst_r | +8.1 / -6.5 | +14.5 / -11.4 | +10.3 / -8.4 | +4.5 / -4.0 |
| ring, rst_r to core4 | -5.2 / +0.6 | +35.3 / -19.5 | +26.9 / -12.0 | -12.8 / +11.9 |
| tap buffer, core4 to ph0 | +28.0 / -21.2 | +28.9 / -26.0 | +16.4 / -18.2 | +16.5 / -15.2 |
| phase_sel, ph0 to its output | +25.0 / -19.6 | +49.9 / -37.2 | +32.6 / -26.2 | +13.7 / -11.5 |
| delay line, six CMOS stages | +98.0 / -79.3 | +186.4 / -143.6 | +130.8 / -106.1 | +56.0 / -46.2 |
| whole path | +194.7 / -157.1 | +378.1 / -282.4 | +309.3 / -235.3 | +185.1 / -128.3 |

Without the line the path still moves by 97 to 192 ps at the low supply, so a line that merely held its delay would have left ss_cold near the 200 ps that the drift margin allows there. The line was therefore made to slow as vdd rises, starved from a copy of the ring's reference current less a copy of the ring's supply sink. Three designs were run with the delay_line deck, and the third also with the drift deck and the blocks bench.

| Design | Change | Drift of the line alone, low / high supply | Delay rows | Outcome |
|---|---|---|---|---|
| 1 | six stages starved on both edges through rails inside the inverter, pmos gate loads, three quarters of the sense current fed into the bias diode | -18 / +28 ps at code 0 and -52 / +68 ps at code 32 at ss_cold | tt: step -0.99 to 26.5 ps, span 691 ps, mismatch 342 ps; ss_cold: step 1.5 to 18.2 ps, span 633 ps, mismatch 54 ps | not monotonic at tt, and a step over 25 ps |
| 2 | six stages starved on their falls only, nmos gate loads, five quarters of the sense current fed in | -17 / +31 ps at code 0 and -47 / +75 ps at code 32 at ss_cold, -15 / -9 and -42 / +5 ps at tt | tt: step 8.5 to 11.8 ps, span 660 ps, mismatch 22.6 ps; ss_cold: step 7.8 to 10.3 ps, span 571 ps, mismatch 14.6 ps | a clock edge lost at code 63 at tt after 12 periods |
| 3, kept | eight such stages, the whole sense current fed in, an nmos bias diode of six units with 0.8 pF | drift deck and blocks bench below | met at all four corners, below | kept |

The drift of the line alone comes from a scratch deck that steps the line and the ring's reference together by 5 % and reads the second edge, and the delay rows of designs 1 and 2 come from the deck as it was, which read the odd path's first edge. Design 1 put each bit's pmos gates on stages whose output rises for one clock edge and falls for the other, and a pmos gate adds little to a falling node, so bit 0 on one stage stepped the rising delay by -1 to 7 ps, and the heaviest stages took over 400 ps. Their ramps did not finish within the half period, so the odd path's first edge after the operating point ran up to 342 ps ahead of the even path's second. In design 2 the sinks' kickback moved biasn by up to 24 mV over tens of ns, and at code 63 each starved fall took close to 300 ps, so a 60 ns run at tt lost an odd edge after 12 periods while the second edge, which the deck reads, looked sound. Scratch runs before these found that an inverter after each starved stage to sharpen its edge added 77 to 114 ps of CMOS delay that moved 7 to 9 % with the supply, and that a starving device between the switch and the output loaded the output with its drain and lost 50 to 70 mV across the switch, which gave 365 ps a stage.

The kept line has eight stages whose falls only are starved. Each fall runs from vdd until the next stage's unstarved pmos turns on, a span set by the pmos threshold rather than by vdd, so mainly the starved current moves it. The nmos gate loads sit on every stage, half of each bit's gates on odd and half on even stages, so both clock edges see binary steps. With the line's supply alone moved, its bias current falls by 16 to 17 % over the supply range at the slow corners and by 8 % at tt, and the ring's reference adds its own share in the path. The six-unit bias diode and 0.8 pF bring biasn back within a few periods of the operating point, and 40 ns runs at code 63 at every corner lose no edge and settle with the two paths within 0.5 ps. The deck now reads the third rising edge of both paths and the second falling edge, which at code 63 lie 7 to 16 ps under the settled delay. It costs 117 to 140 CPU s a corner against 30 to 33 s before at tt and ss_cold, of which about 40 s is the held ring that gives the reference. The phase select deck biases its line from a stand-in for the ring's reference diode instead, and costs 112 CPU s at tt against 119 s with the six-stage line.

| Figure, delay_line deck | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dly_step_min_ps | 8.99 | 7.89 | 8.56 | 9.07 |
| dly_step_max_ps | 12.29 | 10.19 | 10.77 | 11.45 |
| dly_span_ps | 657.7 | 575.6 | 597.9 | 648.6 |
| dly_fall_span_ps | 606.2 | 547.9 | 560.6 | 586.3 |
| dly_mismatch_ps | 3.97 | 2.69 | 2.54 | 4.74 |
| dly_pj | 0.915 | 0.835 | 0.862 | 1.107 |

| Figure, blocks bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| trained band, pair and code | 2, 1, 41 | 3, 3, 41 | 3, 3, 46 | 2, 3, 33 |
| clock_drift_ps | -76.6 | +133.5 | +76.0 | +29.7 |
| margin_left_ui | 0.424 | 0.425 | 0.409 | 0.424 |
| margin_right_ui | 0.425 | 0.357 | 0.390 | 0.438 |
| drift_margin_ui | 0.328 | 0.190 | 0.295 | 0.400 |

With the kept line, and the cells of commit 428bb36 with the clock receiver of commit 8b31ebd, the drift deck at pair 0 gave the moves below, in ps, at the low supply over the high one.

| Part | tt, band 2, code 23 | ss_cold, band 3, code 38 | ss_hot, band 3, code 38 | ff_hot, band 2, code 23 |
|---|---|---|---|---|
| clk_rx, pad to ckp | +36.8 / -29.6 | +57.1 / -50.0 | +42.4 / -36.6 | +20.8 / -16.6 |
| edge_gen, ckp to rst_r | +8.4 / -7.3 | +15.8 / -12.3 | +11.1 / -9.1 | +5.0 / -4.2 |
| ring, rst_r to core4 | -5.5 / +0.5 | +35.7 / -18.9 | +26.7 / -12.5 | -12.0 / +10.6 |
| tap buffer, core4 to ph0 | +28.2 / -20.6 | +28.4 / -26.4 | +16.6 / -17.9 | +16.5 / -14.7 |
| phase_sel, ph0 to its output | +24.9 / -19.9 | +49.4 / -37.3 | +32.9 / -26.5 | +13.8 / -11.7 |
| delay line, eight starved stages | -30.2 / -3.8 | -58.9 / +78.6 | -50.5 / +51.2 | -11.0 / +14.6 |
| whole path | +62.5 / -80.6 | +127.5 / -66.3 | +79.1 / -51.4 | +33.1 / -21.9 |

The energy rises from 0.50 to 0.73 pJ a bit to 0.84 to 1.11 pJ a bit, of which about 0.25 pJ is the bias's static current of 176 to 189 uA. The figures are from schematic runs of `python3 -m apulse.bench blocks` in build/dlywork/blocks at each corner, with the model on them for the margins, and the moves at pair 0 from the probed copy of the drift deck in build/dlywork/probe_final. Stepped supplies were run at pair 0 and at the trained points only.

## Span for an eye and a pair step

The eight-stage line spanned 579 to 666 ps, and centring under one pair needs the widest counted eye plus the longest pair step, at least 950 ps at every corner, with steps still at most 25 ps at ss. Three designs failed before the kept one. Their figures come from the delay_line deck alone (`python3 -m apulse.bench blocks --only delay_line`) on the schematic.

| Design | Change | Result | Cause and fix |
|---|---|---|---|
| 1 | eight stages, load gates 0.53 um long instead of 0.3, 1.77 times the area | code 0 took 1,275 ps at ss_cold against 1,111, and the pulse was lost from code 47 up at ss_cold and ff_hot | at code 63 at ss_cold a starved fall took about 600 ps to reach vss, so each stage shortened the pulse until the fourth stage gave no edge. The span a fall carries is set by the span and the number of falls, not by the current, so the stages went up to twelve |
| 2 | twelve stages with six starved falls an edge, gates 0.78 um long, sinks of nine units (about 150 uA) | span 1,234, 1,359 and 1,353 ps at ss_cold, tt and ff_hot, and the deck's last falling edge was not found | code 63 delayed its edges 2.5 ns, and the falling edge read 2.73 ns after its code step left the line after the run's end. The gates were shortened to 0.65 um for a span near 1,000 ps at ss_cold |
| 3 | gates 0.65 um, the deck one period longer | span 1,016, 1,134 and 1,134 ps, but the paths differed by 25.5 ps at code 63 at ss_cold | every code bit returns to 0 where code 63's dwell ends, and the edges read at code 63 were still in the line then. The code steps moved 400 ps later in the tap cycle, 200 ps after a tap edge, so the deck reads edges that enter 1.53 and 2.33 ns after the step and leave by 4.6 ns at code 63 at ss_cold, inside the 4.8 ns dwell. The code switches were doubled with the 2.2 times larger gate area on each load net |

The kept line has twelve stages, gates of 0.42 by 0.65 um and sinks of nine units, with the same bias and supply compensation as before, and load switches four times the width of the eight-stage line's. With switches only twice as wide, `make delay-settled CORNER=ss_cold` failed by 0.33 ps. The falling delay read up to 2.33 ps short at codes 47 to 61, and a deck that held each code for four periods read the same, so the read timing was not the cause. At ngspice's default reltol of 1e-3 the settled curve itself moved by up to 2.1 ps against a run at 1e-4, so both decks now run at 1e-4. The stepped deck at 1e-4 still read code 48's rising delay 2.06 ps short, behind the step of five bits, and the doubled switches brought that to 1.69 ps.

The delay_line deck took 98.8 to 119.7 CPU s a corner against 83.3 to 96.6 s for the eight-stage line (each run alone on a shared machine, on commits 07d5dc3 and 60914a1). The tighter reltol accounts for about 7 % of it, 118.9 against 111.6 CPU s at ss_cold for the same cell. The settled reference took 451 to 456 CPU s at ss_cold and ff_hot.

On the logic of this branch's start, the whole blocks bench at tt (`signoff sim signoff/apulse.toml blocks --corner tt` on commit 07d5dc3) met every delay row and the new delay_span_every row, but trained 4 bits of 16 against the trained_bits row. Twelve bits, the twin among them, timed out in the edges step after 745 words, a time-out set for the eight-stage line's codes of about 9 ps. The twin sat at pair 0, code 18, with margins of 0.272 UI before and 0.566 UI after the trained point, a clock drift of -113.8 ps over the supply range and a drift margin of 0.130 UI.

With main's centring under one pair and its edges time-out of 1,536 words merged into this branch (commit fdd2a84), the same bench at tt met every row. It trained all sixteen bits in 23.9 us, the twin in band 2 at pair 0, code 25, with margins of 0.416 UI before and 0.410 UI after the trained point, a clock drift of -101.8 ps over the supply range and a drift margin of 0.288 UI. Its own runs took 924 CPU s, of which 127.5 s were the delay_line deck and 58.3 s the phase select deck. At ss_hot it met every row but the project's ladder_centring (7.38 mV against 7, a row already pending), trained all sixteen bits in 26.0 us, the twin in band 3 at pair 1, code 28, with margins of 0.397 and 0.405 UI, a clock drift of +149.5 ps and a drift margin of 0.218 UI. At ss_cold the bench trained all sixteen bits in 1,996 words in band 3, the twin at pair 1, code 25, and then stopped in the drift deck, whose operating point failed and whose transient operating point stopped with a time step too small. A copy of that deck at the same codes with the eight-stage line put back failed the same way, so the line does not cause it, and no drift margin was measured at ss_cold.

## Phase select

In the first run of the phase select bench, cko came 22 ps early or late against cke plus 800 ps depending on whether taps 0 to 3 or 4 to 7 carried the even clock. The final NOR placed the two halves at different positions of one pull-up stack, and the inner node loaded only the upper input's edge. The pull-up was split into two half-width stacks with the inputs swapped, which brought the mismatch to about 1 ps.

## Clock path drift over the supply range

The drift deck holds the clock path's supply at 1.71, 1.8 and 1.89 V in three runs of 28 periods each, the specification's range at every corner, while the clock's driver stays on the corner's own supply. Training sets the codes at the corner's own vdd (1.8 V at tt, 1.71 V at ss_cold and ss_hot, 1.89 V at ff_hot), so clock_drift_ps is the latency's largest signed move from that supply to the other two. Before, the deck moved the supply to 0.95 and 1.05 of the corner's vdd, which at ss_cold never reached 1.89 V and at ff_hot never reached 1.71 V. At tt the two ranges are the same. The run before training, which gives each pair's latency, is unchanged and runs at the corner's own vdd. Each tap of the ring now drives this bit's phase select, a copy of fifteen more phase selects' tap inputs (lane/tap_load.spice) and 200 fF of estimated wire across sixteen bits, in place of 245 fF of estimated load.

### Runs

Every figure below is from schematic runs with the ring extracted and its parallel devices merged, at the codes the twin trained in the last CI run (tt band 1, pair 1, code 30; ss_cold band 3, pair 2, code 44; iref 50 uA). Each is a held run of the drift deck through `apulse.drift.held_settings` with the supply asked for, in a copy of the deck that also saves ckp, ckn, rst_r, rst_f, the ring's core nodes and taps, the phase select's outputs and cke, and meters the ring's supply apart. That copy is a scratch file and is not committed. The cells are those of commit 8b5dff6 ("before") and of commit 3b83682 ("after", with the changes to clk_rx and phase_sel below). The 1.62 V run at ss_cold and the 245 fF run at tt are the old supply range and the old load on the cells of 8b5dff6. Each run took 113 to 180 CPU s and 1.1 GB.

| Latency to cke (ps) | 1.62 V | 1.71 V | 1.8 V | 1.89 V | clock_drift_ps, old range | clock_drift_ps, 1.71 to 1.89 V |
|---|---|---|---|---|---|---|
| tt, before | | 1239.8 | 1151.3 | 1047.2 | -104.0 | -104.0 |
| tt, after | | 1148.6 | 1088.9 | 1010.7 | | -78.2 |
| ss_cold, before | 540.6 | 353.1 | 227.7 | not locked | +187.4 | not measured |
| ss_cold, after | | 272.9 | 191.9 | not run | | not measured |

At ss_cold and 1.89 V the clock path does not lock. Tap 2 runs with a period of 1594.3 ps against the clock's 1600 ps, so band 3, kept at 1.71 V, runs free at a half period of 797.2 ps with the real loads, and the resets, which only advance the ring, cannot hold it. The drift deck fails there as it should (cke is not locked), so clock_drift_ps at ss_cold stays unmeasured until the ring keeps a band that runs at 800 ps or more at 1.89 V. The move from 1.71 to 1.8 V alone is -125.4 ps before and -81.0 ps after. The 1.89 V run was not repeated on the changed cells, whose ring is the same.

### Where the drift comes from

Each share is the move of one block's delay from 1.71 V to the higher supply, taken between rising edges in the chain that makes cke's rising edge: the pad's crossing of its mean, ckp, the rising reset, the falling core node that feeds the tap, the tap, the phase select's even output and cke. Taps 0 to 3 rise in turn after the rising reset, so tap 1 at tt, tap 2 at ss_cold and tap 3 at ss_hot sit one, two and three stage delays after it. The shares sum to the whole move. The ss_hot runs are held runs at the codes the blocks bench trained there (band 3, pair 3, code 32) on the cells of 3b83682.

| Block | tt, 1.71 to 1.89 V, before | tt, after | ss_cold, 1.71 to 1.8 V, before | ss_cold, after | ss_hot, 1.71 to 1.89 V, after |
|---|---|---|---|---|---|
| clk_rx, pad to ckp | -66.8 | -19.8 | -52.6 | -17.0 | -20.3 |
| edge_gen, ckp to the reset | -16.3 | -15.7 | -13.4 | -13.0 | -16.8 |
| ring core, reset to core node | -39.5 | -39.8 | -54.8 | -54.9 | -140.8 |
| ring tap buffer, core node to tap | -59.3 | -59.3 | -49.9 | -49.9 | -59.3 |
| phase_sel, tap to its output | -48.7 | -41.3 | -42.0 | -34.1 | -43.0 |
| delay line, to cke | +38.2 | +38.0 | +87.3 | +87.8 | +49.4 |
| whole path | -192.6 | -137.9 | -125.4 | -81.0 | -230.8 |

The ring's core and tap buffers now carry the largest share, 99 ps at tt over the whole range, 105 ps at ss_cold over half of it and 200 ps at ss_hot, where three stage delays of band 3 lie between the reset and tap 3. The tap buffer takes 432 ps at tt and 554 ps at ss_cold from the core node to the tap's middle with the real loads, against 381 ps at tt with 245 fF, since its last inverter now drives about 360 fF (fifteen copies of 9.9 fF, this bit's phase select and 200 fF of wire). The delay line slows as the supply rises and gives back 38 ps at tt, 88 ps at ss_cold and 49 ps at ss_hot, but at tt it stops moving above 1.8 V (1305.1 and 1305.7 ps). edge_gen moves 13 to 17 ps. The ring, its tap buffers, the edge generator and the delay line are outside this work, and their shares above are where the drift left after it lies.

### Changes in clk_rx and phase_sel

clk_rx took its bias from a resistor under a pmos diode, whose current rose 34 % from 1.71 to 1.89 V at ss_cold and 28 % at tt, so every tail sped up with the supply. Its reference is now a degenerated nmos pair (10 by 1 um, four units against one, 1.9 kohm) with a start-up, whose current moves 4 % over the range and spreads over the corners as the resistor's did. The phase select's tree was shortened by wider gates on the rising tap edge's path, without changing the devices on the taps. Its share fell less, since a slow tap edge (250 ps at tt) leaves much of its move in the first gate. That change was later taken back, since it lengthened the slicer clock's high time and moved the demux captures late (doc/failures/phase_sel.md, section Rising edge sped up ahead of the falling one), so the phase select's share is again that of the table's before columns. The notes for each cell give the attempts. At tt the move over the range fell from -192.6 to -137.9 ps and clock_drift_ps from -104.0 to -78.2 ps, so the drift margin gains about 0.03 UI there. At ss_cold the move from 1.71 to 1.8 V fell from -125.4 to -81.0 ps.

The blocks bench at tt (`python3 -m apulse.bench blocks --corner tt` on commit eb88f89, schematic with the ring extracted and merged, the margins from the model) trained the same codes and gave clock_drift_ps -78.1 ps and drift_margin_ui 0.331, against 0.30 in the last CI run, with margin_right_ui 0.410 and all sixteen bits trained. Its three held runs took 110, 112 and 120 CPU s, the latency run before training 134 CPU s, and the bench's own runs 711 CPU s in all.

At ss_cold (commit 0ee0080) the bench trained band 3, pair 2 and code 44 again, and failed in its held run at 1.89 V because cke was not locked (a period of 1594.2 ps). Its runs at 1.71 and 1.8 V gave 272.8 and 191.9 ps, as the copy of the deck did, and each held run took 101 to 108 CPU s. The drift_margin row cannot be judged there until the ring locks at 1.89 V.

At ff_hot (commit 0ee0080) it trained band 0, pair 2 and code 43, and the latency read 1159.9, 1131.9 and 1106.9 ps at 1.71, 1.8 and 1.89 V, so clock_drift_ps is +53.0 ps, from 1.89 V down to 1.71 V, and drift_margin_ui 0.362 against 0.35 in the last CI run over 1.80 to 1.98 V. Its held runs took 95 to 109 CPU s.

At ss_hot (commit 4ef9657) it trained band 3, pair 3 and code 32, and the latency read 287.7, 197.6 and 56.9 ps at 1.71, 1.8 and 1.89 V. clock_drift_ps is -230.8 ps and drift_margin_ui 0.137, against 0.21 in the last CI run over 1.62 to 1.80 V, so the row holds there by 0.037 UI. Its held runs took 128 to 132 CPU s and its own runs 813 CPU s in all.

### Tap edges and energy

| Tap edge, 20 to 80 % (ps) | rising | falling |
|---|---|---|
| ss_cold, 1.71 V, real loads | 318 to 322 | 171 to 172 |
| ss_cold, 1.8 V, real loads | 286 to 290 | 160 to 162 |
| ss_cold, 1.62 V, real loads | 360 to 364 | 183 to 185 |
| tt, 1.8 V, real loads | 250 to 253 | 166 to 168 |
| tt, 1.8 V, 245 fF | 179 to 182 | 122 to 124 |

In the tt run at 1.8 V on the cells of 8b5dff6 the ring's supply current is 4.72 mA with the real loads against 3.80 mA with 245 fF, 0.92 mA or 1.33 pJ more each 800 ps unit interval for the ring that serves sixteen bits. The clock path's whole supply, which also feeds the copies' own clock inverters, rose from 6.05 to 7.63 mA. The heavier taps also add 59.7 ps to the latency at tt (1091.6 against 1151.3 ps at 1.8 V).

### Failed attempts

The first copy of the phase select's tap inputs tied three devices (xpm2, xns2 and xnh2) from vdd to vss through their channels, so every tap turned them on and the clock path drew 45 mA at ss_cold. Its tap edges and latency were within 4 ps and 1.5 ps of the corrected copy's, but its supply current was nearly seven times too high. Each of those devices now has both sides on the node that it switches to, and a test holds that no device of the copy joins vdd to vss. The corrected copy draws 17.8 fC a phase select from a tap at tt on both edges (9.9 fF), where a whole phase select draws 17.1 fC rising and 17.8 fC falling.

With the receiver's new reference, which also rests with no current, the blocks bench's held run at tt and 1.8 V on commit 3b83682 found no operating point for its transient by gmin or source stepping and fell back on a transient operating point, which had taken over 6 CPU minutes when it was stopped. The same run in the copy of the deck had converged, so the deck was on an edge. The deck now starts the reference's two nodes where its first operating point put them, as it already did for the duty loop, and the same run then converged by gmin stepping, took 105 CPU s and gave 1088.9 ps, as the copy did.

### Held runs that stalled after the ring was slowed

With the ring slowed so that it keeps a band of 800 ps or more at 1.89 V, and the twelve-stage delay line, the blocks bench on commit 4a62415 failed at both slow corners. At ss_hot the held run at 1.8 V stopped at 0.9 ns with a time step of 1.25e-23 s at the clock driver's pad diode. At ss_cold the held run at 1.89 V found its first operating point by source stepping, but the transient's operating point with the deck's starting values failed by gmin and source stepping and fell back on a transient operating point, which had taken 14 CPU minutes when it was stopped. Copies of the failed runs gave these latencies (ps).

| Run | Settings | Result |
|---|---|---|
| ss_hot, 1.8 V | trapezoidal rule, xmu 0.4 | 167.5 |
| ss_hot, 1.8 V | Gear | 188.7 |
| tt, 1.8 V | trapezoidal rule, as the bench | 1081.9 |
| tt, 1.8 V | trapezoidal rule, xmu 0.4 | 1065.0 |
| tt, 1.8 V | Gear | 1083.8 |
| ss_cold, 1.89 V | spice3 gmin stepping in 50 steps, itl1 2000 | 59.9 |
| ss_hot, 1.8 V | the same with Gear | no operating point, stopped |
| ss_cold, 1.89 V | Gear, a nodeset on the receiver's reference | no operating point, stopped |
| ss_cold, 1.89 V | Gear, itl1 2000 | 60.2 |
| ss_hot, 1.8 V | Gear, itl1 2000 | 188.7 |

xmu moved the latency at tt by 17 ps, so it was not kept. Gear agrees with the trapezoidal rule within 2 ps at tt, and with it and an operating point search of 2,000 Newton iterations in place of 100 both runs converge, so the three held runs now take Gear. The latency run before training keeps the trapezoidal rule, as the lane deck does, so that the model's pair latencies and the lane's clock come from the same integration. In the CI run of commit 5188426 that latency run failed at tt the same way, its transient's operating point falling back on a transient operating point that stopped with too small a step, and a copy of it with 2,000 Newton iterations found the point at once. The drift and lane decks now allow 2,000 iterations for every operating point, which moves no transient.
