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
