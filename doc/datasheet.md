# apulse datasheet

## Description

apulse is the transmit and receive slice of one data bit, with its share of a forwarded half-rate clock, for a 16-bit die-to-die link between chiplets on a silicon interposer. It carries 1.25 Gb/s per pin on SKY130 at 1.8 V. The transmitter serialises 8 bits into a 50 ohm N-over-N driver on a 0.45 V rail, and a replica sends the 625 MHz clock on its own shielded route. The receiver terminates the line to ground and samples it with two StrongARM slicers, even and odd, each against a 5-bit reference ladder on vddq whose middle, between codes 15 and 16, sits at 0.185 of vddq, about half the received swing, in steps of vddq/140.

The sampling clocks come from a four-stage ring that every forwarded-clock edge resets, so its eight taps divide each 800 ps half period into four steps that follow the clock period and not the corner. A 3-bit phase select picks a pair of taps, k and k+4, and a 6-bit switched-load delay line moves that pair within the eye. The training logic sets the ring band, the pair, the delay code and both reference codes of every bit, and a margin scan maps errors over both codes.

The ring is drawn and extracted. Every other block is a hand-written schematic simulated with junction areas and estimated wire loads. The logic is synthesisable SystemVerilog.

## Supplies and corners

| Supply | Nominal | Range | Use |
|---|---|---|---|
| vdd | 1.8 V | 1.71 to 1.89 V | every block |
| vddq | 0.45 V | 0.4275 to 0.4725 V | transmit driver and reference ladders |
| vss | 0 V | | ground |

| Corner | Process | vdd | vddq | Temperature |
|---|---|---|---|---|
| tt | typical | 1.8 V | 0.45 V | 25 °C |
| ss_cold | slow | 1.71 V | 0.4275 V | -40 °C |
| ss_hot | slow | 1.71 V | 0.4275 V | 125 °C |
| ff_hot | fast | 1.89 V | 0.4725 V | 125 °C |

At 1.8 V the kit's slow devices are slower cold than hot, so both slow temperatures are held.

## Analog ports

The slice's blocks connect at these ports. Codes are static CMOS levels from the logic.

| Port | Direction | Block | Function |
|---|---|---|---|
| d0 to d7 | in | tx_ser8 | 8 parallel bits at 156.25 MHz, d0 sent first |
| ck625, ck312, ck156 and their complements | in | tx_ser8, tx_clock | transmit clocks of 625, 312.5 and 156.25 MHz, in the phase relation below |
| pad (transmit) | out | tx_driver | data line, 50 ohm, swing vddq |
| pad (clock) | out | tx_clock | forwarded 625 MHz clock |
| pad (receive) | in | rx_term, rx_slicer | data line, terminated to vss in 50 ohm |
| pad (clock receive) | in | clk_rx | forwarded clock, to the edge generator |
| band0, band1 | in | ring | ring band, from the logic |
| iref | in | ring | reference current, 50 uA, within 47.5 to 52.5 uA |
| sel0 to sel2 | in | phase_sel | tap pair |
| code0 to code5 | in | delay_line | delay code |
| codee0 to codee4, codeo0 to codeo4 | in | rx_ladder | even and odd reference codes |
| qe0 to qe3, qo0 to qo3 | out | rx_demux4 | each half's four decisions, earliest in bit 0 |
| cke4_0 to cke4_3, cko4_0 to cko4_3 | out | rx_div4 | each half's divided clocks |
| wck | out | rx_div8 | word clock, 78.125 MHz |
| lag | out | edge_gen | 1 where the ring's free half period is shorter than its floor, designed at 850 ps, the clock's 800 ps plus the kept band's drift over the supply range |

ck312 must change at rising edges of ck625, and ck156 at rising edges of ck312, which are rising edges of ck625 too. Each tx_mux2 passes its first input while its clock is low and holds its second from the clock's rising edge, so every stage's output then changes while the next stage does not pass it. The word on d0 to d7 must change while ck156 is high, and the project's benches change it in the middle of that phase, with every clock rising at once. Slower clocks divided from ck625b change at falling edges of ck625, and then the last mux passes its even input while that input changes.

## Logic ports and registers

The logic's ports, its registers and its status codes are given in doc/logic.md (sections Ports and Registers). It runs on the word clock from rx_div8 (78.125 MHz), each bit's divided clocks (156.25 MHz) and the transmit clocks (156.25 and 78.125 MHz). The host starts training by writing 1 to bit 0 of register 0x00 and reads the end of training in bit 1 of the same register.

| Address | Register | Access | Read latency (clocks) |
|---|---|---|---|
| 0x00 | control and status | read, write | 1 |
| 0x01 | training words | read | 1 |
| 0x02 | band | read, write | 1 |
| 0x03 to 0x0a | margin scan: select, pairs, codes, references, steps, window, point, count | read, write | 1 |
| 0x10 + b | bit status | read | 1 |
| 0x20 + b | bit codes (pair, delay) | read, write | 18, address held |
| 0x30 + b | bit references (even, odd) | read, write | 18, address held |
| 0x40 + b | bit errors | read, a write clears | 1 |

While training or a scan runs the logic refuses every write except those that clear the error registers, and a scan keeps the select and limits it latched at its start. A write of a bit's codes keeps its references, and a write of its references keeps its codes.

## Training

Training runs on every bit at once. Its steps are band, align, edges, centre, reference, re-centre and verify, each described in doc/logic.md (section Training), which also gives the words of each step. On the model's nominal parameters the link case took 1,967 words, 25.2 us at 78.125 MHz (logic bench in the CI run of commit 74cd0dc). A bit whose lock fails where its marker was read, in a crossing where PRBS7 still errs, moves the lock 3 and then 24 delay codes later within the edges step. On each corner's model sixteen bits with seeded skews across a UI and Gaussian offsets of 25/3 mV rms all trained, in 24.6 to 26.6 us (blocks bench, same CI run).

## Performance

Every figure in this section comes from one run of .ci/run on a clean clone of commit 74cd0dc (`signoff run signoff/apulse.toml` and `signoff run signoff/ring.toml`), except where a row or sentence names another run. Transistor figures simulate every block on its schematic with junction areas and estimated wire loads, and the ring extracted from its layout. The lane compares 271 bits of PRBS7 at each corner with both neighbours switching, using the band, pair, delay and reference codes that the logic found on that corner's model. The run ended SIGNOFF PASS for the ring and SIGNOFF OPEN for the lane, whose only missed row is the twin's references from the ladder's middle at tt, ss_cold and ss_hot.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors in 271 bits | 0 | transistors | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | at least 70 at ss | transistors | 159.3 | 154.5 | 156.0 | 164.9 |
| sampling edge from the eye centre (ps) | at most 80 | transistors | 18.3 | 30.9 | 11.8 | 15.6 |
| energy per bit (pJ) | at most 30 at tt | transistors | 14.33 | 12.32 | 12.93 | 17.99 |
| timing margin at 1e-12 before the trained point (UI) | at least 0.2 at ss | model | 0.415 | 0.380 | 0.391 | 0.412 |
| timing margin at 1e-12 after the trained point (UI) | at least 0.2 at ss | model | 0.424 | 0.422 | 0.405 | 0.425 |
| worse-side margin with the supply drift of the clock path (UI) | at least 0.1 | model | 0.308 | 0.139 | 0.162 | 0.311 |
| model against transistor eye height (%) | at most 20 | model and transistors | 1.45 | 1.48 | 1.14 | 1.01 |
| training time of sixteen bits (us) | at most 100, stretch 30 | model and logic | 24.6 | 26.6 | 24.8 | 26.2 |
| bits of sixteen trained | 16 | model and logic | 16 | 16 | 16 | 16 |
| twin's trained references from the ladder's middle (mV) | at most 7 | model, ladder from the schematic | 8.01, missed | 7.38, missed | 7.38, missed | 5.20 |
| slicer offset after training, largest of 30 samples (mV) | at most 12 | schematic | 3.375 | | | |
| slicer offset before training, largest of 30 samples (mV) | reported | schematic | 14.5 | | | |
| slicer offset before training, 3 sigma and sigma (mV) | 3 sigma at most 25 | schematic | 23.3, 7.40 | | | |
| ladder step (mV) | at least 1 | schematic | 3.20 | 2.95 | 2.95 | 3.47 |
| ladder's reach either side of its middle (mV) | at least 43 | schematic | 49.6 | 45.8 | 45.8 | 53.8 |
| delay line, smallest step (ps) | at least 0.1 | schematic | 13.20 | 12.26 | 14.27 | 15.16 |
| delay line, largest step (ps) | at most 25 at ss | schematic | 20.34 | 18.30 | 19.17 | 21.17 |
| delay line span (ps) | at least 400 at ff_hot, and 950 at every corner | schematic | 1136.4 | 1019.6 | 1081.8 | 1136.6 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | channel model | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz (dB) | at least -26.0 | channel model | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | schematic | 168.4 | 176.9 | 188.9 | 158.1 |
| least free half period of the kept band over 1.71 to 1.89 V and 47.5 to 52.5 uA (ps) | at least 800 | extracted ring | 845.8 | 862.9 | 860.7 | 882.5 |
| least free half period of the band the flag keeps at 1.71 or 1.89 V, run at both (ps) | at least 800 | extracted ring | 883.2 | 895.4 | 894.2 | 878.7 |
| greatest free half period of the band the flag keeps at 1.71 or 1.89 V, run at both (ps) | at most 1,000 | extracted ring | 888.8 | 937.1 | 921.4 | 886.2 |

The twin bit trained to band 2, pair 0, delay 22, references 18 and 17 at tt, band 3, pair 0, delay 36, references 13 and 15 at ss_cold, band 3, pair 1, delay 26, references 17 and 18 at ss_hot and band 1, pair 1, delay 31, references 15 and 17 at ff_hot. Where the twin's two references differ, its even and odd instants sit at different places in their crossings, where the level that PRBS7 trains to moves by 0.3 to 0.6 mV a picosecond, and the crossing level of the received pattern itself lies above or below half the swing by corner. These two terms, not the ladder, set the missed row (doc/failures/receive.md).

The slicer loads the line with 16.2 fF and kicks its reference by 7.0 mV at tt. Its aperture lies 105 ps after its clock pin at tt and 153 ps at ss_cold, and its 2 mV decision at ss_cold comes 101 ps before the demux's earliest capture. At ss_hot and ff_hot the kick's systematic offset passes 2 mV, so the slicer deck's 2 mV decisions there go the wrong way, an offset that reference training trims with the rest.

At the stretch rate of 1.6 Gb/s (unit interval 625 ps, 800 MHz forwarded clock) the lane at tt made 0 errors in 271 bits, with an eye of 154.8 mV, the sampling edge 20.1 ps from the eye centre and 13.69 pJ a bit. The ring ran in band 3 and the twin bit trained to pair 0, delay 19 and references 17 and 16 (same CI run).

### Delay line

The line is two matched paths of twelve inverters whose falls are starved from the ring's reference, each loaded by binary groups of NMOS gates that the code ties to vss or vdd. Every clock edge crosses six starved falls. Its span and steps are in the table above. The figures below come from the delay_line deck in the blocks bench of the same CI run, on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| delay at code 0 (ps) | 1092.2 | 1284.7 | 1198.4 | 942.9 |
| span, falling (ps) | 1100.3 | 997.9 | 1054.5 | 1091.6 |
| even against odd path, largest (ps) | 1.14 | 1.39 | 1.06 | 1.36 |
| energy per bit at code 32 (pJ) | 1.26 | 1.14 | 1.18 | 1.51 |

The one-transient deck agrees with the settled reference within 1.69 ps at every code at ss_cold and within 1.35 ps at ff_hot (`make delay-settled`). The line's own rising delay over the supply range, with its supply and the ring's reference stepped together (`make delay-supply`), moves as below, from 1.71 to 1.89 V, with the value at 1.8 V against 1.71 V in brackets.

| Code | tt (ps) | ss_cold (ps) |
|---|---|---|
| 0 | -59.8 (-22) | -70.2 (-21) |
| 32 | +6.7 (+22) | +20.5 (+40) |
| 63 | +74.3 (+65) | +105.9 (+93) |

The switched loads slow the line as vdd rises and the CMOS stages speed it up, so the move changes sign across the codes. The eight-stage line of commit 60914a1 moved -7, +58 and +131 ps at ss_cold and -12, +37 and +80 ps at tt at the same codes in the same deck.

## Energy

At tt, from the block decks and the lane of the same CI run (transistors, ring extracted), except the ring's row:

| Block | Energy per bit (pJ) |
|---|---|
| transmit data (tx_ser8 and tx_driver) | 1.27 |
| transmit clock (tx_clock) | 1.57 |
| ring with its tap loads, band 2 | 6.68 |
| clock receiver (clk_rx) | 1.11 |
| delay line | 1.26 |
| phase select | 0.17 |
| receive data path (rx_term, slicers, ladders, demux) | 0.99 |
| whole lane, measured on its own supplies | 14.33 |

The ring and its tap buffers drive the phase selects of all sixteen bits, and all of it is counted against the one bit. No deck of the CI run prints the ring's energy, so its row comes from `signoff sim signoff/ring.toml ring --corner tt` on commit ecec492 (extracted ring), with sixteen phase selects' tap inputs and 200 fF of wire on each tap, in the band kept at tt. The whole lane's row is measured on the IP's vdd and vddq, from which the ring's reference current is drawn, with fifteen phase selects' tap inputs and the wire on each tap beside the bit's own.

## Margins, eyes and scans

`make scan CORNER=...` trains the twin bit on the corner's model as the lane bench does, then holds the band, the pair and the odd reference at their trained codes and runs a short transistor lane at each point of a grid of delay codes and even reference codes, in the order of the logic's scan (reference inner, then delay code). Each point is a lane run stopped at 104 ns, which compares 72 bits. Every point is recorded in doc/scan/CORNER.csv with each half's errors, the bits, the CPU time, any failure and the commit that ran it. Both scans ran from commit 886b03b (transistors, schematic blocks with the extracted ring), and every point ran. That commit predates the ladder's centring on half the received swing, the slicer's wider pairs and the present delay line, ring and clock receiver, so the scans' reference levels are those of the first ladder, their codes place other instants than on the present lane, and the scans were not run again after those changes. Each cell below gives even plus odd errors in 72 bits.

At tt the twin bit trained to band 1, pair 1, delay 34 and references 10 and 11. Delay code 0 lies 361 ps before the trained point and code 63 lies 297 ps after it, in the model.

| Even reference | Delay 0 | Delay 21 | Delay 42 | Delay 63 |
|---|---|---|---|---|
| 1 (55.0 mV) | 7 + 2 | 0 + 0 | 0 + 0 | 0 + 0 |
| 16 (100.0 mV) | 1 + 2 | 0 + 0 | 0 + 0 | 0 + 0 |
| 31 (145.1 mV) | 9 + 1 | 0 + 0 | 0 + 0 | 0 + 0 |

At ss_cold it trained to band 3, pair 2, delay 49 and references 4 and 9. Delay code 0 lies 447 ps before the trained point and code 63 lies 129 ps after it.

| Even reference | Delay 0 | Delay 21 | Delay 42 | Delay 63 |
|---|---|---|---|---|
| 1 (52.5 mV) | 4 + 0 | 1 + 0 | 0 + 0 | 0 + 0 |
| 16 (94.0 mV) | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |
| 31 (135.5 mV) | 4 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |

At tt the counts at delay 0 agree with the model's expected counts at references 1 and 31 (7 and 9 even errors against 6.2 and 8.0), but at reference 16 the lane made 3 errors where the model expects none, so the transistor eye's left edge lies slightly later than the model's there. At ss_cold the lane made fewer errors at delay 0 than the model expects (4, 0 and 4 even errors against 7.1, 7.6 and 13.8), so the transistor eye reaches further left than the model's, and one even error at delay 21 and reference 1 is not in the model. Seventy-two bits prove no error rate. The points took 688 to 788 CPU s each at tt and 463 to 567 at ss_cold, 95 and 71 minutes of wall time on two ngspice runs at a time.

On the circuit of commit 886b03b the model's bathtub at the trained even threshold gives 0.433 UI before and 0.412 UI after the trained point at tt, and 0.412 and 0.377 at ss_cold, for the even slicer alone. The performance table takes the worse of both halves.

## Model assumptions

Every margin and rate below 1e-9 is an estimate of the NumPy model (doc/model.md). The model takes its parameters from that corner's transistor block runs. It assumes random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter, independent and applied together to the sampling instant, and 1 mV rms of noise at the slicer input. These are budget figures and were not measured. The transistor lane compares a few hundred bits, and ngspice's devices are silent in transient, so the lane's zero errors prove no error rate.

## Physical

The ring is drawn with a klayout.db script (doc/ring_layout.md) and signed off on its own in signoff/ring.toml: no DRC error in the kit's KLayout deck or in Magic, an LVS match of 198 devices and 17 ports, 6273.2 um2 and 838.8 fF of extracted wiring (CI run of commit 74cd0dc). Every other block is a schematic.

The logic goes through the stock OpenROAD flow on sky130hd (`make flow`, bench flow) at the slow library (1.6 V, -40 °C) and the fast one (1.95 V, -40 °C) with a 5 % derate, hardened as a receive slice for each bit, which drives its analog slice's code pins, and a control block. In the CI run of commit 74cd0dc the slice routed with 3,808 cells and 42,348 um2 of logic in a core of 81,979 um2, and the control block with 7,375 cells and 83,092 um2 in a core of 156,025 um2, both with no routing violation or antenna net. Setup and hold are met at both libraries in both blocks and on the 850 links between them, whose port delays come from the other block's reported times. Slow setup has 0.311 ns to spare in the slice, 0.276 ns in the control block and 1.775 ns on the links. The wires between the slices and the control block are budgeted, not routed.

## Plots

| Plot | Made by | From |
|---|---|---|
| doc/plots/channel_loss.png | `python3 -m apulse.plot_channel` | the channel models |
| doc/plots/eye_tt.png | `python3 -m apulse.plot_lane` | the lane at tt |
| doc/plots/ring_layout.png | `klayout -zz -r layout/plot.py` | build/gds/ring.gds |
| doc/plots/eye_scan_tt.png, doc/plots/eye_scan_ss_cold.png | `make plots-datasheet` | the model's statistical eye (an estimate) with the scan grid and the trained point, beside the transistor scan's counts, from the make scan runs above |
| doc/plots/bathtub.png | `make plots-datasheet` | the model's bathtub at the trained even threshold at tt and ss_cold, with 2.24 ps rms of jitter and 1 mV rms of noise, from the make scan runs above |
| doc/plots/training_tt.png | `make plots-datasheet` | pair, band, delay and both references of the twin bit against words during training on the tt model, 1,928 words (24.7 us), from the tt make scan run |
| doc/plots/logic_scan.png | `make plots-datasheet` | the logic's own scan of bit 3's even slicer on the nominal model beside the model's error probability at the same 96 points, from `make logic` on commit 886b03b |
