First DRC and LVS runs of the drawn core
========================================

The first extractions of layout/alc_core.tcl failed in four places. None was a
circuit fault, and each was mended in the script.

- Metal1 area on the 0.15 um gates of the start-up's output inverter. The
  generator's poly-contact metal1 on such a gate is 0.067 um2, under the
  met1.6 minimum area. A 0.5 um metal1 strip now covers both gate contacts.
- Metal1 notch at a diode strap. A strap that stopped at the end of a gate
  strip left a 0.05 um gap. The strap is now bridged to the strip at gate
  height.
- VDD opened at the trunk. Its via2 sat past the end of the metal2 straps
  it was meant to join. LVS found the open and the via was moved onto the
  straps.
- The RRI channel line had no via2, so the replica's cascode drains were
  left apart from the RR switch. LVS found it and the via was added.
