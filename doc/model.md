# Statistical model

The model is a NumPy package (model/) with two uses. It emulates each bit of the link for the training logic, deciding the even and odd slicers' bits for any pair, delay and reference codes. It also builds the statistical eye from the pulse responses and gives the timing margin at 1e-12 on each side of the trained point, the margin with the clock path's supply drift, and the noise-free eye height that is compared with the transistor lane. Every figure it gives is an estimate from the model under the jitter and noise stated below, and is printed with them.

## Parameters

One parameter set describes one corner. `Parameters.from_bench(figures, pulses, delay_rise_ps)` builds it from the block figures of that corner, the pulse deck's arrays (seconds and volts, as ngspice writes them) and the delay line's rising curve. A missing or non-finite figure, a pulse record that ends before the pulse settles, pulses in other units or a curve without 64 codes raises `ParameterError` naming the input.

| Field | Block run | Figure |
|---|---|---|
| victim, first and second neighbour, short route pulses | pulse deck | `read_pulses` arrays |
| steady-zero pad level, clock pad delay | pulse deck | `pulse_low_mv`, `clock_pad_ps` |
| clock path latency at pair 0, code 0 | drift deck | `path_latency_ps` |
| latency of cke and cko at each of the eight pairs, code 0 | drift deck, run before training | `path_latency_even_p0_ps` to `path_latency_odd_p7_ps` |
| tap step, step across a reset, lag flag per band | ring_lag deck | `ring_step_ps`, `ring_reset_step_ps`, `ring_lag_b0` to `ring_lag_b3` |
| delay of each of the 64 codes | delay_line deck | rising column of the delay curve |
| received clock duty error | clk_rx deck | `clk_rx_duty_ps` |
| slicer aperture | rx_slicer deck | `slicer_aperture_ps` |
| ladder code 0 level and step | rx_ladder deck | `ladder_low_mv`, (`ladder_high_mv` less `ladder_low_mv`) / 31 |
| sampling-edge drift over the supply range (optional) | drift deck | `clock_drift_ps` |

The model assumes random jitter of 2 ps rms in the clock path and 1 ps rms in the transmitter, taken as independent and applied together (2.24 ps rms) to the sampling instant, and 1 mV rms of noise at the slicer input. These are the budget's figures, not measurements.

Where the pair latencies are given, each pair's sampling instants are the measured ones, unwrapped from pair 0 upward so that every pair step moves the edge later, and the odd instant is the next odd edge after the even one. Without them the ring's mean tap step, the step across a reset and the duty error place the pairs, which is how `Parameters.nominal()` does it. The benches always give them, because the phase select's delay from a tap to its output was found to depend on the pair (doc/failures/phase_sel.md).

`Parameters.nominal()` is a set of design values with no process corner, for the logic bench. `apulse.bench.run_parameters(folder)` builds a corner's set again from a finished blocks or lane run folder without simulating, and `python3 -m apulse.parameter_set FOLDER FILE` writes it to a small JSON file that says it is generated and by what, with every second point of the pulse deck's 2 ps record. `apulse.parameter_set.load(FILE)` reads it back, and a missing, garbled or incomplete file raises `ParameterError`. Against the whole record, the tt set from such a file moved the crossing by 0.03 ps and 0.01 mV and the eye centre by 0.01 ps.

| Quantity | Nominal value |
|---|---|
| received steady one | 150 mV, pulse low level 0 mV |
| route | 5 mm at 7 ohm/mm dc, 0.4 nH/mm, 0.16 pF/mm, loss tangent 0.01, a skin term that makes 3 dB at 625 MHz in 50 ohm |
| pads | 150 fF at each end, 50 ohm driver and termination |
| driver | 60 ps linear edges, centred 60 ps after the input crossing |
| far-end crosstalk | derivative of the through response, -26 dB under the dc level at 625 MHz, the same from both neighbours |
| short route | the same line, shortened to lose 1 dB |
| clock pad delay | the forwarded clock through the victim's route, 116 ps |
| latency, pair 0 and code 0 | 1,000 ps |
| taps | 200 ps steps, 200 ps across a reset, duty error 0 |
| delay line | 1,000 ps at code 0, 16 ps a code, 1,008 ps from code 0 to 63 |
| aperture | 0 ps |
| ladder | 3 mV steps, codes 15 and 16 at 73.5 and 76.5 mV |
| free half period of bands 0 to 3 | 1,060, 940, 830 and 740 ps, so lag reads 1 in band 3 only |

The nominal line is the longer delay line at its design step, so that both edges of one eye lie under one pair. The nominal eye is 755 ps wide at the crossing level and the longest pair step 200 ps, so the line must span 955 ps and a little more for the counted ends. At 15 ps a code (945 ps) the logic bench's link case left bits 4 and 11 without a pair that held both edges of their eyes, and at 16 ps every case trains. A line that spans 950 ps at its shortest corner spans more at tt.

## Sampling instants

The even slicer of clock period m samples at

    T_even(m) = 1600 m + clock_pad + latency + tap(pair) + delay[code] - delay[0] + aperture + skew
    tap(k) = k step                                          for k = 0 to 3
    tap(k) = 3 step + reset_step + duty + (k - 4) step       for k = 4 to 7

on the time axis whose zero is the victim driver's input crossing at the start of bit 0. Taps 4 to 7 follow the falling reset, which comes `duty` late of half a period. The odd slicer uses tap (pair + 4) mod 8 through the same delay code, one period later when that tap comes before the pair's own. Its instant is therefore 800 ps plus the duty error after the even one for pairs 0 to 3, and 800 ps less it for pairs 4 to 7.

## Emulated bit

The slicer input is the superposition of the victim's pulses for the sent stream and both neighbours' crosstalk, each neighbour sending the victim's own stream 42 and 85 bits ahead, as in the lane:

    v(T) = sum_n sent[n] p(T - n UI) + sum_n sent[n + 42] x1(T - n UI) + sum_n sent[n + 85] x3(T - n UI)

All voltages are above the pad's steady-zero level. A slicer decides a one when v at its jittered instant, plus Gaussian noise, is above its reference, ladder_low - pulse_low + code step, plus that half's offset. Bits before the stream are zeros, and a stream that ends before a bit the instants or the neighbours need raises an error. Each sent bit reaches the slicer through one response, its own pulse plus both neighbours' crosstalk at their shifts, kept on a 1 ps grid of phases within a UI for each of its cursors, so a call gathers the bits and the table's rows once for all its instants. Jitter and noise come from a NumPy generator seeded when the bit is made, and one call covers every requested period at once.

`centre_ps` comes from the noise-free eye over the PRBS7 pattern, the midpoint of the eye's edges at a threshold, at the crossing level unless one is given. The crossing time is the midpoint of the edges around a crossing at half the high level.

`crossing_mv(half, instant_ps)` is the level a reference trained at a sampling instant converges to under the logic's rule, at the crossing time when no instant is given. Over every bit of the PRBS7 pattern, with the stated jitter (the Gauss-Hermite sum of `error_rate`) and noise, the expected share of ones decided against a level L is F(L). Where L lies in the gap between the rising and the falling transitions F holds at 64/127, since the pattern has one more one than zeros. The count levels are where F passes 66.5/128 and 62.5/128, a sixty-fourth either side of it, and the crossing level is midway between them, less the half's offset. An offset therefore shifts a half's level by exactly its own size. For the nominal set it is 74.8 mV and stays within 0.1 mV from 30 ps before the crossing to 30 ps after it, where the median of the slicer input moves from 87.5 to 80.8 mV between 5 ps before and 5 ps after.

`error_rate` averages the probability of a wrong decision over every bit of the PRBS7 pattern with a 21-point Gauss-Hermite sum over the jitter, taking as right the bit whose eye holds the instant.

`Ring.lag` reads the ring_lag deck's flag of each band after a seeded start-up of 0 to 16 half periods, during which it reads 1. `link.bits` makes the sixteen bits, bit 0 without skew or seeded offset as the lane bit's twin, and the rest with seeded skews across a whole UI and Gaussian offsets of 25/3 mV rms, each half its own draw. That sigma is the slicer's raw offset in the budget, 25 mV at 3 sigma. An optional rail mismatch, one value for the die or one for each bit, is added to every bit's offsets, bit 0's among them. It stands for the ladder's shift against the received swing where the two ends' vddq differ, and is positive where the ladder sits high.

## Statistical eye

For a sampling phase t of bit 0 the cursor is p(t), the adjacent bits give p(t + UI) and p(t - UI), the other bits give p(t - n UI) and the neighbours give x1(t - n UI) and x3(t - n UI). The statistical eye treats every bit but bit 0 as independent and equiprobable. The distribution D of the ISI beyond the adjacent bits and of both neighbours' crosstalk is built by convolution, one contribution at a time, on a 0.05 mV grid, and the slicer noise is then convolved into it. The two adjacent bits are summed over exactly:

    BER(t, V) = 1/4 sum over b(-1), b(+1) of [ 1/2 P(D < V - p(t) - a) + 1/2 P(D > V - a) ]
    a = b(-1) p(t + UI) + b(+1) p(t - UI)

The random jitter is applied to the phase by summing the BER of 1 ps cells weighted by the Gaussian's probability in each cell. The bathtub is this BER across the eye at the trained threshold. The margin on each side is the distance from the trained point to where the bathtub reaches 1e-12, in UI, and the drift margin is the smaller of the two with the point moved by `clock_drift_ps`.

Random data makes a transition at a given edge one bit in two, so an ideal eye with jitter of rms sigma keeps half a UI less Q^-1(2e-12) sigma = 6.93 sigma on each side, 0.1 sigma more than the 7.03 sigma of a transition at every edge. Placing a contribution between two grid levels keeps its mean and adds at most a variance of 1/8 of the grid step squared, 0.04 mV² over the 132 contributions of the nominal set against 1 mV² of noise, so the eye is slightly pessimistic.

The eye height compared with the lane, `eye_model_mv`, is the least one less the greatest zero at the sampling instants over every bit of the PRBS7 pattern with both neighbours, the worse half when both instants are given, as the lane bench measures it. `eye_worst_mv` is the peak-distortion height, the cursor less the magnitude of every other contribution.

## Results

`python3 -m model` prints the nominal set's figures at the true eye centre and the crossing level, where training should place bit 0. The figures below come from that run of the model. No corner's figures from the model are recorded here.

| Figure (model, nominal set) | Value |
|---|---|
| eye centre within a UI | 514.3 ps |
| crossing level | 74.8 mV |
| margin before and after the point at 1e-12 | 0.453 UI, 0.453 UI |
| eye height over PRBS7 with both neighbours | 142.5 mV |
| peak-distortion eye height | 141.6 mV |

One emulated call for 4 to 12 clock periods of one bit took about 0.055 ms, against 0.1 ms for the earlier separate tables of the victim's pulses and the crosstalk timed beside it, one `error_rate` point about 0.3 ms, and the statistical eye of the nominal set 2 to 3 s, on this machine under load from other runs. The test of the emulation's cost counts the functions one call makes, which does not grow with the number of periods.

## Interfaces

| Call | Returns |
|---|---|
| `Parameters.from_bench(figures, pulses, delay_rise_ps)`, `Parameters.nominal()` | a parameter set |
| `link.Bit(parameters, skew_ps=0.0, offset_mv=(0.0, 0.0), seed=0)` | one emulated bit |
| `Bit.instants_ps(pair, code)` | even and odd instants of period 0, in ps |
| `Bit.sample(sent, first_period, periods, pair, code, reference_even, reference_odd)` | uint8 decisions (periods, 2), even then odd |
| `Bit.error_rate(pair, code, reference, half)` | probability of a wrong decision |
| `Bit.centre_ps(reference_mv=None)`, `Bit.crossing_mv(half, instant_ps=None)` | eye centre within a UI, level a half's reference trained at an instant converges to |
| `link.Ring(parameters, seed).lag(band, ns_since_start)` | 0 or 1 |
| `link.bits(parameters, seed, count=16, rail_mv=0.0)` | the link's bits |
| `apulse.parameter_set.load(path)` | a parameter set from a generated file |
| `eye.margins(parameters, point_ps, threshold_mv, ber=1e-12)` | (left, right) in UI |
| `eye.drift_margin(parameters, point_ps, threshold_mv, drift_ps=None)` | worse side in UI |
| `eye.eye_height_mv(parameters, point_ps, odd_point_ps=None)`, `eye.worst_eye_mv(parameters, point_ps)` | mV |
| `eye.bathtub(parameters, threshold_mv)`, `eye.statistical_eye(parameters, levels_mv)` | phases and BER |
| `eye.estimates(...)`, `eye.report(parameters, found)` | the figures, and lines that state the assumptions |

The tests (tests/test_model_parameters.py, tests/test_model_link.py, tests/test_model_eye.py) check each of these on pulses with known answers.
