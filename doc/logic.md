# Training logic

The logic is not built yet. This page holds the rules that its design must follow, where the circuits built so far and the second review of the plan fixed them. The sequencer, PRBS7 generator and checker, registers and word buffer are SystemVerilog on the common word clock (78.125 MHz from rx_div8).

## Word order

Each half of a bit has its own rx_div4, clocked by its own slicer clock, so each 1:4 demux captures half a slicer period after its slicer decides. Both dividers start in any of four states, since they have no reset. A change of pair moves both slicer clocks and both dividers together, so the demuxes keep the same order relative to the serial stream at every pair. The word is therefore always read in the order of the slicers' sampling instants, and the halves are never swapped when sel[2] is set. The model derives the word order from the delayed even clock in the same way.

## Word alignment

Nothing in the circuits aligns a bit's received words with the transmitted words, with the other half of the same bit, or with the other fifteen bits. Training includes a marker step that shifts each bit's serial stream by whole bits, and its buffer by whole words, until all sixteen bits return the transmitted word in the same word cycle. The logic bench tests it with random divider start states.

## Pair changes

phase_sel changes an enable only while its tap is low, and it is designed for one-step changes. The sequencer changes the pair only by one step at a time, between count windows, and never wraps from pair 7 to pair 0 or back. A scan returns from pair 7 through every pair down to pair 0. The phase_sel bench counts the clock edges over a sweep of every pair and back, and shows none gained or lost.
