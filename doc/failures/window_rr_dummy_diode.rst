Window reference diode discharged in idle
=========================================

The first schematic of the 50 nA RR steering followed the plan literally.
RR went through one nfet switch to a separate dummy diode of seven window
units while RREN_B was high, and through another to the reference diode
MIRROR while EN was high. MIRROR was pulled to VSS while EN was low, as
before.

The window bench (`signoff sim signoff/alcbiastree.toml window --corner tt
--samples 0 --schematic`) showed two faults at the start of a run.

- RR's drain fell from the dummy's 0.458 V to 0.014 V when the steering
  changed over, since MIRROR sat at VSS. The drain then rose with MIRROR
  instead of staying within millivolts.
- MIRROR carries the gates of 21 sink and diode units, about 10 pF in weak
  inversion, and 50 nA charged it to its level only after about 50 us at
  tt. The comparator's outputs read high until then, so the bench's first
  trip (the observed current appearing 40 us after EN) was never seen at tt
  or ss_cold.

Fix: the reference diode is also RR's diode in idle. Two nfet switches in
parallel, one on EN and one on RREN_B, join RR to MIRROR, and only observe
mode with msel = 6 opens both. MIRROR is no longer pulled down, and the
clamps on LOW and HIGH draw from the pfet supply switch's SOURCE line
instead of VDD, so a biased MIRROR in idle draws no supply current while LOW
and HIGH are held at VSS. The same bench then read RR's drain within 0.06 mV
between idle and a run at every corner, and every trip was found.
