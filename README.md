# apulse

apulse is the transmit and receive slice of one data bit and its forwarded half-rate clock for a 16-bit die-to-die link between chiplets on a silicon interposer. It runs at 1.25 Gb/s per pin on SKY130 at 1.8 V, with a 0.45 V driver rail. Every block is a hand-written SPICE netlist on the kit's devices, simulated in ngspice 45.

The transmitter serialises 8 bits at 156.25 MHz through a tree of seven latch-and-mux cells into a 50 ohm N-over-N driver on the 0.45 V rail, and a replica of the last mux and driver sends the 625 MHz clock. The receiver terminates the line to ground in poly, and two PMOS-input StrongARM slicers take the even and odd bits against references from their own ladders. Their decisions go through a 1:4 demux on each half. The sampling clocks come from a four-stage ring that each forwarded-clock edge resets, so its eight taps divide every half period into four steps that follow the clock rather than the corner. A phase select picks a pair of taps (k and k+4) and a switched-load delay line places that pair inside the eye.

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
                  +-> [rx_div8] -> word clock                                       |               |
                  +-> [phase_sel] sel -> [delay_line] code ------------------------+---------------+
```

## Results

Every figure below comes from one CI run of `signoff run signoff/apulse.toml` (SIGNOFF OPEN, 2,779 s of CI on 8 cores), simulated on the schematics with junction areas and estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from the model, which is not built. The lane figures come from about 290 ns (360 bits) of PRBS7 through the whole transistor lane with both neighbours switching. ngspice's devices are silent in transient, so 0 errors in 280 bits proves no error rate.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PRBS7 errors, lane | 0 | 0 | 0 | 0 | 0 |
| bits compared, lane | at least 254 | 280 | 280 | 279 | 280 |
| eye height at the slicer input (mV) | at least 70 at ss | 158.3 | 154.1 | 152.6 | 162.2 |
| sampling edge from the eye centre (ps) | at most 80 | 4.3 | 14.5 | 7.9 | 6.1 |
| energy per bit, slice and whole clock path (pJ) | at most 30 at tt | 9.33 | 8.06 | 8.28 | 11.34 |
| channel insertion loss at 625 MHz (dB) | at least 3.0 | 3.12 | 3.12 | 3.12 | 3.12 |
| far-end coupling at 625 MHz, weaker neighbour (dB) | at least -26.0 | -25.86 | -25.86 | -25.86 | -25.86 |
| pad and ESD capacitance (fF) | at least 150 | 168.4 | 176.9 | 188.9 | 158.1 |
| delay line, smallest step (ps) | at least 0.1 | 8.83 | 10.65 | 12.98 | 8.06 |
| delay line, largest step (ps) | at most 25 at ss | 10.66 | 12.29 | 14.13 | 10.17 |
| delay line span (ps) | at least 400 at ff_hot, design 560 | 622.6 | 714.9 | 854.5 | 588.9 |

The eye height row asks for the ring extracted, and the ring is not drawn yet, so that row is met on the schematic only. The project's own rows, from the design review, are met at every corner too.

| Project row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| lag flag agrees with the free half period in every band | 1 | 1 | 1 | 1 | 1 |
| clock edges gained or lost over a sweep of every pair and back | 0 | 0 | 0 | 0 | 0 |
| shortest high and low pulse during pair changes (ps) | at least 400 | 743, 607 | 706, 619 | 733, 612 | 759, 604 |
| driver over rx_term, driving high and low | 0.85 to 1.15 | 0.99, 0.98 | 0.98, 0.96 | 1.03, 1.00 | 1.02, 1.05 |
| received clock duty error (ps) | within 15 | -3.4 | -11.8 | 3.5 | -2.5 |
| least free half period of the kept band over the supply range (ps) | at least 800 | 813.4 | 813.8 | 805.8 | 841.6 |
| serialiser errors, 128 bits | 0 | 0 | 0 | 0 | 0 |
| demux errors, 45 bits | 0 | 0 | 0 | 0 | 0 |

The same run gives the block figures behind them. The kept band is 2 at tt, 3 at both slow corners and 1 at ff_hot, with a tap step of 200 to 208 ps. At tt the transmitter takes 1.27 pJ per bit for data and 1.57 for the clock, the ring with its tap loads 4.60, clk_rx 0.76, the delay line 0.61, the phase select 0.16 and the receive data path 0.53 (each from its own block deck). The slicer decides 2 mV of overdrive correctly at every corner, in 421 ps at tt and 774 ps at ss_cold.

Still open, each with a row in signoff/pending: the offset bench, the statistical model and its margins and agreement, the training logic with its bench, reset test and flow, the ring's layout, the four faults and the 1.6 Gb/s lane. The lane bench took up to 45 minutes a corner in that run, so CI takes about 46 minutes against an aim of 30.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3 with NumPy, SciPy, Matplotlib and pytest. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending with its reason.

## Commands

A fresh machine is set up and checked with these commands, from the project's root:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt` | installs the Python packages the benches and tests import |
| `make lane CORNER=tt` | runs the whole transistor lane at typical and prints errors, bits, eye height, centring and energy |
| `make test` | checks the generated sources and runs the tests (pytest) |

`make blocks CORNER=tt` runs every block deck at a corner, `make codes CORNER=tt` repeats the sweep that chose the lane's codes, and `make signoff` runs `signoff run signoff/apulse.toml`. CI runs .ci/run, which installs what it uses, runs the tests and then `signoff run` on each configuration in signoff/.

## Codes of the lane

Until the training logic runs on the model, the lane runs with band, pair, delay and reference codes that a sweep of lane runs chose at each corner. They are written with the runs that chose them in lane/codes.toml, and `make codes CORNER=tt` repeats the sweep.
