First LEF abstracts of the drawn cells
======================================

The first abstracts that Magic wrote from the GDS of alc_receiver were wrong in
two ways, although signoff's lef check passed the first.

- SIZE was 171.93 by 10.55 um, the boundary that the guard-ring generator
  leaves in the top cell. Magic reads that boundary back as the cell's fixed
  box, while the via pads that join the VSS bus to the ring reach 0.2 um past
  it on both sides. The lef check judges only gates and inner wires against
  SIZE, so it did not object. The LEF script now drops the fixed box, and
  SIZE is 172.36 by 10.98 um, which covers every shape.
- The receiver's labels are points, and with pins limited to the labelled
  shapes each pin was a 0.01 um square. The script now widens a point label
  to the rectangle of its own metal under the point before the LEF is
  written, so IN is the metal2 strip between the gate tap and the diode
  cascode, RET the metal1 pad on the replica cascode's drain and VSS a piece
  of the metal2 bus.
