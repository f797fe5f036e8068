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

Every figure below comes from one run of .ci/run on a clean clone of commit 13b0a02, after the ladder was centred on half the received swing and the slicer's pairs were widened. It ended SIGNOFF OPEN for signoff/apulse.toml, whose only open row is the project's ladder_centring (section Tools), and SIGNOFF PASS for signoff/ring.toml, after 2,074 s of wall time on 8 cores. The commits after 13b0a02 change documents and the pending list's figures only. Transistor figures simulate every block on its schematic with junction areas and estimated wire loads, except the ring, which is simulated from its extraction with parallel devices merged and every capacitor kept (doc/ring_layout.md). Model figures are estimates of the NumPy model from that corner's transistor block runs, with random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter and 1 mV rms of noise at the slicer input. The lane runs with the band, pair, delay and reference codes that the logic found on the model for its twin bit. Each lane run compares 271 bits of PRBS7 through the whole transistor lane with both neighbours switching. ngspice's devices are silent in transient, so 0 errors in 271 bits proves no error rate.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors, lane | 0 | transistors | 0 | 0 | 0 | 0 |
| bits compared, lane | at least 254 | transistors | 271 | 271 | 271 | 271 |
| eye height at the slicer input (mV) | at least 70 at ss | transistors | 160.0 | 157.6 | 157.4 | 165.8 |
| sampling edge from the eye centre (ps) | at most 80 | transistors | 12.5 | 46.4 | 20.1 | 20.5 |
| energy per bit, slice and whole clock path (pJ) | at most 30 at tt | transistors | 11.39 | 9.82 | 10.16 | 13.86 |
| model eye height at the trained point (mV) | | model | 162.0 | 158.9 | 158.8 | 167.3 |
| model against transistor eye height (%) | at most 20 | model and transistors | 1.22 | 0.79 | 0.92 | 0.91 |
| timing margin at 1e-12 before the trained point (UI) | at least 0.2 at ss | model | 0.429 | 0.430 | 0.428 | 0.456 |
| timing margin at 1e-12 after the trained point (UI) | at least 0.2 at ss | model | 0.410 | 0.355 | 0.384 | 0.402 |
| training time of sixteen bits (us) | at most 100, stretch 30 | model and logic | 24.7 | 27.2 | 25.7 | 25.6 |
| slicer offset after training, 30 samples at tt (mV) | at most 12 | schematic | 3.375 | | | |
| slicer offset before training, 30 samples at tt (mV) | reported | schematic | 14.5 | | | |
| delay line, smallest step (ps) | at least 0.1 | schematic | 9.17 | 7.34 | 8.75 | 8.84 |
| delay line, largest step (ps) | at most 25 at ss | schematic | 12.03 | 10.88 | 10.91 | 12.40 |
| delay line span (ps) | at least 400 at ff_hot, design 560 | schematic | 666.1 | 579.4 | 604.6 | 659.9 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | channel model | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz, weaker neighbour (dB) | at least -26.0 | channel model | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | schematic | 168.4 | 176.9 | 188.9 | 158.1 |

The eye height row is met with the ring extracted. The twin bit trained to band 1, pair 1, delay 30, references 17 and 17 at tt, band 3, pair 2, delay 44, references 12 and 16 at ss_cold, band 3, pair 3, delay 28, references 18 and 20 at ss_hot and band 0, pair 2, delay 44, references 17 and 17 at ff_hot. The lane's ngspice process took 1.83, 1.69, 1.61 and 1.79 CPU s a bit at tt, ss_cold, ss_hot and ff_hot, over the 1.5 allowed. The same lane deck took 1.18 to 1.36 CPU s a bit in the run of 61499ba and 2.18 to 2.90 in a run of the same code on commit 8c0f8df, for the same Newton iterations (section Cost of CI), so the 1.5 is met or missed with the state of the machine.

| Project row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| lag flag agrees with the free half period in every band | 1 | extracted ring | 1 | 1 | 1 | 1 |
| clock edges gained or lost over a sweep of every pair and back | 0 | schematic | 0 | 0 | 0 | 0 |
| shortest high and low pulse during pair changes (ps) | at least 400 | schematic | 784, 612 | 785, 611 | 792, 605 | 782, 614 |
| spread of the phase select's delay over the pairs (ps) | at most 10 | schematic | 1.6 | 2.3 | 0.5 | 1.0 |
| driver over rx_term, driving high and low | 0.85 to 1.15 | schematic | 0.99, 0.98 | 0.98, 0.96 | 1.03, 1.00 | 1.02, 1.05 |
| received clock duty error (ps) | within 15 | schematic | -0.1 | -6.2 | -0.7 | 6.0 |
| smallest reference step of the ladder (mV) | at least 1 | schematic | 3.20 | 2.95 | 2.95 | 3.47 |
| ladder's reach below and above its middle (mV) | at least 43 | schematic | 49.6 | 45.8 | 45.8 | 53.8 |
| bits of sixteen that train with seeded skews and offsets | 16 | model and logic | 16 | 16 | 16 | 16 |
| twin's trained references from the ladder's middle (mV) | at most 7 | model, ladder from the schematic | 4.80 | 10.34 missed | 13.29 missed | 5.20 |
| slicer's raw offset, 3 sigma and sigma over 30 samples at tt (mV) | 3 sigma at most 25 | schematic | 23.3, 7.40 | | | |
| sampling-edge drift over the supply range (ps) | recorded | transistors | -99.5 | 173.5 | 136.9 | 38.9 |
| worse-side margin with the trained point moved by that drift (UI) | at least 0.1 | model | 0.30 | 0.14 | 0.21 | 0.35 |
| timing margin at 1e-12 after the trained point at ss_cold (UI) | at least 0.2 | model | | 0.355 | | |
| serialiser errors, 128 bits | 0 | schematic | 0 | 0 | 0 | 0 |
| demux errors | 0 | schematic | 0 | 0 | 0 | 0 |

The least free half period of the kept band over the supply range is held once, by the ring's configuration's locked row ring_drift on the extracted ring, which read 821.0, 824.2, 824.3 and 813.3 ps at tt, ss_cold, ss_hot and ff_hot against at least 800, so the blocks bench no longer runs the ring deck for a project row of the same figure. At tt the transmitter takes 1.27 pJ per bit for data and 1.57 for the clock, the ring with its tap loads 5.29 in its kept band 1 (the ring configuration's ring deck), clk_rx 1.06, the delay line 0.92, the phase select 0.16 and the receive data path 0.99 (each from its own block deck in the same run). The slicer's aperture is 105 ps after its clock pin at tt and 153 ps at ss_cold, it loads the line with 16.2 fF and kicks its reference by 7.0 mV at tt, and its 2 mV decision at ss_cold comes 101 ps before the demux's earliest capture. At ss_hot and ff_hot the slicer deck's 2 mV decisions go the wrong way, since the kick's systematic offset passes 2 mV there. No row holds that figure, and training trims the offset (doc/failures/offset.md).

Against the run of commit a7abd5d that this section gave before, the figures moved for these reasons. The ladder's middle, between codes 15 and 16, moved from 2/9 to 0.185 of vddq and its step from about vddq/150 to vddq/140, so the twin's references moved from codes 1 to 13 to codes 12 to 20. The slicer's input and regenerative pairs were widened three and six times for a raw offset of 7.40 mV rms against 14.6 (doc/failures/offset.md), which moved its aperture 21 ps later at tt and 33 ps later at ss_cold. The model's sampling instants moved with the aperture, the twin trained to other delay codes at every corner, and the ss_cold centring rose from 25.7 to 46.4 ps and its drift margin fell from 0.18 to 0.14 UI. The larger slicers added 0.46 pJ a bit at tt. The seeded bits' offsets are now Gaussian with the slicer's 3 sigma budget of 25 mV, and the logic's edges step moves a lock that fails where the marker was read in a crossing (doc/logic.md), which added up to 1.6 us of training at ss_cold.

## Cost of CI

In the same run all benches, the ring's configuration and the faults took 13,384 CPU s, of which the flow bench took 4,219, and CI took 2,074 s of wall time. The plan's CPU table allows 12,000 CPU s for all of CI and 2,000 for the flow, and CI aims at 30 minutes on 8 cores, so all three figures are missed, by 12 %, by a factor of 2.1 and by 4.6 minutes. signoff's spec check took 28.2 minutes and its fault check 5.3 minutes after it. Each bench process writes its own CPU time with its children's, and .ci/run prints them by corner (apulse/accounting.py). The attempts and the largest remaining costs are in doc/failures/ci_budget.md and, for the flow, in doc/failures/flow.md. The CPU time of the same simulations moves by half from one run to another with the state of the machine: the lane deck took 1.18 to 1.36 CPU s a bit in the run of 61499ba, 2.18 to 2.90 in the run of 8c0f8df on the same code, 1.80 to 1.93 in that of a7abd5d and 1.61 to 1.83 here.

| Bench | Budget (CPU s) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| flow, both blocks | 2,000 | 4,219 | | | |
| blocks | 600 a corner | 825 | 801 | 841 | 818 |
| lane, with the model's block runs | 400, then 1.5 a bit | 842 | 793 | 812 | 829 |
| lane16 | 850 | 790 | | | |
| logic bench and reset test | 300 | 251 | | | |
| ring configuration, four corners | 400 | 127 | | | |
| faults, each rerunning its row | 1,000 together | 878 | | | |

The faults' figure is the delay line fault's blocks bench at ss_cold (657 CPU s) and the logic fault's logic bench (220), with the ladder fault's four ladder runs of 2 to 3 s beside them. The offset and ladder benches are decks that signoff runs itself, so no process of the project's counts their CPU, and signoff/apulse.toml's CPU time outside the bench processes covers them and signoff's own work. ngspice's analysis time of the offset bench's 30 samples, read off the wall clock of a machine that the other benches shared, added to 1,765 s, against 1,063 s with the first slicer and a crossing without its replica.

The benches share no results: each runs every deck whose figures it reads, and nothing keeps state outside build/. The machine's ngspice runs at once are the fewer of its cores and its free memory at 1.9 GB a run, under slots in build/slots; a bench runs a quarter of them, and signoff starts four runs a core within its free memory at 0.9 GB a run (apulse/machine.py). On this run that gave 8 ngspice runs and 27 signoff runs at once.

The ring is drawn and signed off on its own (signoff/ring.toml, doc/ring_layout.md): no DRC error in the kit's KLayout deck or in Magic, an LVS match of 198 devices and 17 ports on the merged extraction through the ring cell's extracted key, 6233.2 um2, and 818.6 fF of extracted wiring. The layout fault, a tap's output driven from the core node of its own number, fails LVS.

The other three faults are patches in tests/faults/ that signoff applies to a copy, each held to one short row. Their patched figures come from signoff's fault check in the same CI run, and the clean figures from its benches.

| Fault | Slip | Row | Source | Clean | Patched |
|---|---|---|---|---|---|
| scan_return_wraps | at the end of a scan the slice steps its pair upward to the trained pair whichever side it lies on, so a scan that ends at pair 7 wraps to pair 0 | logic_bench | logic | 0 failed checks | 6 failed checks |
| ladder_rank_swapped | the ladder's code bit 2 rank takes its select and complement the wrong way round, so the ladder is not monotonic | ladder_monotonic (mV) | schematic | 2.95 to 3.47 | -24.29 to -20.67 at every corner |
| delay_code_bits_swapped | the delay line path takes code bits 4 and 5 in the wrong order, so bit 4 switches 64 load gates and bit 5 switches 32 | margin_left_slow (UI), at ss_cold | model | 0.380 | 0.084 in the fault check of the CI run of c53ff67, which named margin_right_slow (0.739) and so missed it |

## Logic flow

`make flow` (bench flow, `python3 -m apulse.flow`) hardens the logic as two blocks and takes each through the stock OpenROAD flow in $FLOW_HOME on sky130hd with flow/config.mk, where APULSE_BLOCK chooses the block. The receive slice (rtl/receive_slice.sv, constraints in flow/receive_slice.sdc) is one bit's gearbox, word buffer, aligner, checker and trainer with its own codes and the scan's override, placed once beside each bit's analog slice, whose code pins it drives. The control block (rtl/link_control.sv, flow/link_control.sdc) is the rest: transmit for the sixteen pins, the sequencer, the margin scan and the registers, which reach the slices over a register bus, a read chain and a scan bus (doc/logic.md, section Blocks). link_logic is the control block with sixteen slices. The flow uses Yosys with read_slang, the slow library at 1.6 V and -40 °C and the fast one at 1.95 V and -40 °C, a 5 % derate, the word clock at 78.125 MHz, each bit's divided clocks at 156.25 MHz and the transmit clocks at 156.25 and 78.125 MHz.

Port delays count from the mean register clock arrival of the port's clock. The word-clock ports between the blocks take theirs from the other block's reported times, held in flow/port_delays.tcl, which `python3 -m apulse.flow --budgets RUN` generates from a run's reports: an input's delay is the other block's output arrival, and an output's is the period less the other block's input need. The other ports keep 20 % of their clock's period outside. The bench reads link_logic's 834 links between the blocks with Yosys and folds each link's slack, the period less the sender's arrival and the receiver's need from the same run, into the setup and hold figures, so both halves of every link must fit one period. The wires between the blocks at the top are not built.

The bench runs both blocks at once, each on half of the cores in its own folder. After each flow, flow/report.tcl loads one corner's library at a time with the routed database and its extracted parasitics and writes the worst setup and hold slack, every word-clock port's arrivals and needs, the antenna nets, the logic cells and their area. The bench adds each block's DRC violations (5_route_drc.rpt) to its antenna nets. It prints violations summed over both blocks, the worse of the blocks' and links' setup_slow_ns, hold_slow_ns, setup_fast_ns and hold_fast_ns, the links' own slacks, each block's figures under slice_ and control_ with its ports, minutes and CPU seconds, and cpu_s for both, failing on a missing report or a line it cannot read.

| Block | Ports | Logic cells | Logic area (um2) | Core (um2) | Minutes | CPU s | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Violations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| receive slice | 137 | 4,154 | 44,916 | 87,294 | 20.6 | 1,842 | 0.681 | 0.175 | 2.655 | 0.164 | 0 |
| control block | 1,263 | 7,396 | 82,781 | 156,750 | 22.5 | 2,369 | 1.323 | 0.087 | 3.562 | 0.114 | 0 |
| links between them | 834 links | | | | | | 2.013 | 1.333 | 5.070 | 0.407 | |

These figures come from the flow bench in the CI run of commit 13b0a02, from the routed layouts with their extracted parasitics, with both flows on four threads each while the other benches shared the machine. The slice's trainer gained the lock's moves of the edges step and registered the search's middle and end test (doc/failures/flow.md), which took its slow setup from 0.293 to 0.681 ns. Every row of the flow is met, setup_slow among them. The control block's 1,263 ports, 1,825 before its slices took their codes, fit round a core at 40 % utilisation (53 % of it in logic cells), against 15 % before. The two blocks took 4,219 CPU s in the CI run and 3,545 at best, on commit 96e9c4e, against the 2,000 of the plan's CPU table, a figure that three recorded attempts have not reached (doc/failures/flow.md, section The CPU row after three attempts), so it stands in signoff/pending.

## Stretch rate

The bench lane16 (`python3 -m apulse.bench lane16`) runs the same transistor lane at 1.6 Gb/s, a unit interval of 625 ps with an 800 MHz forwarded clock and transmit bench clocks of 800, 400 and 200 MHz (benches/lane16_sources.spice). Its model takes the pulses, the clock pad delay, the ring's lag flags and tap steps, the clock receiver's duty and the clock path's pair latencies from the pulse, ring_lag, clk_rx and drift decks run at that clock. The delay curve, the aperture and the ladder's levels come from their decks as at 1.25 Gb/s, as delays of single edges and static levels. The logic trains on that model with its word clock at 100 MHz. The lag flag reads 0 in every band at tt, so training keeps band 3, whose free half period of 757 ps in the ring_lag deck lies above the clock's 625 ps, and the ring then steps 191 ps between taps and 53 ps across a reset (from `signoff sim signoff/apulse.toml lane16 --corner tt` on commit b7cf550). In the CI run of commit 13b0a02 the twin bit trained to band 3, pair 1, delay 28 and references 17 and 17.

| Row | Limit | Source | tt |
|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s | 0, stretch | transistors | 0 |
| bits compared at 1.6 Gb/s | at least 254, stretch | transistors | 271 |
| eye height at the slicer input (mV) | | transistors | 155.5 |
| sampling edge from the eye centre (ps) | | transistors | 10.5 |
| energy per bit, slice and whole clock path (pJ) | | transistors | 10.78 |
| model eye height at the trained point (mV) | | model | 157.4 |
| model against transistor eye height (%) | | model and transistors | 1.22 |

These figures come from the CI run of commit 13b0a02, which met both stretch rows on the schematic lane with the ring extracted from its layout. Its bench took 790 CPU s, and its lane deck 1.68 CPU s a bit. The lane deck's breakpoint-free sources and looser Newton tolerances together moved its eye from 157.8 to 156.4 mV at the same codes in a run outside CI (doc/failures/lane.md), and no finer run was made to tell which is closer. As at 1.25 Gb/s, 0 errors in 271 bits proves no error rate.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock flow in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, and Python 3 with NumPy, SciPy, Matplotlib, cocotb and pytest. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending with its reason. signoff/ring.toml ends SIGNOFF PASS. signoff/apulse.toml ends SIGNOFF OPEN, since the project's row ladder_centring, the twin's trained references within 7 mV of the ladder's middle, is missed at ss_cold and ss_hot and stands in signoff/pending with its figures after three recorded attempts (doc/failures/receive.md). signoff/pending, which CI prints, also holds the plan's CPU and time budgets that CI misses (rows under budget:), which signoff does not judge.

## Commands

A fresh machine is set up and checked with two commands from the project's root. Each installs the Python packages it needs first.

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | runs the block decks the model reads, trains the logic on the model and runs the whole transistor lane with the twin bit's codes, then prints errors, bits, eye height, centring, energy and the agreement with the model |
| `make test` | checks the generated sources and runs the tests (pytest) |

`make layout` draws the ring into build/gds/ring.gds (doc/ring_layout.md), and `make build` does so too. `make extract` extracts the drawn ring into build/extracted/ring.spice with `signoff extract` and writes its copy with parallel devices merged to build/extracted/ring_merged.spice (`python3 -m apulse.merge`), and every local run of a deck that holds the ring reads that copy, as signoff's runs do. `make delay-settled CORNER=tt` compares the delay curve of the one-transient deck with a settled reference. `make blocks CORNER=tt` runs every block deck, the model and the logic on it at one corner. `make logic` runs the logic bench and the reset test, `make rtl` synthesises the logic and prints its cell count, `make flow` takes it through the stock OpenROAD flow into build/flow and prints the flow's figures, `make crossed` runs every block deck at the crossed corners (doc/crossed_corners.md), `make scan CORNER=tt` trains the lane's twin bit on the corner's model as `make lane` does and then runs a short transistor lane of 72 bits at each point of a grid of delay and even reference codes at the trained pair, writing the error counts to doc/scan/tt.csv, `make plots-datasheet` draws the datasheet's plots into doc/plots from the scans at tt and ss_cold and from `make logic`, and `make signoff` runs `signoff run` on signoff/apulse.toml and on signoff/ring.toml, the ring's own configuration. CI runs .ci/run, which installs what it uses, runs the tests and then `signoff run` on each configuration in signoff/, and prints each bench's CPU seconds by corner, the faults', the ring configuration's and the total, and its own wall time.
