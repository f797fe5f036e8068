# apulse

apulse is the transmit and receive slice of one data bit and its forwarded half-rate clock for a 16-bit die-to-die link between chiplets on a silicon interposer. It runs at 1.25 Gb/s per pin on SKY130 at 1.8 V, with a 0.45 V driver rail. Every block is a hand-written SPICE netlist on the kit's devices, simulated in ngspice 45. The training logic is SystemVerilog, and a NumPy model of the link gives the statistical eye and trains the logic.

The transmitter serialises 8 bits at 156.25 MHz through a tree of seven latch-and-mux cells into a 50 ohm N-over-N driver on the 0.45 V rail, and a replica of the last mux and driver sends the 625 MHz clock. The receiver terminates the line to ground in poly, and two PMOS-input StrongARM slicers take the even and odd bits against references from their own ladders. Their decisions go through a 1:4 demux on each half. The sampling clocks come from a four-stage ring that each forwarded-clock edge resets, so its eight taps divide every half period into four steps that follow the clock rather than the corner. A phase select picks a pair of taps (k and k+4) through identical paths, and a switched-load delay line places that pair inside the eye.

The logic trains all sixteen bits at once on the common word clock: it keeps the last ring band without lag, aligns every bit's words on a marker, finds both edges of one eye, centres the sampling point between them, trains each slicer's reference at the crossing centre, centres again and verifies 64 words. It also carries the PRBS7 generator and checker, the margin scan and the registers (doc/logic.md). The model (doc/model.md) takes its parameters from transistor block runs at each corner, and the codes that the logic finds on it for the lane's twin bit drive the transistor lane.

## Block diagram

```
 d0..d7 @156M ->[tx_mux2 x7]->[tx_driver]-pad_esd- ch_long (3 coupled) -pad_esd-+-[rx_term]
 625/312/156 MHz bench clocks                                                  +-[rx_slicer e]<-[rx_ladder e]
 vdd->[tx_mux2 replica]->[tx_driver]-pad_esd- ch_clock (shielded) -pad_esd-+    +-[rx_slicer o]<-[rx_ladder o]
                                                                   [rx_term]        |               |
                                                                   [clk_rx]    [rx_demux4 e]   [rx_demux4 o]
                                                                      |             |               |
   band, iref ->[ring]<- rst_r, rst_f -[edge_gen]<- ckp, ckn          |        [rx_div4 e]     [rx_div4 o]
                  | ph0..ph7 (tap buffers, 16 bits of load)                         ^ cke           ^ cko
                  +-> [rx_div8] -> word clock -> logic (rtl/)                       |               |
                  +-> [phase_sel] sel -> [delay_line] code ------------------------+---------------+
```

## Results

Every figure below comes from one run of .ci/run on a clean clone of commit 8892ea8 (SIGNOFF OPEN for signoff/apulse.toml and SIGNOFF PASS for signoff/ring.toml, 4,397 s of wall time on 8 cores, 30,383 CPU s for all benches together). Other simulations shared the machine during the first half of that run. Transistor figures simulate every block on its schematic with junction areas and estimated wire loads, except the ring, which is extracted from its layout with the wiring capacitance that Magic finds (doc/ring_layout.md). Model figures are estimates of the NumPy model from that corner's transistor block runs, with random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter and 1 mV rms of noise at the slicer input. The lane runs with the band, pair, delay and reference codes that the logic found on the model for its twin bit. Each lane run compares 362 bits of PRBS7 through the whole transistor lane with both neighbours switching. ngspice's devices are silent in transient, so 0 errors in 362 bits proves no error rate.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors, lane | 0 | transistors | 0 | 0 | 0 | 0 |
| bits compared, lane | at least 254 | transistors | 362 | 362 | 362 | 362 |
| eye height at the slicer input (mV) | at least 70 at ss | transistors | 161.7 | 157.9 | 158.6 | 166.7 |
| sampling edge from the eye centre (ps) | at most 80 | transistors | 26.4 | 55.2 | 41.3 | 36.4 |
| energy per bit, slice and whole clock path (pJ) | at most 30 at tt | transistors | 10.91 | 9.43 | 9.71 | 13.25 |
| model eye height at the trained point (mV) | | model | 162.2 | 158.9 | 159.8 | 167.4 |
| model against transistor eye height (%) | at most 20 | model and transistors | 0.33 | 0.62 | 0.71 | 0.43 |
| timing margin at 1e-12 before the trained point (UI) | at least 0.2 at ss | model | 0.433 | 0.412 | 0.432 | 0.457 |
| timing margin at 1e-12 after the trained point (UI) | at least 0.2 at ss | model | 0.397 | 0.360 | 0.364 | 0.395 |
| training time of sixteen bits (us) | at most 100, stretch 30 | model and logic | 24.7 | 25.5 | 25.4 | 25.2 |
| slicer offset after training, 30 samples at tt (mV) | at most 12 | schematic | 3.125 | | | |
| slicer offset before training, 30 samples at tt (mV) | reported | schematic | 30.125 | | | |
| delay line, smallest step (ps) | at least 0.1 | schematic | 8.99 | 7.89 | 8.57 | 9.07 |
| delay line, largest step (ps) | at most 25 at ss | schematic | 12.29 | 10.19 | 10.77 | 11.45 |
| delay line span (ps) | at least 400 at ff_hot, design 560 | schematic | 657.7 | 575.5 | 597.9 | 648.8 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | channel model | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz, weaker neighbour (dB) | at least -26.0 | channel model | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | schematic | 168.4 | 176.9 | 188.9 | 158.1 |

The eye height row is met with the ring extracted. The twin bit trained to band 1, pair 1, delay 34 at tt, band 3, pair 2, delay 49 at ss_cold, band 3, pair 3, delay 34 at ss_hot and band 0, pair 2, delay 47 at ff_hot. The lane printed 5.6, 4.5, 4.8 and 4.9 CPU s a bit at tt, ss_cold, ss_hot and ff_hot in that run, so the aim of 2 CPU s a bit is not met (doc/failures/lane.md). The extracted ring and the shared machine both add to it, and the whole run took 4,397 s against the 30-minute aim for CI, which is not met either.

Since that run the benches run a few decks at once, share identical runs between benches through build/cache, and stop the lane at 296 ns, so each lane run compares 312 bits (doc/failures/block_benches.md, section Bench run time), and the logic's deep steps are registered (doc/logic.md). A run of .ci/run on a clean clone of commit a96eaa1, with twelve runs of signoff/apulse.toml at once and two decks at once a bench, met every row but setup_slow. Its lane printed 0 errors in 312 bits at every corner, eye heights of 161.6, 157.1, 159.0 and 166.7 mV and centring of 26.3, 33.9, 50.5 and 26.6 ps at tt, ss_cold, ss_hot and ff_hot, and 9.1, 8.2, 8.4 and 8.6 CPU s a bit, which the machine's full load raised. The model's margins were 0.433, 0.371, 0.445 and 0.444 UI on the left and 0.399, 0.388, 0.352 and 0.409 UI on the right, and training took 24.8 to 25.5 us. Its sign-off of the benches took 5,179 s of wall time, and the flow bench ended last. The fault check that followed ran the blocks bench at both slow corners two decks at a time, so .ci/run now lets each bench run three at once, with at most twelve of the benches' ngspice runs and six of the drift deck's held runs on the machine at once, and starts the flow with the other benches. No whole run of .ci/run has tried that yet.

| Project row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lag flag agrees with the free half period in every band | 1 | extracted ring | 1 | 1 | 1 | 1 |
| clock edges gained or lost over a sweep of every pair and back | 0 | schematic | 0 | 0 | 0 | 0 |
| shortest high and low pulse during pair changes (ps) | at least 400 | schematic | 784, 612 | 785, 611 | 792, 605 | 782, 614 |
| spread of the phase select's delay over the pairs (ps) | at most 10 | schematic | 1.6 | 2.3 | 0.5 | 1.0 |
| driver over rx_term, driving high and low | 0.85 to 1.15 | schematic | 0.99, 0.98 | 0.98, 0.96 | 1.03, 1.00 | 1.02, 1.05 |
| received clock duty error (ps) | within 15 | schematic | -0.1 | -6.1 | -0.7 | 6.0 |
| least free half period of the kept band over the supply range (ps) | at least 800 | extracted ring | 821.0 | 824.2 | 824.3 | 813.3 |
| sampling-edge drift over the supply range (ps) | recorded | transistors | -97.4 | 166.2 | 130.9 | 37.8 |
| worse-side margin with the trained point moved by that drift (UI) | at least 0.1 | model | 0.30 | 0.15 | 0.20 | 0.35 |
| serialiser errors, 128 bits | 0 | schematic | 0 | 0 | 0 | 0 |
| demux errors | 0 | schematic | 0 | 0 | 0 | 0 |

At tt the transmitter takes 1.27 pJ per bit for data and 1.57 for the clock, the ring with its tap loads 5.29, clk_rx 1.06, the delay line 0.92, the phase select 0.16 and the receive data path 0.53 (each from its own block deck in the same run). The slicer's aperture is 84 ps after its clock pin at tt and 120 ps at ss_cold.

The ring is drawn and signed off on its own (signoff/ring.toml, doc/ring_layout.md): no DRC error in the kit's KLayout deck or in Magic, an LVS match of 198 devices and 17 ports, 6233.2 um2, and 818.6 fF of extracted wiring. Its drift row reads 821.0, 824.2, 824.3 and 813.3 ps at tt, ss_cold, ss_hot and ff_hot on the extracted ring, against at least 800. The layout fault, a tap's output driven from the core node of its own number, fails LVS.

The other three faults are patches in tests/faults/ that signoff applies to a copy, each held to one row. Their figures come from runs outside CI, each on the clean tree and on a patched copy. The logic figures come from `python3 -m apulse.logic` on commit f6991db, and the circuit figures from `signoff sim` of the offset bench (30 samples at tt) and of the blocks bench at ss_cold and ss_hot on commit bf963ca, whose cells, offset deck, delay line deck and model are those of the faults' commit.

| Fault | Slip | Row | Source | Clean | Patched |
|---|---|---|---|---|---|
| scan_return_wraps | a scan returns to its trained pair by stepping upward, through pair 7 to pair 0 | logic_bench | logic | 0 failed checks | 2 failed checks |
| ladder_rank_swapped | the ladder's code bit 2 rank takes its select and complement the wrong way round, so the ladder is not monotonic | offset_trimmed (mV) | schematic | 3.125 | 27.625, 18 samples over 12 |
| delay_code_bits_swapped | the delay line path takes code bits 4 and 5 in the wrong order, so bit 4 switches 64 load gates and bit 5 switches 32 | margin_right (UI) | model | 0.360 at ss_cold, 0.364 at ss_hot | 0.146 at ss_cold, 0.241 at ss_hot |

With the delay line fault the twin bit trains at pair 3, delay 28 at ss_cold instead of pair 2, delay 49. The logic fault adds one run of the logic bench to CI (about 6 CPU minutes on the shared machine), the ladder fault the offset bench's 30 samples (1,078 CPU s), and the delay line fault the blocks bench at both slow corners (3,106 and 2,866 CPU s, 53 and 48 minutes of wall time).

In the run of .ci/run on a clean clone of commit a96eaa1, signoff's own fault check caught all three in 2,065 s of wall time. The delay line fault took margin_right to 0.146 UI at ss_cold and 0.241 UI at ss_hot, and the logic fault failed 2 checks.

Still open, with its row in signoff/pending: the control block's setup at the slow Liberty corner (section Logic flow). The block decks run once at the crossed corners outside CI are recorded in doc/crossed_corners.md.

## Logic flow

`make flow` (bench flow, `python3 -m apulse.flow`) hardens the logic as two blocks and takes each through the stock OpenROAD flow in $FLOW_HOME on sky130hd with flow/config.mk, where APULSE_BLOCK chooses the block. The receive slice (rtl/receive_slice.sv, constraints in flow/receive_slice.sdc) is one bit's gearbox, word buffer, aligner, checker and trainer, placed once beside each bit's analog slice. The control block (rtl/link_control.sv, flow/link_control.sdc) is the rest: transmit for the sixteen pins, the sequencer, the margin scan, the registers and the scan's code multiplexers. link_logic is the control block with sixteen slices. The flow uses Yosys with read_slang, the slow library at 1.6 V and -40 °C and the fast one at 1.95 V and -40 °C, a 5 % derate, the word clock at 78.125 MHz, each bit's divided clocks at 156.25 MHz and the transmit clocks at 156.25 and 78.125 MHz. Every port has 20 % of its clock's period outside its block, which budgets the wires between the slices and the control block. Their routing at the top is not built yet.

The bench runs both blocks at once, each on half of the cores in its own folder. After each flow, flow/report.tcl loads one corner's library at a time with the routed database and its extracted parasitics and writes the worst setup and hold slack, the antenna nets, the logic cells and their area. The bench adds each block's DRC violations (5_route_drc.rpt) to its antenna nets. It prints violations summed over both blocks, the worse block's setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, cells, area and minutes, and each block's own figures under slice_ and control_, failing on a missing report or a line it cannot read.

| Block | Logic cells | Logic area (um2) | Core (um2) | Minutes | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Violations |
|---|---|---|---|---|---|---|---|---|---|
| receive slice | 4,356 | 44,520 | 85,548 | 48.1 | 1.410 | 0.166 | 2.767 | 0.157 | 0 |
| control block | 9,559 | 97,631 | 460,469 | 72.6 | -0.195 | 0.092 | 4.185 | 0.119 | 0 |

These figures come from the flow bench in one run of .ci/run on a clean clone of commit a96eaa1, from the routed layouts with their extracted parasitics, with both flows on four threads each of a machine that the other benches shared. Sixteen slices and the control block hold 79,255 logic cells. Both blocks route with no DRC violation and no antenna net, and hold and fast setup are met in both. The control block misses setup at the slow library by 0.195 ns, so setup_slow stays unmet in signoff/pending. Its worst path runs from the scan's selected bit through the per-bit code multiplexers to the code output ports, which lose 1.5 ns to the clock tree at launch and keep 20 % of the word clock for the wires outside. The design failure note The logic in the stock flow gives both attempts at this row.

## Stretch rate

The bench lane16 (`python3 -m apulse.bench lane16`) runs the same transistor lane at 1.6 Gb/s, a unit interval of 625 ps with an 800 MHz forwarded clock and transmit bench clocks of 800, 400 and 200 MHz (benches/lane16_sources.spice). Its model takes the pulses, the clock pad delay, the ring's lag flags and tap steps, the clock receiver's duty and the clock path's pair latencies from the pulse, ring_lag, clk_rx and drift decks run at that clock. The delay curve, the aperture and the ladder's levels come from their decks as at 1.25 Gb/s, as delays of single edges and static levels. The logic trains on that model with its word clock at 100 MHz. The lag flag reads 0 in every band at tt, so training keeps band 3, whose free half period of 757 ps in the ring_lag deck lies above the clock's 625 ps, and the ring then steps 191 ps between taps and 53 ps across a reset. The twin bit trained to pair 1, delay 32 and references 10 and 11 in 2,023 words (20.2 us).

| Row | Limit | Source | tt |
|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s | 0, stretch | transistors | 0 |
| bits compared at 1.6 Gb/s | at least 254, stretch | transistors | 300 |
| eye height at the slicer input (mV) | | transistors | 156.2 |
| sampling edge from the eye centre (ps) | | transistors | 24.1 |
| energy per bit, slice and whole clock path (pJ) | | transistors | 10.32 |
| model eye height at the trained point (mV) | | model | 158.3 |
| model against transistor eye height (%) | | model and transistors | 1.35 |

These figures come from `signoff sim signoff/apulse.toml lane16 --corner tt` on commit b7cf550, which met both stretch rows on the schematic lane with the ring extracted from its layout, and took 53 minutes of wall time on a machine shared with other simulations. Its lane deck took 1,368 CPU s for 300 bits (4.6 s a bit by `rusage`), with 13,055 accepted and 151 rejected steps and 74,948 Newton iterations. As at 1.25 Gb/s, 0 errors in 300 bits proves no error rate.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock flow in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and Python 3 with NumPy, SciPy, Matplotlib, cocotb and pytest. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending with its reason.

## Commands

A fresh machine is set up and checked with two commands from the project's root. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | runs the block decks the model reads, trains the logic on the model and runs the whole transistor lane with the twin bit's codes, then prints errors, bits, eye height, centring, energy and the agreement with the model |
| `make test` | checks the generated sources and runs the tests (pytest) |

`make layout` draws the ring into build/gds/ring.gds (doc/ring_layout.md), and `make build` does so too. `make extract` extracts the drawn ring into build/extracted/ring.spice with `signoff extract`, and every local run of a deck that holds the ring reads that netlist, as signoff's runs do. `make blocks CORNER=tt` runs every block deck, the model and the logic on it at one corner. `make logic` runs the logic bench and the reset test, `make rtl` synthesises the logic and prints its cell count, `make flow` takes it through the stock OpenROAD flow into build/flow and prints the flow's figures, `make crossed` runs every block deck at the crossed corners (doc/crossed_corners.md), `make scan CORNER=tt` trains the lane's twin bit on the corner's model as `make lane` does and then runs a short transistor lane of 72 bits at each point of a grid of delay and even reference codes at the trained pair, writing the error counts to doc/scan/tt.csv, `make plots-datasheet` draws the datasheet's plots into doc/plots from the scans at tt and ss_cold and from `make logic`, and `make signoff` runs `signoff run` on signoff/apulse.toml and on signoff/ring.toml, the ring's own configuration. CI runs .ci/run, which installs what it uses, runs the tests and then `signoff run` on each configuration in signoff/, and prints the CPU seconds of all benches together and its own wall time.
