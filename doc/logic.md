# Training logic

The logic trains all sixteen bits of the link at once on the common word clock (78.125 MHz from rx_div8). It takes each bit's demux words into a common word, aligns the words of all bits, checks the received PRBS7, and runs the training sequencer, the margin scan and the registers. The transmit side runs on the bench's 156.25 and 78.125 MHz clocks. The top is link_logic, and every module is synthesisable SystemVerilog, one module a file in rtl/.

| Module | Clock | Function |
|---|---|---|
| link_logic | all | top: the control block and sixteen receive slices |
| link_control | word, transmit | control block: transmit for sixteen pins, sequencer, scan, registers |
| receive_slice | bit's divided clocks, word | one bit's receive path, trainer and codes with the scan's override, with its own reset synchronisers |
| tx_pattern | transmit word | PRBS7 words, or marker frames while the far receiver asks for them |
| tx_serialiser | both transmit clocks | a 16-bit word to two 8-bit groups for tx_ser8, bits 7:0 first |
| rx_gearbox | bit's even and odd divided clocks | the 1:2: two demux words into one 16-bit word in sampling order, the odd group taken on the edge of the even clock that its offset picks |
| word_buffer | even divided clock in, word clock out | four-word mesochronous buffer |
| word_align | word | framing by whole bits, delay by whole words, marker detection |
| prbs7_check | word | locked PRBS7 check, self-synchronising check of each half, ones count of each half |
| bit_trainer | word | one bit's training steps and its codes |
| sequencer | word | band, steps and time-outs, word delays, status, training words |
| margin_scan | word | scan of one bit and slicer over pair, delay code and reference, its point broadcast to the slices |
| scan_override | word | one bit's applied codes, the trainer's or the scan's point, and the pair stepper |
| registers | word | address and data port |
| prbs7_word, synchroniser, reset_sync | any | PRBS7 next word, two-flop synchroniser, reset release on each clock |

`make rtl` synthesises link_logic with Yosys (read_slang, generic cells) and prints the cell count, 72,157 cells of which 11,184 are flops. The sixteen trainers take about two thirds of it (3,522 cells each, synthesised alone before the lock's moves). The section on area below gives the count at each change since 81,091 cells and 10,068 flops.

## Ports

Vectors hold one field a bit, bit b in the b-th field from the least significant end.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| reset | in | 1 | none | asserts every domain at once; each releases on its own clock |
| word_clock | in | 1 | | common word clock from rx_div8 |
| even_clock, odd_clock | in | 16 | | each bit's divided clocks from the rx_div4 of each half |
| even_data, odd_data | in | 64 | own half's clock | each half's rx_demux4 word, earliest decision in the lowest bit |
| lag | in | 1 | none | edge_gen lag flag, synchronised inside |
| band | out | 2 | word | ring band |
| pair | out | 48 | word | phase_sel select, 3 bits a bit |
| delay | out | 96 | word | delay_line code, 6 bits a bit |
| reference_even, reference_odd | out | 80 each | word | rx_ladder codes, 5 bits a bit |
| marker_request | out | 1 | word | asks the far transmitter for marker frames during the align step |
| rx_word | out | 256 | word | each bit's aligned word, first bit received in the lowest bit |
| rx_valid | out | 1 | word | training has ended |
| address, read, write, write_data | in | 8, 1, 1, 16 | word | register port |
| read_data | out | 16 | word | register addressed in the clock before |
| tx_clock | in | 1 | | 156.25 MHz |
| tx_word_clock | in | 1 | | 78.125 MHz, rising with every other rising edge of tx_clock |
| tx_marker | in | 1 | none | marker request from the far receiver, synchronised inside |
| tx_data_enable | in | 1 | transmit word | sends tx_word instead of the training pattern |
| tx_word | in | 256 | transmit word | 16 bits a pin |
| tx_data | out | 128 | tx_clock | d0 to d7 of tx_ser8, 8 bits a pin; bit k of a word leaves in slot k |

## Blocks

The logic is hardened as two blocks. Each receive slice sits beside its bit's analog slice and drives that slice's code pins (pair, delay and both references) itself, and link_logic takes them to its own pair, delay and reference outputs. The control block reaches the slices over a register bus, a scan bus and the read chain, and every link between the blocks runs from a register in one to a register in the other. The aligned word leaves the slice from a register a word after its word delay picks it, so that the control block's choice of one bit's word and its comparison with every bit's word have the word clock to themselves. Training is the same word for word with it, and every word reaches rx_word a word later. Yosys counts 1,277 port bits on the control block (45 ports) and 136 on the slice (38 ports).

| Bus | Ports | Width | Function |
|---|---|---|---|
| register | host_select | 1 a slice | selects the bit addressed by a code or reference register, for a read as for a write |
| register | host_references | 1 | 0 for the codes register, 1 for the references |
| register | host_write | 1 | a write of the selected register, given only while neither training nor a scan runs |
| register | host_data | 10 | 2:0 pair and 8:3 delay code, or 4:0 even and 9:5 odd reference |
| read chain | read_first, read_in, read_out, read_last | 10 | each slice registers its input, with its selected register's applied codes added; read_first is 0 |
| scan | scan_select | 1 a slice | the scanned bit, held from the scan's start until its return begins |
| scan | scan_half, scan_pair, scan_delay, scan_reference | 1, 3, 6, 5 | the scanned slicer (0 even, 1 odd) and the point |
| training | command, start, abort, frame_phase, buffer_restart, buffer_advance, word_delay | 3, 1, 1, 3, 1, 1 a slice, 2 a slice | the sequencer's steps and word alignment |
| training | done, failed, span_short, marker_phase, odd_offset, framing, aligned, mismatches, violations_even, violations_odd | 1, 1, 1, 3, 3, 6, 16, 5, 4, 4, each a slice | each bit's step end, whether no pair held both edges of its eye, alignment, word and counts |

The slice also takes reset, word_clock and its bit's even_clock, even_data, odd_clock and odd_data, and the control block takes every top port except those of the receive path and the codes.

## Registers

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | control | write | bit 0 starts training, bit 1 starts a scan |
| 0x00 | control | read | bit 0 training busy, 1 training ended, 2 scan running, 3 scan point ready, 4 scan ended, 7:5 step, 9:8 band |
| 0x01 | training words | read | word clocks from the start of training to its end |
| 0x02 | band | read, write | 1:0 |
| 0x03 | scan select | read, write | 3:0 bit, 4 slicer (0 even, 1 odd) |
| 0x04 | scan pairs | read, write | 2:0 first pair, 6:4 last pair (reset 0 and 7) |
| 0x05 | scan codes | read, write | 5:0 first delay code, 11:6 last (reset 0 and 63) |
| 0x06 | scan references | read, write | 4:0 first reference code, 9:5 last (reset 0 and 31) |
| 0x07 | scan steps | read, write | 5:0 delay code step, 12:8 reference step (reset 8 and 8) |
| 0x08 | scan window | read, write | 7:0 counted words a point (reset 8) |
| 0x09 | scan point | read | 2:0 pair, 8:3 delay code, 13:9 reference code, 14 slicer of the point held |
| 0x0a | scan count | read | count of the point held; reading it releases the next point |
| 0x10 + b | bit status | read | 3:0 status, 6:4 odd offset, 12:7 framing, 14:13 word delay, 15 no pair held both edges of the eye |
| 0x20 + b | bit codes | read, write | 2:0 pair, 8:3 delay code applied to the bit; a write moves the bit there, the pair one step a word, and keeps its references |
| 0x30 + b | bit references | read, write | 4:0 even, 9:5 odd reference applied to the bit; a write keeps its codes |
| 0x40 + b | bit errors | read; a write clears | locked-check errors counted while the bit is trained and not scanned, saturating |

While training or a scan runs, every write but those of the error registers is refused and leaves its register as it was, and a scan runs on the select and limits it latched at its start.

read_data gives the register addressed one clock before, except for the codes and references (0x20 to 0x3f). These come back along the read chain through the sixteen slices, and read_data holds them 18 clocks (BITS + 2) after the address is set, which must stay that long. Bit b's value arrives b clocks earlier and stays while the address does.

| Status | Meaning |
|---|---|
| 0 | idle |
| 1 to 7 | in step: 1 band, 2 align, 3 edges, 4 centre, 5 reference, 6 re-centre, 7 verify |
| 8 | trained |
| 9 to 15 | failed or timed out in step status - 8 |

A bit whose eye no pair held whole under the delay line fails the edges step with status 11 and bit 15 of its status register set. Bit 15 clears when the edges step starts.

## Receive path

Each half's demux word is taken on that half's own divided clock. The 1:2 runs on the even half's clock and interleaves the even group with the odd decisions of the same periods, even first, so every word is read in the order of the sampling instants at every pair. The halves are never swapped. Both dividers start in any of four states, so the odd group can lead the even one by zero to three slicer periods; an odd offset of 0 to 4 picks the four odd decisions that go with the even group out of the last eight.

The odd group's edge lands 0.8, 2.4, 4.0 or 5.6 ns before the even clock's rising edge, and odd offsets 1, 2, 3 and 4 read those phases in order. The 1:2 takes the odd group on the even clock's rising edge at offsets 0, 3 and 4 and on its falling edge at offsets 1 and 2, so at the offset that reads the words the group is taken 4.0 ns or more after its own edge, and the falling edge's taking reaches the rising edge 3.2 ns later. Either taking brings the group to the interleave one even period later than a single taking on the rising edge would, and the even groups wait the same period, so the words are those of a single taking. The align step's search over the odd offsets therefore also chooses the edge. The other edge of each phase comes 0.8 or 2.4 ns after the odd edge and is never used at the offset that reads the words, so the crossing's constraint is a maximum delay of 4.0 ns from the odd clock to the even one, and the taking on the falling edge meets the rising one within the even clock's half period.

The buffer writes on the even half's clock and reads on the word clock. Reading starts when the write pointer, seen through a two-flop Gray synchroniser, shows two words written, so the read follows the write by two to three words and a move of the bit's clock by less than a word never slips. All pairs and delay codes together move the bit's clock by less than 2.5 ns. The sequencer restarts the buffers during the band step, with the ring running.

Framing takes sixteen bits out of the last three raw words from bit 0 to 32. A word delay of 0 to 3 words, or an advance of one word by skipping a slot of the buffer, lines the bit up with the other fifteen. The locked check compares the framed word with a PRBS7 generator loaded from the framed stream. It passes in one eye only: an eye one UI away returns the stream shifted by a bit, which the check can also compare (shift 1 and 2) to lock on the next or the previous eye. The self-synchronising check tests each half's decisions on their own against b[n] = b[n-6] xor b[n-7], since a PRBS7 taken every other bit is PRBS7 again, so it passes in every eye and counts each wrong decision up to three times.

## Training

The sequencer runs the steps below on every bit still in training. A step ends when every bit has finished it, when every bit that has not finished it has failed it, or at its time-out. A bit that has not finished then carries its status 9 to 15 and takes no further part. Every measurement first moves the pair one step a word to its target, then sets the delay and reference codes, waits 11 words and counts. In the bench 9 to 10 words pass from a code change to the first checked word that holds a decision made after it: the bench's own word to apply the codes, then the demux, 1:2, buffer, framing and check. The 11 words put the first counted word two words after the change.

| Step | Action | Words, link case | Time-out, words |
|---|---|---|---|
| band | 8 words for the ring's start-up, then from band 0 upward while lag stays 0 over 4 words after 2 settling words; the last band without lag is kept, and lag at band 0 fails every bit | 48 | fixed |
| align | marker frames; at pair 0 and code 0, each of the five odd offsets in turn for 6 words, then the next pair; a marker's first one after a zero word sets the framing, and four markers in a row, whole in the framed word and half a frame apart, confirm it; word delays from the frame phase of every bit | 108 | 640 |
| edges | the locked check is loaded where the marker was found, eight tries at most, then 3 codes later and then 24 codes later, eight tries each; after a move the lock's eye is checked at the marker's instant; a ladder of code 32 at pairs 0 to 7, a point every 5 words and 2 words counted; from the middle of the ladder's clean run, codes 0 and 63 counted 4 words each, one pair at a time toward a clean end until both err; the eye is traded for its neighbour if open past pair 0 or pair 7; left and right edges by halving under that pair, 4 counted words a point | 450 | 1,536 |
| centre | middle of the two edges under the pair that holds them, code kept between 8 and 55 | 10 | 64 |
| reference | crossing centre from the eye's right edge and the next eye's left edge in one row (or the left edge and the previous eye's right edge); at it, each slicer's codes where the ones count over 16 words passes 67/128 and 63/128, then two tests of pairs of codes around the code midway, 128 words a code | 1,077 | 1,536 |
| re-centre | both edges again within 8 codes of the old ones, with the trained references, then the centre again | 169 | 512 |
| verify | 64 words with no locked-check error, one retry; every trained bit must then return the same word as most of the others, the comparison of words, the count of matches and the choice of the best bit taking a word each | 106 | 320 |
| total | | 1,967 (25.2 us) | |

The words come from the link case of the logic bench on the nominal parameters (model, `python3 -m apulse.logic --dir build/logic2` on commit a65b85b). The slowest bit of each step sets its length. In the edges step it is a bit whose eye is open past pair 0, traded for the next one and held one pair after the middle of its new run (450 words in every case of the bench on the nominal set). The reference step takes 97 words more than with the pair step, whose search gave the next pair's edge that the crossing may need. The edges step's time-out comes from the longest path that the logic allows a bit (below, section Edges step time-out).

### Edges and centre

The ladder samples code 32 at every pair, pipelined: the pair moves on while the counts of the points before it are still on their way through the receive path. The locked eye is the run of clean ladder points. The delay line spans the widest counted eye plus the longest pair step, so at least one pair reaches both edges of the eye, its code 0 before the left edge and its code 63 after the right one. The trainer starts at the pair in the middle of the run, counts codes 0 and 63 there for 4 words each, and moves one pair toward a clean end until both ends err. Under that pair it finds the left edge by halving codes 0 to 32 and the right edge by halving codes 32 to 63, and the centre step sets the code midway between them at that pair. No pair step enters the centre, so the ring's uneven steps across and after a reset move no trained point.

A clean end at pair 0 or pair 7 means that the eye reaches past the pairs, and the eye is traded for its neighbour. An eye clean at both ends of one pair, or clean at the far end after a move toward it, is wider than the line reaches under any pair, and the bit fails the edges step with bit 15 of its status set. A move to a pair outside the clean run fails the bit too, since the counts then contradict the ladder. With the ring's lock at pair 0, the traded eye is held by one of pairs 0 to 3 when the steps are equal, so on the nominal set no bit trains at pairs 4 to 7.

The trainer and the slice's scan override move the delay code down by at most 32 codes a word. A sweep back across the whole line in one word, 1,008 ps at the nominal 16 ps a code, would bring the slicer clock's edge within 600 ps of the edge before it, which the divider may miss.

An eye one UI later or earlier returns the stream shifted by one bit, so trading the locked eye for its neighbour changes the framing by one bit and keeps the words aligned. Training therefore never needs to align again after the edges.

Four whole markers in a row can still be read at an instant near a crossing where PRBS7 errs in a few percent of its decisions or more, since the marker frames hold few of PRBS7's hardest patterns. The lock then never comes clean there. After eight tries the lock moves 3 codes (48 ps) later, which takes an instant at an eye's left edge into the eye, and after eight more 24 codes (384 ps) later, which takes one at a right edge into the next eye. A move may land in the eye after the marker's, so after a clean lock at a moved instant the trainer goes back to the marker's instant and counts 16 words there against the new lock. Where the marker's eye held the instant, its decisions differ from the lock's at no more than its error rate, and where the eye before the lock's held it, at about half the transitions less that rate. More than a quarter of the 256 decisions wrong therefore moves the framing a bit later, to the lock's eye, and the lock is loaded again at the moved instant.

### Edges step time-out

The time-out comes from the longest path that the logic allows one bit, not from a case. A measurement takes its pair steps, a word for each code step back, 13 words to apply its codes and settle, its counted words, and a word for the state that reads it. The path counts every try, move and halving that the logic lets a bit take in turn, and a run of eight clean ladder points, which no eye narrower than the pairs' reach gives.

| Part | Words | Count |
|---|---|---|
| lock | 447 | the step's start and the first load, 15; five rounds of eight tries, 8 words each (320); four moves of the lock, 13 each (52); two checks at the marker's instant, 30 each (60) |
| three ladders | 180 | each 1 to start, 7 pair steps back to pair 0, 2 to apply the code, 49 to sweep and 1 to judge the run |
| three walks | 576 | each 4 pair steps to the middle of a run of eight pairs and both ends counted there (40), then four moves of one pair, 38 each (a pair step, a code step back, both ends) |
| halving | 196 | five probes of 19 words for each edge, a code step back and 5 words to end |
| sequencer | 4 | start and end of the step |
| total | 1,403 | |

The time-out is 1,536 words, 9 % above that path and 3.4 times the slowest bit of the bench's cases. The time-outs and the band step add up to 4,656 words, 59.6 us, and the sequencer's own words between the steps to a few tens more, within the specification's 100 us.

### Reference

At the crossing centre the ones count falls from three quarters to a quarter as the reference rises through the crossing level, but slowly and in steps, because the transitions at that instant spread over tens of mV. Where the reference lies in a gap between the rising and the falling transitions the count holds at 64/127 of the decisions, since PRBS7 has one more one than zeros, and the code where it passes exactly half moves by up to 10 mV for a few ps of error in the instant. The reference is therefore trained to the middle of the levels where the count passes a sixty-fourth above and below 64/127. The model's crossing level (Bit.crossing_mv) is that middle for the expected count, and for the nominal set it moves by less than 0.1 mV from 30 ps before the crossing to 30 ps after it.

Each slicer is searched twice at 16 words a code, once over all codes for the last code with at least 67 of 128 ones, and once over the sixteen codes above it for the last with at least 63. A count of n or more passes half the time where n - 1/2 is expected, so the two codes lie below the levels where 66.5 and 62.5 are expected. The centre code goes midway between them, and the span is half their distance.

Two tests then settle the code. The first counts the pair of codes centre - 1 - span and centre + span, the second the pair centre - span and centre + 1 + span, 128 words each and summed. Each pair is symmetric about a half code, below the centre code in the first test and above it in the second, and its sum passes twice the gap's count, 1,032, when the crossing lies above that half code. Both sums count the same transitions on both sides of the crossing, so the test holds at any span that reaches them, and the 2,048 decisions of a pair put 0.4 to 0.5 mV of noise on it at the nominal set. The code goes one up when both tests pass, one down when neither does, and otherwise stays. A span that would take a pair off the ladder is cut to fit.

The step fails when the count holds at 67 at code 31 or stays under 63 at code 0, because the crossing then lies beyond the ladder. The bit says so, and the step does not wait out its time-out for it. The bit ends the step at the crossing centre with its trained references.

## Rules

- Word order: every word is read even decision first, in the order of the sampling instants, at every pair; the halves are never swapped.
- Alignment: the marker step shifts each bit by whole bits (odd offset and framing) and whole words (word delay or buffer advance) until the marker comes back in the same word cycle on every bit. An instant at a crossing reads a marker whole now and then but not four times in a row, so the step moves on from it. Marker frames are eight words: the marker 0xd48b, three zero words, the second marker 0xc36b, three zero words. Each marker starts with a one, and no marker read with a wrong odd offset comes within four bits of either.
- Pair changes: a pair changes one step at a time, at most one step a word, and never wraps from 7 to 0 or back. The scanned slice steps from its trained pair to the scan's, and at the end back through every pair to the trained one.
- Count windows: a pair or code changes only between count windows, and nothing is counted until the pipeline has passed and two further words have gone by.

## Margin scan

The scan latches its bit, slicer and limits at its start and broadcasts its point, pair, delay code, reference and slicer, with a one-hot select of the bit. The selected slice registers the point and applies its delay code and reference at once, and steps its pair one step a word from the trained pair to the point's. The scan does not know the trained pair, so it waits 7 words, the longest move, before its first point, and one word for each later change of pair. It steps the reference, then the delay code, then the pair. At each point it waits 11 words from the last change at the slice, as training does, counting a word more from its own change for the slice's register, and counts the self-synchronising violations of the selected slicer over the window, taken through a register that adds a word to each point, then holds the count until the host reads it. At the end it drops the select. The slice keeps the last point's codes, steps its pair back to the trained one one step a word, and only then gives its pins back to the trainer, and the scan reports its end 9 words after the drop, when the slice has given them back, a delay code more than 32 codes under the last point's taking one word more. The other slicer keeps its trained reference throughout, and while no scan runs the pins carry the trainer's codes directly.

## Transmit

The pattern runs on the transmit word clock. It sends PRBS7 from a register of ones (b[n] = b[n-6] xor b[n-7], as the lane's sources) and, while the far receiver asks, marker frames. The serialiser holds each word for two periods of tx_clock and sends bits 7:0 in the first, so bit k of a word leaves in slot k of tx_ser8. The training pattern is the same on every pin.

## Logic bench

`python3 -m apulse.logic` (bench logic, `make logic`) builds the logic with the bench in Icarus and runs its cases through cocotb, two at a time, around model.link on the nominal parameters, and slow_corner on the parameters of an ss_cold blocks run that tests/cases/logic/ss_cold_parameters.json holds, generated by `python3 -m apulse.parameter_set` from that run's folder. The set comes from the blocks run at ss_cold on commit df73c2a, with the twelve-stage line of 1,019.6 ps and the ring slowed for the whole supply range. Only short_line changes a set's line, cutting the nominal one to 600 ps about code 0 (apulse.logic.stretched). It prints failures (failed checks) and reset_unknowns, and writes each case's checks to cases.json and its result to a folder of its own in the run folder ($SIGNOFF_DIR, else build/logic). apulse.logic.train(parameters, folder, seed) runs the same bench on one corner's parameters for the blocks and lane benches and returns the band, the training words and each bit's codes and status.

The bench closes the loops around the model. The transmit logic's output on each pin is that bit's sent stream. At every word clock the bench reads every bit's codes and loads the periods due in the next 16 ns: their sampling instants from Bit.instants_ps for those codes, the demux flop of each decision from each divider's seeded start state, and the decisions from Bit.sample. A small Verilog model of each bit then raises each half's divided clock and demux outputs at those instants. The ring's lag flag comes from Ring.lag with its seeded start-up. A slicer clock that moves to within 600 ps of its last edge, as a change of pair from 7 to 0 would move it, loses that edge, so both dividers of that bit fall a count behind. The model's neighbours send the bit's own stream 42 and 85 bits ahead, as in the lane, so the bench delays the receive side by 100 ns, and every sent bit a decision needs is known. Every limit is a count of words.

Every case checks that training ends within 8,000 words and within the specification's 100 us, that the band is the last without lag, each bit's status, that the edges step ends within its time-out, that no bit but those a case names fails for want of a pair that holds both edges of its eye, that each trained bit's even and odd sampling instants lie within the centring budget of 80 ps of the model's eye centre (Bit.centre_ps), that each reference lies within one ladder step of its crossing level (Bit.crossing_mv at the instant of the codes the bit held at the end of the reference step, where it trained its references), that every trained bit returns the sent words in order with the same latency over 32 words, and that no pair change was other than one step and no slicer clock was lost. Every case draws its own divider start states, so alignment is tested from four sets of random states (S4).

| Case | Covers | Training words | Checks | Failed |
|---|---|---|---|---|
| link | sixteen bits with seeded skews across a UI and offsets of the slicer's sigma (model.link.bits, seed 1), ring start-up (T4), centring over skews (R3), alignment (S4); then a scan of bit 3's even slicer, set 28 mV low so that reference 0 lies under the zeros, over pairs 0 to 7, codes 0 to 48 in steps of 16 and references 0, 15 and 30, checked against Bit.error_rate (no count where the rate is under 1e-9, a count where it is over 0.2), with every other bit's words checked every cycle and the scanned bit's after (R5), and every pair change (S5) and lost slicer clock | 1,967 | 95 | 0 |
| calibration_fails | bit 5's even slicer offset by 62 mV, beyond the ladder; bit 5 must fail in the reference step and the others train | 1,967 | 84 | 0 |
| reset_straddle | the drawn ring's steps at ss_cold as pair latencies on the nominal set: the step across each reset 139 ps, 81 ps short of the 220 ps mean, the first after it 248 ps, 28 ps long, and the other two 206.5 ps; eight bits whose eye centre lies at the middle of a step across a reset, at codes 14 to 32 of pair 3 and 28 to 40 of pair 0, each of which must train on an eye that holds a step across a reset at its trained code (R8) | 1,999 | 96 | 0 |
| upper_pairs | seed 4; after training the host moves bits 1 to 6 to the pair four above their trained one at the same code, one UI later, where each slicer takes the other's decisions; each must read back its new pair and return the sent words one bit later at its former latency, the other bits' words continue, no pair change is other than one step and no clock is lost (S2) | 1,967 | 103 | 0 |
| training_reset | seed 5; reset asserted for 6 words 200 words into the edges step, then no output unknown (x or z) at any word clock after its release, the control register and every bit idle, and training again through every step from band to verify with the link case's checks; then a scan of bit 3's even slicer, set 30 mV high so that reference 30 lies above the ones, over pairs 0 to 7 at delay code 24 and references 15 and 30, into which the host writes, after the point at pair 4, bit 7's select with the odd slicer, other pairs, codes, references, steps and window, bit 7's codes and references, the band and a start of training. The scan must visit the latched points in order on the same slicer, its counts follow bit 3's error map, no pair move by more than a step, no clock be lost and no word slip, training must not start, and every register written must read back as before (U5) | 1,935 | 111 | 0 |
| lock_near_crossing | bits 8, 9 and 10 with their even instant at pair 0 and code 0, where the align step looks first, 392, 386 and 380 ps before their eye centre and bit 14 390 ps after it, in the crossing where markers can read whole while PRBS7 errs; the locks of bits 9, 10 and 14 move later, bit 14's into the next eye, where its framing must follow. The other twelve bits have that instant every 60 ps from 330 ps before their eye centre to 330 ps after it, so that the sixteen bits' edges lie all across the pairs and their paths take in the lock's moves, the trade of the locked eye and the walk to the next pair (the case of sixteen boundaries); every bit must train with the link case's checks, and the edges step must end within its time-out | 1,950 | 88 | 0 |
| slow_corner | seed 6 on the ss_cold parameter set, a rail mismatch of +11 mV on bits 0 to 7 and -11 mV on bits 8 to 15 added to the seeded offsets; every bit must train, with the link case's checks of each | 2,092 | 88 | 0 |
| short_line | seed 9 on the nominal set with its delay curve cut to 600 ps, less than its eyes are wide; every bit must fail the edges step with status 11 and bit 15 set, and training must end | 411 | 23 | 0 |

The figures come from the logic on the model, `python3 -m apulse.logic --dir build/logic2` on commit a65b85b. Every bit trained except those that must fail, bit 5 of calibration_fails in the reference step and every bit of short_line in the edges step with bit 15 set. Training ended in 1,935 to 2,092 words (24.8 to 26.8 us against 100 us allowed and the 30 us stretch), and the edges step took 450 words at most on the nominal set and 523 on the ss_cold set, against its time-out of 1,536 (slow_corner from `make logic` on commit d8f4def, the other cases on commit a65b85b). Every bit trained at one of pairs 0 to 3. On the nominal set the sampling instants lay within 10.0 ps of the eye centre over all cases, and within 9.3 ps in reset_straddle, whose steps differ by up to 109 ps. With the pair step and a step 40 ps short across the reset that case's worst was 28.6 ps. On the ss_cold set regenerated with the twelve-stage line the instants lay within 32.7 ps of the eye centre, against 80 (`make logic` on commit d8f4def, 2,092 words). On the earlier ss_cold set with its line stretched to 950 ps they lay within 34.6 ps, against 55.1 ps with the pair step and the line of 579 ps, and the error there came from the reference step, not from the centre. That step finds the crossing centre from edges counted at the mid-scale reference, which under bit 5's offsets of 22 and 26 mV, the +11 mV rail included, lies 24 and 28 mV above the crossing level. It put bit 5's crossing 23 ps early, where the model's trained level is 56 mV against 77.6 mV at the crossing, the reference trained to it, and the eye at that level is centred 29 ps later than at the crossing level (model, on the case's parameters). Across the sixteen bits the crossing instant lay 23 ps early to 17 ps late, with the sign of the offset. The 190 trained references of the nominal set lay within 2.26 mV of their crossing levels, 0.94 mV rms and 0.02 mV low on average, and the 32 of the ss_cold set within 2.23 mV, 0.92 mV rms, against steps of 3 and 2.95 mV. Every trained bit returned the sent words in order, all sixteen with the same latency, and the six bits moved in upper_pairs returned them one bit later at their former latency. The link case's 96 scan counts agreed with the model's error map, 36 of them non-zero, and no word slipped. In training_reset the reset moved the pairs of eight bits to 0 in one word, as a reset does on the chip, and after its release 3,288 word clocks passed with no output unknown.

The logic of the commit before 8b596d1 failed upper_pairs' bit 15 and lock_near_crossing's bits 9, 10 and 14 in the edges step on the same cases. In an earlier run, a copy of the logic of c8cb9ca whose running scan took the written select and limits, as the logic before it did, failed 9 of training_reset's checks: bit 7's words slipped, the scanned slicer changed in the middle of the scan, the counts left the error map and every scan register read back changed. Its pair check passed, since the slice's stepper already holds every move to one step.

Training is the same word for word as before the slices took their codes. With the logic of the commit before c8cb9ca and of c8cb9ca, apulse.logic.train gave the same band, training words and codes and status of every bit on Parameters.nominal() with seeds 1 and 2 and on the parameters of the tt, ss_cold, ss_hot and ff_hot block runs of one CI run, and the four cases above training_reset wrote the same trace, every bit's codes at every training word.

The bench sets its word and transmit clocks from the model's unit interval, 12.8 ns a word at 1.25 Gb/s and 10 ns at the stretch rate of 1.6 Gb/s, and writes every training word's step, band and every bit's codes to trace.json beside each case's result.json.

The reset test is a separate Icarus run with a bench of its own. It runs every clock at its own phase with random demux words, holds reset for 20 words, starts training, reads every register, sends user words, starts a scan and runs about 3,500 words, and counts the word and transmit clocks after reset at which any output is unknown: reset_unknowns = 0 in the same run. The whole bench took 274.6 CPU s in that run by its own count, with two Icarus runs at a time, against 300 CPU s in the architecture's CPU table. An earlier run of the same logic with the sixteen spread bits as a case of their own, with a Yosys run on the machine, took 376.6 CPU s, and short_line takes about 27 CPU s with the build and the reset test. In a profile of the link case Icarus took about half of the CPU time and Python with the model most of the rest.

## Area

The counts come from `make rtl` on each commit's rtl/. Each change from the third to the fifth left the logic bench's results the same to the last code and word. The sixth moved some trained codes by one code and added 8 words to training, and the seventh left training the same to the last word. The eighth trains bits whose lock failed where the marker was read, which failed before, and the same `make rtl` run on the seventh's rtl/ gave its 83,895 cells and 11,216 flops again. The ninth left every case of the logic bench and the training on the four corners' blocks runs of 8b596d1 the same to the last word. The tenth centres every bit under one pair and changes every trained code, and the logic bench's figures above are its own.

| Logic | Cells | Flops |
|---|---|---|
| reference trained midway between two searched codes | 81,091 | 10,068 |
| fine tests of the reference, four whole markers to align, a step ended when its unfinished bits have failed | 86,684 | 10,164 |
| one flag for any locked-check error instead of an 11-bit sum, flags for the search ends that moved, the centre from the rows' parity instead of two products with the pair step | 82,287 | 9,748 |
| framing over the reached framings 14 to 32, the eye's span by shift and add, the pair step with one subtraction, the search's probe read from the code measured | 77,294 | 9,444 |
| the ladder's settle counted only to where sampling starts, the count comparisons shared, the bits marked in verify with the comparisons that found the majority word | 76,006 | 9,412 |
| the deep word-clock steps registered for the slow corner, the odd group taken on the even clock's edge that its offset picks | 83,037 | 10,425 |
| each slice's codes, scan override and pair stepper in the slice, the read chain, the scan's settings latched | 83,638 | 10,960 |
| the aligned word registered at the slice's port | 83,895 | 11,216 |
| the lock moved later where the marker was read near a crossing, and its eye checked at the marker's instant | 86,251 | 11,456 |
| the search's middle and end test taken from its registered ends | 81,197 | 11,344 |
| both edges under one pair in place of the pair step, the delay code stepped back at most 32 codes a word, a status bit for an eye no pair holds | 72,157 | 11,184 |

The flow bench (`make flow` on commit a65b85b, routed layouts with their extracted parasitics, both blocks on four threads each) met its rows on that logic with no violations. The slice's slow setup slack was 0.311 ns and the control block's 0.276 ns, against 0.681 and 1.323 ns in the CI run of 13b0a02, and the hold slacks 0.173 and 0.132 ns. The worst paths lie in logic that this change left alone, the fine pair of the reference step in the slice and the scan's next code in the control block. The slice has 138 ports in the flow's count and the control block 1,279, and the two took 3,047 CPU s.

The logic's short tests check the generator against the project's PRBS7, the marker frames and the serialiser's bit order, the checkers on a planted error and on the neighbouring eyes, that exactly one odd offset reads the word in sampling order for every pair of divider start states, that the reset bench catches a flop without reset, and that a missing or garbled result fails.
