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

RESULTS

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
