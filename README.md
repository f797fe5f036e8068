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

Every figure below comes from one run of .ci/run on a clean clone of commit 74cd0dc, except where a sentence names another run. It ended SIGNOFF OPEN for signoff/apulse.toml, whose only open row is the project's ladder_centring (section Tools), and SIGNOFF PASS for signoff/ring.toml, after 4,972 s of wall time on 8 cores. Transistor figures simulate every block on its schematic with junction areas and estimated wire loads, except the ring, which is simulated from its extraction with parallel devices merged and every capacitor kept (doc/ring_layout.md). Model figures are estimates of the NumPy model from that corner's transistor block runs, with random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter and 1 mV rms of noise at the slicer input. The lane runs with the band, pair, delay and reference codes that the logic found on the model for its twin bit. Each lane run compares 271 bits of PRBS7 through the whole transistor lane with both neighbours switching. ngspice's devices are silent in transient, so 0 errors in 271 bits proves no error rate.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors, lane | 0 | transistors | 0 | 0 | 0 | 0 |
| bits compared, lane | at least 254 | transistors | 271 | 271 | 271 | 271 |
| eye height at the slicer input (mV) | at least 70 at ss | transistors | 159.3 | 154.5 | 156.0 | 164.9 |
| sampling edge from the eye centre (ps) | at most 80 | transistors | 18.3 | 30.9 | 11.8 | 15.6 |
| energy per bit, slice and whole clock path (pJ) | at most 30 at tt | transistors | 14.33 | 12.32 | 12.93 | 17.99 |
| model eye height at the trained point (mV) | | model | 161.6 | 156.8 | 157.7 | 166.5 |
| model against transistor eye height (%) | at most 20 | model and transistors | 1.45 | 1.48 | 1.14 | 1.01 |
| timing margin at 1e-12 before the trained point (UI) | at least 0.2 at ss | model | 0.415 | 0.380 | 0.391 | 0.412 |
| timing margin at 1e-12 after the trained point (UI) | at least 0.2 at ss | model | 0.424 | 0.422 | 0.405 | 0.425 |
| training time of sixteen bits (us) | at most 100, stretch 30 | model and logic | 24.6 | 26.6 | 24.8 | 26.2 |
| slicer offset after training, 30 samples at tt (mV) | at most 12 | schematic | 3.375 | | | |
| slicer offset before training, 30 samples at tt (mV) | reported | schematic | 14.5 | | | |
| delay line, smallest step (ps) | at least 0.1 | schematic | 13.20 | 12.26 | 14.27 | 15.16 |
| delay line, largest step (ps) | at most 25 at ss | schematic | 20.34 | 18.30 | 19.17 | 21.17 |
| delay line span (ps) | at least 400 at ff_hot, design 560, and 950 at every corner | schematic | 1136.4 | 1019.6 | 1081.8 | 1136.6 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | channel model | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz, weaker neighbour (dB) | at least -26.0 | channel model | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | schematic | 168.4 | 176.9 | 188.9 | 158.1 |

The eye height row is met with the ring extracted. The twin bit's trained codes at each corner are in the datasheet (doc/datasheet.md, section Performance), and the blocks bench trained the same codes at every corner. The lane's ngspice process took 3.66, 3.33, 3.26 and 3.62 CPU s a bit at tt, ss_cold, ss_hot and ff_hot, over the 1.5 allowed (section Cost of CI).

| Project row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lag flag agrees with the free half period in every band at 1.71, 1.8 and 1.89 V | 1 | extracted ring | 1 | 1 | 1 | 1 |
| least free half period of the band the flag keeps at 1.71 or 1.89 V, run at both (ps) | at least 800 | extracted ring | 883.2 | 895.4 | 894.2 | 878.7 |
| greatest free half period of the band the flag keeps at 1.71 or 1.89 V, run at both (ps) | at most 1,000 | extracted ring | 888.8 | 937.1 | 921.4 | 886.2 |
| clock edges gained or lost over a sweep of every pair and back | 0 | schematic | 0 | 0 | 0 | 0 |
| shortest high and low pulse during pair changes (ps) | at least 400 | schematic | 784, 613 | 786, 608 | 792, 605 | 781, 614 |
| spread of the phase select's delay over the pairs (ps) | at most 10 | schematic | 1.4 | 2.5 | 0.7 | 1.1 |
| driver over rx_term, driving high and low | 0.85 to 1.15 | schematic | 0.99, 0.98 | 0.98, 0.96 | 1.03, 1.00 | 1.02, 1.05 |
| received clock duty error (ps) | within 15 | schematic | 0.0 | -6.1 | -0.8 | 6.8 |
| smallest reference step of the ladder (mV) | at least 1 | schematic | 3.20 | 2.95 | 2.95 | 3.47 |
| ladder's reach below and above its middle (mV) | at least 43 | schematic | 49.6 | 45.8 | 45.8 | 53.8 |
| bits of sixteen that train with seeded skews and offsets | 16 | model and logic | 16 | 16 | 16 | 16 |
| twin's trained references from the ladder's middle (mV) | at most 7 | model, ladder from the schematic | 8.01 missed | 7.38 missed | 7.38 missed | 5.20 |
| slicer's raw offset, 3 sigma and sigma over 30 samples at tt (mV) | 3 sigma at most 25 | schematic | 23.3, 7.40 | | | |
| sampling-edge drift over 1.71 to 1.89 V (ps) | recorded | transistors | -85.6 | -192.8 | -183.4 | 91.3 |
| worse-side margin with the trained point moved by that drift (UI) | at least 0.1 | model | 0.308 | 0.139 | 0.162 | 0.311 |
| timing margin at 1e-12 before the trained point at ss_cold (UI) | at least 0.2 | model | | 0.380 | | |
| serialiser errors, 128 bits | 0 | schematic | 0 | 0 | 0 | 0 |
| demux errors | 0 | schematic | 0 | 0 | 0 | 0 |

The ring's configuration holds the locked row ring_drift on the extracted ring, the least free half period of the kept band over 1.71 to 1.89 V and 47.5 to 52.5 uA, which read 845.8, 862.9, 860.7 and 882.5 ps at tt, ss_cold, ss_hot and ff_hot against at least 800. The energy of each block at tt and the slicer's aperture, load and kick are in the datasheet (doc/datasheet.md, sections Energy and Performance).

## Cost of CI

In the same run all benches, the ring's configuration and the faults took 29,238 CPU s, of which the flow bench took 5,591, and CI took 4,972 s of wall time. The plan's CPU table allows 12,000 CPU s for all of CI and 2,000 for the flow, and CI aims at 30 minutes on 8 cores, so all three figures are missed, by factors of 2.4 and 2.8 and by 53 minutes. signoff's spec check took 62.3 minutes and its fault check 17.7 minutes after it. Each bench process writes its own CPU time with its children's, and .ci/run prints them by corner (apulse/accounting.py). The attempts and the largest remaining costs are in doc/failures/ci_budget.md and, for the flow, in doc/failures/flow.md. The CPU time of the same simulations moves from one run to another with the state of the machine. The lane deck took 1.18 to 1.36 CPU s a bit in the run of 61499ba and 2.18 to 2.90 in the run of 8c0f8df on the same code. On the circuit of this run, with the real tap loads and the twelve-stage line, it took more than in either (section Results), and no run has split that rise between the circuit and the machine.

| Bench | Budget (CPU s) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| flow, both blocks | 2,000 | 5,591 | | | |
| blocks | 600 a corner | 2,183 | 2,509 | 2,358 | 2,092 |
| lane, with the model's block runs | 400, then 1.5 a bit | 1,940 | 1,867 | 1,924 | 1,863 |
| lane16 | 850 | 1,543 | | | |
| logic bench and reset test | 300 | 603 | | | |
| ring configuration, four corners | 400 | 573 | | | |
| faults, each rerunning its row | 1,000 together | 2,779 | | | |

The faults' figure is the delay line fault's blocks bench at ss_cold (2,283 CPU s) and the logic fault's logic bench (497), with the ladder fault's four ladder runs of 5 to 8 s of analysis time beside them. The offset and ladder benches are decks that signoff runs itself, so no process of the project's counts their CPU, and signoff/apulse.toml's CPU time outside the bench processes covers them and signoff's own work. ngspice's analysis time of the offset bench's 30 samples, read off the wall clock of a machine that the other benches shared, added to 4,662 s.

The benches share no results: each runs every deck whose figures it reads, and nothing keeps state outside build/. The machine's ngspice runs at once are the fewer of its cores and its free memory at 1.9 GB a run, under slots in build/slots; a bench runs a quarter of them, and signoff starts four runs a core within its free memory at 0.9 GB a run (apulse/machine.py). On this run that gave 8 ngspice runs and 27 signoff runs at once.

The ring is drawn and signed off on its own (signoff/ring.toml, doc/ring_layout.md): no DRC error in the kit's KLayout deck or in Magic, an LVS match of 198 devices and 17 ports on the merged extraction through the ring cell's extracted key, 6273.2 um2, and 838.8 fF of extracted wiring. The layout fault, a tap's output driven from the core node of its own number, fails LVS.

The other three faults are patches in tests/faults/ that signoff applies to a copy, each held to one short row. Their patched figures come from signoff's fault check in the same CI run, and the clean figures from its benches.

| Fault | Slip | Row | Source | Clean | Patched |
|---|---|---|---|---|---|
| scan_return_wraps | at the end of a scan the slice steps its pair upward to the trained pair whichever side it lies on, so a scan that ends at pair 7 wraps to pair 0 | logic_bench | logic | 0 failed checks | 6 failed checks |
| ladder_rank_swapped | the ladder's code bit 2 rank takes its select and complement the wrong way round, so the ladder is not monotonic | ladder_monotonic (mV) | schematic | 2.95 to 3.47 | -24.29 to -20.67 at every corner |
| delay_code_bits_swapped | the delay line path takes code bits 4 and 5 in the wrong order, so bit 4 switches 64 load gates and bit 5 switches 32 | margin_left_slow (UI), at ss_cold | model | 0.380 | 0.084 |

## Logic flow

`make flow` (bench flow, `python3 -m apulse.flow`) hardens the logic as two blocks and takes each through the stock OpenROAD flow in $FLOW_HOME on sky130hd with flow/config.mk, where APULSE_BLOCK chooses the block. The receive slice (rtl/receive_slice.sv, constraints in flow/receive_slice.sdc) is one bit's gearbox, word buffer, aligner, checker and trainer with its own codes and the scan's override, placed once beside each bit's analog slice, whose code pins it drives. The control block (rtl/link_control.sv, flow/link_control.sdc) is the rest: transmit for the sixteen pins, the sequencer, the margin scan and the registers, which reach the slices over a register bus, a read chain and a scan bus (doc/logic.md, section Blocks). link_logic is the control block with sixteen slices. The flow uses Yosys with read_slang, the slow library at 1.6 V and -40 °C and the fast one at 1.95 V and -40 °C, a 5 % derate, the word clock at 78.125 MHz, each bit's divided clocks at 156.25 MHz and the transmit clocks at 156.25 and 78.125 MHz.

Port delays count from the mean register clock arrival of the port's clock. The word-clock ports between the blocks take theirs from the other block's reported times, held in flow/port_delays.tcl, which `python3 -m apulse.flow --budgets RUN` generates from a run's reports: an input's delay is the other block's output arrival, and an output's is the period less the other block's input need. The other ports keep 20 % of their clock's period outside. The bench reads link_logic's 850 links between the blocks with Yosys and folds each link's slack, the period less the sender's arrival and the receiver's need from the same run, into the setup and hold figures, so both halves of every link must fit one period. The wires between the blocks at the top are not built.

The bench runs both blocks at once, each on half of the cores in its own folder. After each flow, flow/report.tcl loads one corner's library at a time with the routed database and its extracted parasitics and writes the worst setup and hold slack, every word-clock port's arrivals and needs, the antenna nets, the logic cells and their area. The bench adds each block's DRC violations (5_route_drc.rpt) to its antenna nets. It prints violations summed over both blocks, the worse of the blocks' and links' setup_slow_ns, hold_slow_ns, setup_fast_ns and hold_fast_ns, the links' own slacks, each block's figures under slice_ and control_ with its ports, minutes and CPU seconds, and cpu_s for both, failing on a missing report or a line it cannot read.

| Block | Ports | Logic cells | Logic area (um2) | Core (um2) | Minutes | CPU s | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Violations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| receive slice | 138 | 3,808 | 42,348 | 81,979 | 28.5 | 2,278 | 0.311 | 0.173 | 2.728 | 0.165 | 0 |
| control block | 1,279 | 7,375 | 83,092 | 156,025 | 34.1 | 3,301 | 0.276 | 0.132 | 3.543 | 0.153 | 0 |
| links between them | 850 links | | | | | | 1.775 | 1.345 | 5.030 | 0.411 | |

These figures come from the flow bench in the same CI run, from the routed layouts with their extracted parasitics, with both flows on four threads each while the other benches shared the machine. Every row of the flow is met, setup_slow among them. The control block's 1,279 ports fit round a core at 40 % utilisation (53 % of it in logic cells). The two blocks took 5,591 CPU s in the CI run and 3,545 at best, on commit 96e9c4e, against the 2,000 of the plan's CPU table, a figure that three recorded attempts have not reached (doc/failures/flow.md, section The CPU row after three attempts), so it stands in signoff/pending.

## Stretch rate

The bench lane16 (`python3 -m apulse.bench lane16`) runs the same transistor lane at 1.6 Gb/s, a unit interval of 625 ps with an 800 MHz forwarded clock and transmit bench clocks of 800, 400 and 200 MHz (benches/lane16_sources.spice). Its model takes the pulses, the clock pad delay, the ring's lag flags and tap steps, the clock receiver's duty and the clock path's pair latencies from the pulse, ring_lag, clk_rx and drift decks run at that clock. The delay curve, the aperture and the ladder's levels come from their decks as at 1.25 Gb/s, as delays of single edges and static levels. The logic trains on that model with its word clock at 100 MHz. In the run of commit 74cd0dc the lag flag read 0 in every band at tt, so training kept band 3, whose free half period of 840.0 ps in the ring_lag deck lies above the clock's 625 ps, and the ring then stepped 204.2 ps between taps and 11.8 ps across a reset. The datasheet gives the twin bit's codes.

| Row | Limit | Source | tt |
|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s | 0, stretch | transistors | 0 |
| bits compared at 1.6 Gb/s | at least 254, stretch | transistors | 271 |
| eye height at the slicer input (mV) | | transistors | 154.8 |
| sampling edge from the eye centre (ps) | | transistors | 20.1 |
| energy per bit, slice and whole clock path (pJ) | | transistors | 13.69 |
| model eye height at the trained point (mV) | | model | 156.3 |
| model against transistor eye height (%) | | model and transistors | 0.97 |

These figures come from the same run, which met both stretch rows on the schematic lane with the ring extracted from its layout. Its bench took 1,543 CPU s, and its lane deck 2.75 CPU s a bit. The lane deck's breakpoint-free sources and looser Newton tolerances together moved its eye from 157.8 to 156.4 mV at the same codes in runs outside CI on the circuit of commit ee8d5d6 (doc/failures/lane.md, section Whole runs), and no finer run was made to tell which is closer. As at 1.25 Gb/s, 0 errors in 271 bits proves no error rate.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock flow in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and Python 3 with NumPy, SciPy, Matplotlib, cocotb and pytest. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending with its reason. signoff/ring.toml ends SIGNOFF PASS. signoff/apulse.toml ends SIGNOFF OPEN, since the project's row ladder_centring, the twin's trained references within 7 mV of the ladder's middle, is missed at tt, ss_cold and ss_hot and stands in signoff/pending with its figures after three recorded attempts (doc/failures/receive.md). signoff/pending, which CI prints, also holds the plan's CPU and time budgets that CI misses (rows under budget:), which signoff does not judge.

## Commands

A fresh machine is set up and checked with two commands from the project's root. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | runs the block decks the model reads, trains the logic on the model and runs the whole transistor lane with the twin bit's codes, then prints errors, bits, eye height, centring, energy and the agreement with the model |
| `make test` | checks the generated sources and runs the tests (pytest) |

`make layout` draws the ring into build/gds/ring.gds (doc/ring_layout.md), and `make build` does so too. `make extract` extracts the drawn ring into build/extracted/ring.spice with `signoff extract` and writes its copy with parallel devices merged to build/extracted/ring_merged.spice (`python3 -m apulse.merge`), and every local run of a deck that holds the ring reads that copy, as signoff's runs do. `make delay-settled CORNER=tt` compares the delay curve of the one-transient deck with a settled reference. `make blocks CORNER=tt` runs every block deck, the model and the logic on it at one corner. `make logic` runs the logic bench and the reset test, `make rtl` synthesises the logic and prints its cell count, `make flow` takes it through the stock OpenROAD flow into build/flow and prints the flow's figures, `make crossed` runs every block deck at the crossed corners (doc/crossed_corners.md), `make scan CORNER=tt` trains the lane's twin bit on the corner's model as `make lane` does and then runs a short transistor lane of 72 bits at each point of a grid of delay and even reference codes at the trained pair, writing the error counts to doc/scan/tt.csv, `make plots-datasheet` draws the datasheet's plots into doc/plots from the scans at tt and ss_cold and from `make logic`, and `make signoff` runs `signoff run` on signoff/apulse.toml and on signoff/ring.toml, the ring's own configuration. CI runs .ci/run, which installs what it uses, runs the tests and then `signoff run` on each configuration in signoff/, and prints each bench's CPU seconds by corner, the faults', the ring configuration's and the total, and its own wall time.
