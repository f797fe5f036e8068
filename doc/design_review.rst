Design review
=============

The plan was reviewed twice before the circuits were built, by reading and arithmetic only. The first review (R1 to R10) gave the fixes that the architecture carries. The second review (S1 to S5) worked five more cases through the plan. A review of the first lane (T1 to T5) read the landed cells, levels, benches and measurement code and ran two decks. A review of the trained lane, the drawn ring and the flow found U1 to U11, and a review of the plan as changed for them found V1 to V5. U1 and V3, on the receive side's offsets, U2 to U4, V1, V2 and V5, on the clock path over the supply range, U5 and U6, on the logic and its partition, and U7 to U11 and V4, on the cost of the simulations, are entered below. F1 to F3 are not review findings: they are failures of the logic's first run through the stock flow, which changed how the logic is hardened, and are kept here with the runs that cover their fixes. This table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run or test that covers it. A finding marked pending is covered by a part that is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lag flag compared three stage delays with the reset interval, so it read 1 below a free half period of 1,000 ps and the band step found no band.
     - rows 1, 3, 8
     - The flag samples a dummy copy of the first stage, driven by the last stage, at the leading edge of each reset, so it reads 1 exactly below 800 ps.
     - The ring_lag deck of the blocks bench reads the flag in every band at every corner and prints ring_lag_ok, held by the project's row lag_flag.
   * - R2
     - A reference trained on the eye's left edge kept the slicer's offset, leaving 17 to 20 mV against 12 mV.
     - row 5
     - Train at the crossing centre, where the ones count falls from 75 % to 25 % at the crossing level.
     - The offset bench trains the reference by the same rule over 30 fixed-seed mismatch samples at tt, held by the row offset_trimmed. The logic bench trains sixteen slicers with seeded Gaussian offsets of 25/3 mV rms and checks each reference against its crossing level.
   * - R3
     - Four pairs and a 400 ps line could not hold both edges of one eye at ff_hot for 45 % of latencies.
     - rows 1, 3
     - Eight pairs (k, k+4 mod 8) and a 3-bit select.
     - The logic bench's link case trains sixteen bits with skews spread over a whole UI and checks each trained point against the model's eye centre.
   * - R4
     - Codes trained on a bit with seeded skew and offset would be handed to a lane that has neither.
     - row 3
     - The model's twin of the lane bit has no seeded skew or offset.
     - The blocks and lane benches take bit 0 of the logic trained on the model, which has no seeded skew or offset, and print its codes (twin_pair, twin_delay, twin_reference_even, twin_reference_odd) beside the lane's centring.
   * - R5
     - A two-word asynchronous FIFO loses about half the words.
     - training, rows 1, 3, 8
     - A four-word mesochronous buffer with pointers set two apart once the clocks run.
     - The logic bench checks that every bit returns the sent words in order across every pair and code move of training and of the scan.
   * - R6
     - A pair change registered on the word clock could leave a 120 to 140 ps runt pulse that clocks the slicers and the divider once more.
     - row 3
     - phase_sel changes an enable only while its tap is low, and pairs change one step at a time.
     - The phase_sel deck steps the pair through every one-step change and back at every corner, held by the rows pair_change_edges, pair_change_high and pair_change_low.
   * - R7
     - At a 400 ps span adjacent pairs did not always share an edge at ff_hot.
     - rows 3, 8
     - Design span of at least 560 ps at ff_hot, with the limit kept at 400.
     - The delay_line deck measures all 64 codes at every corner, held by the row delay_span_design at ff_hot.
   * - R8
     - The step across a reset differs from the others, so one codes-per-step figure misplaces an eye that straddles a reset.
     - row 3
     - Band window narrowed to 800 to 860 ps, with 30 ps of the centring budget for it.
     - The ring_lag deck prints the mean tap step and the step across the reset, the logic bench's reset_straddle case centres an eye across a reset with a reset step 40 ps short, and the lane's centring row holds the result at every corner.
   * - R9
     - A driver of 50 ohm within 15 % cannot hold at ss_hot, where the poly is 21 % high.
     - cosmetic
     - The driver is held within 15 % of rx_term at each corner, since the swing depends on their ratio.
     - The tx_driver deck loads the driver with rx_term at the same corner, held by the rows driver_ratio_high and driver_ratio_low.
   * - R10
     - The CPU table left out the lane's repeat of the blocks, lane16 and the faults.
     - cosmetic
     - The table was recounted in CPU minutes.
     - .ci/run prints the CPU seconds of all benches together and the time that CI took.
   * - S1
     - The band is kept at one supply, and the supply may then move within 5 %. At ss_cold the first ring's kept band moved by about 10 % across the supply range, so a band kept at the low end of the supply ran under 800 ps at the high end, where a reset no longer advances the ring.
     - rows 1, 3
     - The ring takes a current that rises with vdd out of its reference before the mirror. After the ring deck was made to measure once the starved stages settle, the first sink left 798.4 ps at ss_hot, and a stronger sink now holds the kept band at 813 to 857 ps across the supply range at every corner (doc/failures/ring.md).
     - The ring deck picks the band at each supply extreme and runs it at the other, held by the project's row supply_drift at every corner.
   * - S2
     - Swapping the halves when sel[2] is set puts the bits of pairs 4 to 7 out of order, since both slicer clocks and the dividers move together.
     - rows 1, 8
     - No swap. Each half's divider runs from its own slicer clock, and the word is read in the order of the sampling instants.
     - The logic bench's upper_pairs case trains at pairs 4 to 7 and checks the word order.
   * - S3
     - The shared ring was sized for one bit's load, while each tap drives the phase select of sixteen bits and the wire across them.
     - rows 1, 6
     - Tap buffers in the ring. The lane loads each tap with fifteen more phase select inputs and 200 fF of wire, and counts their energy.
     - The lane bench, held by the rows prbs_tt and energy.
   * - S4
     - Dividers without reset start in any state, so bits can return words rotated against the transmitter and against each other, and a self-synchronising PRBS check cannot see it.
     - function
     - A marker step in training that shifts each bit by whole bits and words until all sixteen agree.
     - The logic bench starts every divider in a seeded random state and checks that all sixteen bits return the sent word in the same cycle.
   * - S5
     - A jump from pair 7 to pair 0 skips a clock edge, so scans lose clocks and overrun the word buffer.
     - function
     - Pairs change one step at a time and a scan returns through every pair, never wrapping.
     - The phase_sel deck shows a sweep of every pair and back with no edge lost or gained, and the logic bench fails on any pair change other than one step. The logic fault scan_return_wraps, a scan that returns to its trained pair by stepping upward from pair 7 through pair 0, fails two checks of the logic bench.
   * - T1
     - The lane deck cost 7.5 to 9.6 CPU s a bit against about 1, and a clean-clone CI run failed when the project's runner cut every lane corner at 50 wall-clock minutes.
     - CI
     - The runner keeps no wall-clock limit, so signoff's bench minutes is the one time-out. The lane deck saves only what it writes, runs on the trapezoidal rule (xmu at its default, past the pad-diode stall that Gear was taken for), puts every source edge on one grid, starts clk_rx's loop and the ring near their operating point and settles for 40 ns in place of 60. The lane bench runs only the block decks that the model reads. Three recorded attempts (doc/failures/lane.md) brought whole runs to 3.0 CPU s a bit at tt and 2.4 at ss_cold on a shared machine, from 7.5 and 8.2 for the old deck on the same cells, above the 2 CPU s aimed at. The step count fell from 33,681 to 18,533 at tt with 362 bits compared in place of 280.
     - The lane bench prints lane.cpu_s_per_bit at every corner, now from the ngspice process's CPU time, and .ci/run prints the CPU seconds of all benches together (14,230 s in the run recorded in the README, where the lane printed 4.0 to 4.5 CPU s a bit on a machine that other simulations shared).
   * - T2
     - The lane's codes came from a sweep of the lane itself, moved until its own centring figure fell under 20 ps, and its sampling instant was the clock pin's crossing, before the slicer samples.
     - row 3
     - The sweep and its codes file are gone. The lane takes the codes that the logic finds on the corner's model for bit 0, the twin with no seeded skew or offset, and its sampling instant is the pin's crossing plus the slicer's aperture delay from the slicer deck (slicer_aperture_ps).
     - The lane bench at every corner, held by the rows centring, prbs and prbs_tt, with the twin's codes printed as twin_pair, twin_delay, twin_reference_even and twin_reference_odd.
   * - T3
     - The receive clock path's latency moved with its supply, uncompensated. The drift deck measured 194 ps at tt and 393 ps at ss_cold over the supply range of the clock path with the first delay line, which would leave no margin at ss_cold.
     - row 3
     - The delay line's stages are starved from a copy of the ring's reference less a copy of the ring's supply sink, so its delay follows the ring's held half period rather than the supply (doc/failures/timing.md). The drift deck runs at the trained codes after training, and the model moves the trained point by each supply's drift.
     - The blocks bench prints blocks.clock_drift_ps and blocks.drift_margin_ui at every corner, held by the project's row drift_margin at 0.1 UI. The run recorded in the README gave a drift of -77, 134, 76 and 30 ps and a drift margin of 0.33, 0.19, 0.29 and 0.40 UI at tt, ss_cold, ss_hot and ff_hot.
   * - T4
     - The ring deck started both rings locked, while a ring that starts ahead of the resets reads lag 1 for up to about 16 half periods at ff_hot band 0.
     - training
     - The model's ring reads lag 1 for a seeded start-up of up to 16 half periods, and the logic's band step waits out the start-up before it reads the flag.
     - The logic bench's cases start with the ring's start-up, held by the row logic_bench.
   * - T5
     - The README's set-up took three commands.
     - cosmetic
     - make lane and make test each install the Python packages they need first, so two commands set up and check a fresh machine.
     - The README's table of commands. .ci/run installs the same packages from requirements.txt.
   * - F1
     - The whole logic as one block, 65,651 cells after synthesis, took the stock flow more than two hours on four threads and left 71,744 routing violations after the detailed router's first pass, so CI could not end within its two hours.
     - flow rows, CI time
     - The logic is hardened as a receive slice, one bit's gearbox, buffer, aligner, checker and trainer placed beside each bit's analog slice, and a control block with the rest. Each goes through the stock flow on its own, both at once, with the port delays between them taken from the other block's reported times (U6). Their routing at the top is not built.
     - The flow bench prints each block's figures and the worse of the two, held by the rows flow_violations, setup_slow, hold_slow, setup_fast and hold_fast (doc/failures/flow.md).
   * - F2
     - At the slow library the sequencer's sixteen-way choice, the margin scan's count and the trainers' search took up to 26 ns against the 12.8 ns word clock, and the gearbox's odd group reached the even clock 800 ps after its own edge, less than a flop's clock to output and setup there.
     - setup_slow
     - The deep steps are registered, one word each. The 1:2 takes the odd group on the even clock's rising or falling edge, chosen by the odd offset that the align step finds, so the capture comes 4.0 ns or more after the odd edge, and the slice's constraints hold that crossing to 4.0 ns.
     - The logic bench (row logic_bench) for the behaviour and the training words, and the flow bench at the slow library for the timing.
   * - F3
     - The control block's 1,825 ports found no room round a core at 45 %, and global routing overflowed along the pin edges at 35 and 25 %.
     - flow_violations
     - The control block's core was set at 15 % with the stock pin spacing. With the codes in the slices (U6) it has 1,263 ports, which fit round a core at 40 %.
     - The flow bench's control block figures.
   * - U1
     - Sixteen bits were not shown to train at the slow corners. The ladder's code 16 sat at 2/9 of vddq, about 95 mV at ss_cold, above a crossing near 75 mV, the raw offset's sigma was 14.6 mV, the logic bench ran the nominal model only and the benches kept only the twin's codes.
     - rows 5, 8
     - The ladder's middle, between codes 15 and 16, sits at 0.185 of vddq with a step of vddq/140. The slicer's input pair is three times and its regenerative pairs six times as wide, and the offset bench drives its crossing at the level of a replica of the lane's driver, route and termination. The fifteen seeded bits of the model take Gaussian offsets of 25/3 mV rms, the blocks bench trains all sixteen and counts those that train, and the logic's edges step moves a lock that fails where the marker was read near a crossing (doc/failures/logic.md, section A lock where the marker was read near a crossing).
     - The project's rows trained_bits (16 at every corner) and ladder_centring (at most 7 mV) on the blocks bench, offset_raw_spread (3 sigma at most 25 mV) and offset_raw_sigma beside the locked offset_raw and offset_trimmed on the offset bench, and the logic bench's case slow_corner on a parameter set of an ss_cold blocks run with offsets of that sigma. The blocks bench on commit 8b596d1 trained 16 bits of 16 at every corner, and the offset bench on commit eb5e865 gave a raw sigma of 7.40 mV, a 3 sigma of 23.3 mV and a largest trained offset of 3.4 mV. In the clean-clone CI run of commit 13b0a02 all sixteen bits trained at every corner, slow_corner passed, the raw offset's 3 sigma was 23.3 mV and its sigma 7.40 mV, and the largest trimmed offset 3.375 mV. ladder_centring is met at tt and ff_hot (4.80 and 5.20 mV) and missed at ss_cold and ss_hot (10.34 and 13.29 mV, and 7.38 and 10.34 mV with the first slicer on commit 8b596d1), and stands in signoff/pending after three recorded attempts (doc/failures/receive.md, section Twin's references off the ladder's middle at the slow corners).
   * - U2
     - At ss_cold the kept band ran outside its window, and the taps stepped 126 to 148 ps across a reset against a mean of 220 ps and up to 248 ps after it, since a forced core edge reaches the tap buffer sooner than a starved one. Centring with one pair step put an eye that straddles a reset about 40 ps off and one that straddles the step after it about 21 ps off.
     - row 3
     - Centring uses no pair step (V2). The band's window gives way to a ceiling of 1,000 ps (V1), and the uneven steps move no trained point.
     - The logic bench's case reset_straddle on the drawn ring's steps at ss_cold (248, 206.5, 206.5 and 139 ps) with eight bits whose eye straddles a reset, whose sampling instants lay within 9.3 ps of the eye centre, against 28.6 ps with the pair step (`python3 -m apulse.logic` on commit a65b85b, model). The ring_lag deck prints the mean step and the step across a reset at every corner, 238.3 and 84.5 ps at ss_cold with the slowed ring (doc/failures/ring.md, section Lag deck figures), and the lane's centring row holds the trained point at every corner.
   * - U3
     - The ring and drift decks swept 0.95 to 1.05 of the corner's own vdd, so at the slow corners they never reached the specification's 1.89 V and at ff_hot never 1.71 V. Over 1.71 to 1.89 V at ss and -40 C the extracted ring's band 3, kept at 1.71 V, ran at 794.8 ps at 1.89 V, under the ring_drift row's 800 ps, and iref was ideal and exact in every bench.
     - rows 1, 3
     - The ring deck steps 1.71, 1.8 and 1.89 V at iref's two ends, 47.5 and 52.5 uA, keeps a band at each end of the supply as the flag would and runs it at every supply. The lag deck keeps the band with the real flag at 1.71 and at 1.89 V and runs it at the other. The drift deck holds the clock path at 1.71, 1.8 and 1.89 V and measures the latency's move from the corner's own vdd.
     - The locked row ring_drift on the ring's configuration, at least 800 ps at every corner over both supplies' ends and both iref ends, which read 845.8, 862.9, 860.7 and 882.5 ps at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/ring.toml ring` on commit ecec492, extracted ring). The project's row supply_drift on the blocks bench, at least 800 ps at every corner, the least free half period of the band the real flag keeps at 1.71 or 1.89 V run at both ends, 883.2 ps at tt and 878.7 ps at ff_hot (`signoff sim signoff/apulse.toml blocks` on commit 4a62415, extracted ring). The row drift_margin with the drift over 1.71 to 1.89 V, 0.300 and 0.319 UI at tt and ff_hot in the same runs. The lag deck at the ends of iref was run once outside the benches and kept a band between 855 and 968 ps in every case (doc/failures/ring.md, section Lag deck at the ends of iref). The blocks bench runs the lag and drift decks at 50 uA only.
   * - U4
     - Each tap carried the other fifteen bits' phase selects as 245 fF, 15 inputs of 3 fF and 200 fF of wire, where one phase select's input takes about 10 fF, so the real load is about a third heavier.
     - rows 1, 3, 6
     - Each tap drives a copy of one phase select's tap inputs (lane/tap_load.spice), fifteen copies in the clock path beside the bit's own phase select and sixteen in the ring decks, and 200 fF of wire. The copy takes 9.9 fF a phase select at tt on both edges, where the cell takes 9.5 fF rising and 9.8 fF falling. The count goes on each device as m, since m on a subcircuit's line did not multiply the kit's devices inside it. The tap buffer's last inverter grew from three units to five for the heavier load.
     - tests/test_tap_load.py holds the copy to the devices of phase_sel.spice that a tap drives and checks that none joins the rails. The lag_flag, supply_drift, band_ceiling and drift_margin rows and the lane's energy and centring rows are judged with the real loads. The ring_lag deck prints the tap edges at every corner, 197.8 ps rising and 116.2 ps falling at ss_cold (20 to 80 %, commit ecec492, extracted ring), against 322 and 173 ps with the old tap buffer and the real load.
   * - U5
     - A scan took register writes while it ran. A write of the scan's select at pair 7 moved the scanned bit back to its trained pair and the new bit to pair 7 in one word, a change of several pairs that S5 and R6 forbid, and a slicer clock moved within 600 ps of its last edge is lost and the word buffer slips with no status.
     - training, R5
     - The scan latches its bit, slicer and limits at its start. While training or a scan runs the register block refuses every write but the clearing of an error register, so the scan's settings, the codes, the references, the band and a start keep their values. Each slice steps its pair one step a word towards the scan's point and back (U6).
     - The logic bench's case training_reset (row logic_bench): during a scan of bit 3 the host writes bit 7's select with the odd slicer, other limits, bit 7's codes and references, the band and a start of training. The scan must visit its latched points on the same slicer with counts that follow bit 3's error map, no pair may move by more than a step, no clock may be lost and no word slip, and every register written must read back as before. A copy of the logic in which the scan follows such writes failed 9 of the case's checks (doc/logic.md, section Logic bench).
   * - U6
     - The control block carried every bit's code multiplexers, so 608 of its 1,825 ports were codes in and out, its core was 15 % full, and its slow setup missed by 0.195 ns from the scan's bit select through sixteen decoders to the code ports. Both blocks also budgeted 20 % of the period outside each end, while the launching block alone spent 1.5 ns of clock insertion and 0.8 to 1.5 ns of clock to output against 2.56 ns.
     - setup_slow, CI
     - Each receive slice keeps its codes and the scan's override and drives its analog slice's code pins. The control block reaches the slices over a register bus with a one-hot select, a read chain registered in each slice and a scan bus of the point and a one-hot select, and the aligned word leaves the slice from a register, so every link runs register to register. Port delays count from the mean register clock arrival, and the ports between the blocks take the other block's reported times from a generated table.
     - The flow bench (rows setup_slow, hold_slow, setup_fast and hold_fast, which hold the links' slacks as well as each block's), and README.md, section Logic flow, for the control block's 1,263 ports and its core at 40 %. `signoff sim signoff/apulse.toml flow --corner tt` on commit df310fb met setup at the slow library by 0.293 ns in the slice, 1.323 ns in the control block and 2.026 ns on the links. The CI run of commit a7abd5d gave the same slacks and signed the configuration off. The logic bench's five cases check that training is unchanged and that the scan and the codes work over the buses.
   * - U7
     - The drawn ring was simulated as Magic's 524 separate transistors where the schematic has 52 devices with m, which doubled the cost of the decks that hold little else.
     - CI
     - A committed script merges the extraction's parallel transistors (same model, gate, bulk, channel nets, w and l) into 198 devices with m and keeps every capacitor, and both configurations sign the ring off on that copy through the ring cell's extracted key. signoff's lvs matched its 198 devices and 17 ports and its pex reported 818.6 fF of wiring.
     - The ring deck and the tt lane bench on both netlists (doc/ring_layout.md, section Simulated netlist): the ring deck's figures agree to the solver's noise at 43.7 against 100.4 CPU s, and the lane prints the same errors, bits and codes with its eye 0.002 mV and its centring 0.04 ps apart. The ring configuration's fault check still catches the layout fault by LVS on the redrawn layout.
   * - U8
     - Benches shared runs through a store under build/cache, so the lane bench took about 7,800 CPU s of block runs a CI run from the blocks bench, which the printed total left out.
     - CI
     - The store is removed. Each bench runs every deck whose figures it reads, and the cuts of U7 and U9 pay for the lane bench's own block runs.
     - tests/test_own_runs.py runs a deck twice and fails unless both runs start ngspice in their own folders and nothing outside build/ changes, and fails if any module keeps a store of runs.
   * - U9
     - The blocks bench cost about 2,750 CPU s a corner against 600. The delay curve took 64 transients from their own operating points and read each code's third edge before the line settled, the ring deck repeated a figure that the ring's configuration holds, and several decks ran longer than their figures need.
     - CI
     - The delay curve is one transient that steps the code every three periods after eight periods at code 0, and agrees with a settled reference within 1.7 ps at every code and corner, where the old deck read up to 16 ps short. The blocks bench runs no ring deck, and its supply_drift row, which repeated the ring configuration's locked ring_drift at the same corners, is gone. The clock receiver and pulse decks are shorter. The drift deck's held runs were shortened from 28 to 20 periods and taken back when one found no operating point at ss_cold, and three cheaper solver settings moved its latencies by more than 0.5 ps, so it is unchanged (doc/failures/block_benches.md). The latency run stays a run of its own, since the supply runs hold the trained codes and the model needs every pair at code 0 before training.
     - `make delay-settled CORNER=...` compares the one transient with the settled reference (doc/failures/block_benches.md, section Delay curve read before the line settled). The blocks bench prints its process's CPU at every corner, which .ci/run prints by corner. The bench took 825 to 869 CPU s a corner in the CI run of commit 61499ba, over its 600 (doc/failures/ci_budget.md).
   * - U10
     - CI started the offset bench's 30 samples and eleven benches at once with twelve fixed run slots, and kept the slots' locks in the system's temporary folder, shared by every checkout on the machine.
     - CI
     - The machine's ngspice runs at once are the fewer of its cores and its free memory at 1.9 GB a run, a bench runs a quarter of them, and signoff's runs at once are four a core within the free memory at 0.9 GB a run (apulse/machine.py). The slots' locks live under build/slots. The benches are listed with the flow and the lanes first, and each bench starts the decks that its chain waits on first.
     - tests/test_machine.py gives the counts for known cores and memory, fails on a garbled memory line, and fails if a slot or any module's state lies outside the project's build folder. .ci/run prints the counts it used.
   * - U11
     - The delay line fault reran the blocks bench at ss_hot, where its margin of 0.241 UI still passed, and the ladder fault reran the offset bench's 30 samples, so the faults took about 7,400 CPU s of every CI run.
     - CI
     - The delay line fault is aimed at the project's row margin_left_slow, which holds the locked row margin_left's figure at ss_cold alone. It was first aimed at margin_right_slow, the row after the trained point, which the patched line took to 0.148 UI against 0.2 in the CI run of commit 61499ba. With the twelve-stage line and the edges step under one pair the patched line moves the trained point the other way, to 0.739 UI after it and 0.084 before it in the CI run of commit c53ff67, so that run's fault check did not catch it, and the fault now names the row before the trained point. The ladder fault is aimed at the project's row ladder_monotonic on the ladder bench, the ladder's own deck, which it misses at every corner (-21.0 mV at tt, -19.4 mV at ss_cold and -22.8 mV at ff_hot against at least 1 mV, from signoff sim on a patched copy).
     - signoff's fault check in CI, which caught all three in the run of commit 61499ba. .ci/run prints each fault's bench CPU, or ngspice's analysis time for a deck bench, beside the benches'. The faults took 1,170 CPU s there against 1,000 (doc/failures/ci_budget.md).
   * - V1
     - A lag floor of 825 ps left no band at ff_hot, and one band's drift over the supply was wider than the band window.
     - rows 1, 3
     - The flag reads 1 below a floor designed at 850 ps, 800 ps plus the kept band's largest drift of 43.6 ps over the supply range and iref's range, by a longer sample delay in the edge generator. The ring's pmos bias diode grew from 2.61 to 3.2 um a unit, which slows every band by about 10 % and cuts the largest drift from 67 to 44 ps, so every corner keeps a band between the floor and 1,000 ps at both iref ends (doc/failures/ring.md, section Bands and lag floor over the whole supply range). The datasheet states iref's range, 47.5 to 52.5 uA.
     - The locked ring_drift row (U3), the project's rows supply_drift and band_ceiling (the kept band's greatest free half period, at most 1,000 ps, 888.8 ps at tt and 886.2 ps at ff_hot on commit 4a62415, and 961.9 ps at most over both iref ends in the ring deck on commit ecec492) and lag_flag, which holds the flag at 1 in every band under the larger of 850 ps and 800 ps plus the measured drift. At the slow corners no band runs under 895 ps at 50 uA, so the floor there is a design value that the lag deck does not reach (doc/failures/edge_gen.md).
   * - V2
     - A pair step can only be measured from an edge that both pairs reach, and an eye that needs two pairs has no such edge, so the mean step stood in for the true one and put the centre about 45 ps late at ss_cold.
     - row 3
     - The delay line has twelve stages and spans 1,020 to 1,137 ps over the corners, with steps of 12.3 to 21.2 ps. The edges step walks from the middle of the ladder's clean run to a pair under which codes 0 and 63 both err, and finds both edges there. The centre is their middle under that pair, and a bit whose eye no pair holds fails the edges step with bit 15 of its status set.
     - The project's row delay_span_every, at least 950 ps at every corner, beside the locked delay_span and delay_step rows (1,136.4, 1,019.6, 1,082.0 and 1,136.5 ps, from the delay_line deck on commit 07d5dc3, schematic). The logic bench's cases check centring within 80 ps of the eye centre, 10.0 ps at worst on the nominal set and 34.6 ps on the ss_cold set, and short_line, a line of 600 ps, in which every bit must fail the edges step with bit 15 set (commit a65b85b, model). The drift_margin row holds with the longer line.
   * - V5
     - The training table was stale, and the edges step's time-out of 1,024 words came from the cases rather than from sixteen error boundaries.
     - row 8
     - The time-out is 1,536 words, 9 % above the longest path that the logic allows one bit, 1,403 words (doc/logic.md, section Edges step time-out). The training table of doc/logic.md gives the landed words of each step.
     - The logic bench's case lock_near_crossing, whose twelve free bits sit every 60 ps from -330 to +330 ps about their eye centre, so that sixteen boundaries lie in the step, which ended in 450 words. The case reset_straddle uses the drawn ring's steps (U2). Every case trained within the time-outs (`python3 -m apulse.logic` on commit a65b85b).
   * - V3
     - The ladder reached 44.3 mV down and 41.5 mV up from code 16 at the low vddq, against 30 mV of raw offset, 11 mV of rail mismatch and 7 mV of centring error.
     - row 5
     - Half the received swing lies midway between codes 15 and 16, so each side reaches 15.5 steps of vddq/140, and the slicer is sized for a raw offset of at most 25 mV at 3 sigma, so the stack is 43 mV.
     - The project's rows ladder_reach_low and ladder_reach_high (at least 43 mV) on the ladder bench, the rx_ladder deck, which gave 45.8 mV each way at ss_cold and ss_hot, 49.6 mV at tt and 53.8 mV at ff_hot in the CI run of commit 13b0a02 (schematic), and the logic bench's case slow_corner, whose rail mismatch of +11 mV on bits 0 to 7 and -11 mV on bits 8 to 15 adds to the seeded offsets on the ss_cold set. Every bit trained in it (`make logic` on commit 8b596d1).
   * - V4
     - The CPU table did not add up, and the lane bench ran the model's block runs, the supply drift runs and a lane of 312 bits at 4.5 to 9 CPU s a bit.
     - CI
     - The lane bench runs the block decks that the model reads and the latency run, with no supply drift runs, then the lane deck. The lane deck's bench sources set no breakpoints, its Newton loop stops at 1 mV and 1 nA, and it stops at 263 ns at 1.25 Gb/s and 214 ns at 1.6 Gb/s, about 271 bits each. A profile with each group of devices made ideal in turn showed the cost spread over the IP's own 2,119 transistors, which stay transistors (doc/failures/lane.md). The lane's CPU a bit is the ngspice process's CPU time, since ngspice's analysis time is read off the wall clock.
     - The lane bench prints lane.cpu_s_per_bit at every corner, and .ci/run prints every bench's CPU by corner and the totals. In the CI run of commit 61499ba the lane deck took 1.18 to 1.36 CPU s a bit and the lane bench 600 to 699 CPU s a corner, within the CPU table, while everything but the flow took 9,017 CPU s against 8,800. A second CI run of the same code on a slower machine took 2.18 to 2.90 CPU s a bit and 12,352 CPU s, with the same figures (doc/failures/ci_budget.md).
