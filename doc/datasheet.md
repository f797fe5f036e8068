# apulse datasheet

## Description

apulse is the transmit and receive slice of one data bit, with its share of a forwarded half-rate clock, for a 16-bit die-to-die link between chiplets on a silicon interposer. It carries 1.25 Gb/s per pin on SKY130 at 1.8 V. The transmitter serialises 8 bits into a 50 ohm N-over-N driver on a 0.45 V rail, and a replica sends the 625 MHz clock on its own shielded route. The receiver terminates the line to ground and samples it with two StrongARM slicers, even and odd, each against a 5-bit reference ladder.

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
| ck625, ck312, ck156 and their complements | in | tx_ser8, tx_clock | transmit clocks |
| pad (transmit) | out | tx_driver | data line, 50 ohm, swing vddq |
| pad (clock) | out | tx_clock | forwarded 625 MHz clock |
| pad (receive) | in | rx_term, rx_slicer | data line, terminated to vss in 50 ohm |
| pad (clock receive) | in | clk_rx | forwarded clock, to the edge generator |
| band0, band1 | in | ring | ring band, from the logic |
| iref | in | ring | 50 uA reference current |
| sel0 to sel2 | in | phase_sel | tap pair |
| code0 to code5 | in | delay_line | delay code |
| codee0 to codee4, codeo0 to codeo4 | in | rx_ladder | even and odd reference codes |
| qe0 to qe3, qo0 to qo3 | out | rx_demux4 | each half's four decisions, earliest in bit 0 |
| cke4_0 to cke4_3, cko4_0 to cko4_3 | out | rx_div4 | each half's divided clocks |
| wck | out | rx_div8 | word clock, 78.125 MHz |
| lag | out | edge_gen | 1 where the ring's free half period is shorter than 800 ps |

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

Training runs on every bit at once. Its steps are band, align, edges, centre, reference, re-centre and verify, each described in doc/logic.md (section Training). On the model's nominal parameters the link case took 1,982 words, 25.4 us at 78.125 MHz, of which the reference step takes 978 words (logic bench, `python3 -m apulse.logic`).

## Performance

Every figure in this section comes from one run of .ci/run on a clean clone of commit 8892ea8 (`signoff run signoff/apulse.toml`), except where a row names another run. Transistor figures simulate every block on its schematic with junction areas and estimated wire loads, and the ring extracted from its layout. The lane compares 362 bits of PRBS7 at each corner with both neighbours switching, using the band, pair, delay and reference codes that the logic found on that corner's model.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors in 362 bits | 0 | transistors | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | at least 70 at ss | transistors | 161.7 | 157.9 | 158.6 | 166.7 |
| sampling edge from the eye centre (ps) | at most 80 | transistors | 26.4 | 55.2 | 41.3 | 36.4 |
| energy per bit (pJ) | at most 30 at tt | transistors | 10.91 | 9.43 | 9.71 | 13.25 |
| timing margin at 1e-12 before the trained point (UI) | at least 0.2 at ss | model | 0.433 | 0.412 | 0.432 | 0.457 |
| timing margin at 1e-12 after the trained point (UI) | at least 0.2 at ss | model | 0.397 | 0.360 | 0.364 | 0.395 |
| model against transistor eye height (%) | at most 20 | model and transistors | 0.33 | 0.62 | 0.71 | 0.43 |
| training time of sixteen bits (us) | at most 100, stretch 30 | model and logic | 24.7 | 25.5 | 25.4 | 25.2 |
| slicer offset after training, 30 samples (mV) | at most 12 | schematic | 3.125 | | | |
| slicer offset before training, 30 samples (mV) | reported | schematic | 30.125 | | | |
| delay line, smallest step (ps) | at least 0.1 | schematic | 8.99 | 7.89 | 8.57 | 9.07 |
| delay line, largest step (ps) | at most 25 at ss | schematic | 12.29 | 10.19 | 10.77 | 11.45 |
| delay line span (ps) | at least 400 at ff_hot | schematic | 657.7 | 575.5 | 597.9 | 648.8 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | channel model | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz (dB) | at least -26.0 | channel model | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | schematic | 168.4 | 176.9 | 188.9 | 158.1 |
| least free half period of the kept band over the supply (ps) | at least 800 | extracted ring | 821.0 | 824.2 | 824.3 | 813.3 |

The twin bit trained to band 1, pair 1, delay 34 at tt, band 3, pair 2, delay 49 at ss_cold, band 3, pair 3, delay 34 at ss_hot and band 0, pair 2, delay 47 at ff_hot.

At the stretch rate of 1.6 Gb/s (unit interval 625 ps, 800 MHz forwarded clock) the lane at tt made 0 errors in 300 bits, with an eye of 156.2 mV, the sampling edge 24.1 ps from the eye centre and 10.32 pJ a bit. The ring ran in band 3 and the twin bit trained to pair 1, delay 32 in 20.2 us. These come from `signoff sim signoff/apulse.toml lane16 --corner tt` on commit b7cf550 (transistors, ring extracted).

## Energy

At tt, from the block decks of the same CI run (transistors, ring extracted):

| Block | Energy per bit (pJ) |
|---|---|
| transmit data (tx_ser8 and tx_driver) | 1.27 |
| transmit clock (tx_clock) | 1.57 |
| ring with its tap loads | 5.29 |
| clock receiver (clk_rx) | 1.06 |
| delay line | 0.92 |
| phase select | 0.16 |
| receive data path (rx_term, slicers, ladders, demux) | 0.53 |
| whole lane, measured on its own supplies | 10.91 |

The ring and its tap buffers drive the phase selects of all sixteen bits, and all of it is counted against the one bit.

## Margins, eyes and scans

`make scan CORNER=...` trains the twin bit on the corner's model as the lane bench does, then holds the band, the pair and the odd reference at their trained codes and runs a short transistor lane at each point of a grid of delay codes and even reference codes, in the order of the logic's scan (reference inner, then delay code). Each point is a lane run stopped at 104 ns, which compares 72 bits. Every point is recorded in doc/scan/CORNER.csv with each half's errors, the bits, the CPU time, any failure and the commit that ran it. Both scans ran from commit 886b03b (transistors, schematic blocks with the extracted ring), and every point ran. Each cell below gives even plus odd errors in 72 bits.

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

The model's bathtub at the trained even threshold gives 0.433 UI before and 0.412 UI after the trained point at tt, and 0.412 and 0.377 at ss_cold, for the even slicer alone. The performance table takes the worse of both halves.

## Model assumptions

Every margin and rate below 1e-9 is an estimate of the NumPy model (doc/model.md). The model takes its parameters from that corner's transistor block runs. It assumes random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter, independent and applied together to the sampling instant, and 1 mV rms of noise at the slicer input. These are budget figures and were not measured. The transistor lane compares a few hundred bits, and ngspice's devices are silent in transient, so the lane's zero errors prove no error rate.

## Physical

The ring is drawn with a klayout.db script (doc/ring_layout.md) and signed off on its own in signoff/ring.toml: no DRC error in the kit's KLayout deck or in Magic, an LVS match of 198 devices and 17 ports, 6233.2 um2 and 818.6 fF of extracted wiring (CI run on commit 8892ea8). Every other block is a schematic.

The logic goes through the stock OpenROAD flow on sky130hd (`make flow`, bench flow) at the slow library (1.6 V, -40 °C) and the fast one (1.95 V, -40 °C) with a 5 % derate, hardened as a receive slice for each bit, which drives its analog slice's code pins, and a control block. In the CI run of commit a7abd5d the slice routed with 4,269 cells and 45,486 um2 of logic in a core of 88,784 um2, and the control block with 7,396 cells and 82,781 um2 in a core of 156,750 um2, both with no routing violation or antenna net. Setup and hold are met at both libraries in both blocks and on the 834 links between them, whose port delays come from the other block's reported times. Slow setup has 0.293 ns to spare in the slice, 1.323 ns in the control block and 2.026 ns on the links. The wires between the slices and the control block are budgeted, not routed.

## Plots

| Plot | Made by | From |
|---|---|---|
| doc/plots/channel_loss.png | `python3 -m apulse.plot_channel` | the channel models |
| doc/plots/eye_tt.png | `python3 -m apulse.plot_lane` | the lane at tt |
| doc/plots/ring_layout.png | `klayout -zz -r layout/plot.py` | build/gds/ring.gds |
| doc/plots/eye_scan_tt.png, doc/plots/eye_scan_ss_cold.png | `make plots-datasheet` | the model's statistical eye (an estimate) with the scan grid and the trained point, beside the transistor scan's counts, from the make scan runs above |
| doc/plots/bathtub.png | `make plots-datasheet` | the model's bathtub at the trained even threshold at tt and ss_cold, with 2.24 ps rms of jitter and 1 mV rms of noise |
| doc/plots/training_tt.png | `make plots-datasheet` | pair, band, delay and both references of the twin bit against words during training on the tt model, 1,928 words (24.7 us), from the tt make scan run |
| doc/plots/logic_scan.png | `make plots-datasheet` | the logic's own scan of bit 3's even slicer on the nominal model beside the model's error probability at the same 96 points, from `make logic` on commit 886b03b |
