First checks of the drawn mux
=============================

The first sign-off of the mux's own configuration, and the first abstract of
its layout, failed in two places. Neither was a circuit fault.

- The mux bench gave no value in ``signoff/alc_mux.toml``. ngspice stopped on
  an unknown subcircuit alc_core, because the deck took the core, receivers
  and window from the bias tree's configuration, where they are listed as
  cells. That configuration supplies them, and the mux's own lists only the
  mux. The deck now includes the schematics of the core, receiver and window
  itself, as the other decks do, and signoff still puts in the extracted
  netlists wherever those cells are listed.
- The LEF abstract had VDD as a plain pin, with no USE POWER and no
  direction. The line and select pins were drawn on the top 0.5 um of the
  VDD strap, so the strap's label box held nineteen labels, and Magic refused
  to set the use and class of a port that does not stand alone under the box.
  The lef check passed it, since the pin was on VDD's own metal. The pins
  now stand above the strap, and the cell grew from 16.84 to 17.44 um in
  height.
