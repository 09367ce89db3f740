Redrawn core: resistor segment grid and a metal3 corner
=======================================================

The smaller core first used Rc as 128 segments of 40.325 um, which packed
best beside the pair. Magic's res_generic_po generator draws each segment
0.16 um shorter than its l and puts both ends on the 5 nm grid, so a test
array of these segments extracted at l = 40.33 um. Over the array that is
0.64 um more than the 5161.6 um of the schematic.

Fix: Rc is 80 segments of 64.52 um, whose drawn ends fall on the grid. The
array is drawn upright and placed turned, so it takes about the same room,
and every segment extracts at l = 64.52 um.

The first DRC of the redrawn core then found one metal3 width error in the
K = 8 pair, where the SU line turns from the row joins towards the channel
(met3.1 in both decks). The 0.38 um wire ended flush with the 0.34 um wire
that leaves the block, and the corner left a notch under the 0.3 um minimum
width.

Fix: both wires now run across the corner by half a width, and the lines that
leave the pair for Rx and the self-cascodes take the 0.38 um width of the
lines inside it.
