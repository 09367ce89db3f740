Chip-to-chip spread of the untrimmed branch
===========================================

The first reference and fan-out gave branch 0 from 214 to 280 nA over 300
fixed seeds of the mismatch bench at tt (schematic), a sigma of 5.1%.
With that spread about half of the parts would leave the 237.5 to 262.5 nA
band, although the nominal branch sat inside it.

We found the cause with a sensitivity deck (not committed) that put a 1 mV
source in series with each gate of the reference and branch 0 in turn, at tt,
and weighted each step by the kit's Vt mismatch for that device's area. The
sum, 5.0%, agreed with the 30-sample run. The single W 1 um L 8 um pfet diode
on PB gave 4.3% alone, since every branch copies it. The mirror leg into the
pair gave 1.6%, the K = 8 pair's single device 1.4% and a branch's own five
units 1.2%.

Fix:

- PB diode and the mirror leg are four strings of four fan-out units each,
  which keeps the unit's W/L and current density at 16 times its area.
- The fan-out unit is W 2 um L 16 um (32 um2, same W/L as before).
- The pair's units are W 12 um L 6 um (72 um2), the self-cascode devices
  W 32 um L 2 um, the leg's cascode W 4 um L 8 um, and the cascode bias
  diode three W 1 um L 16 um devices in series.
- The resistor segments were shortened from 45.4 um to 43 um to centre the
  branch at 245.9 nA at tt.

The same sensitivity deck then summed to 1.02% for the transistors, and
`signoff sim signoff/alcbiastree.toml mismatch --corner tt` gave a
sigma over mean of 1.11% for branch 0 over its 30 samples (schematic). The
heavier PB node slowed start-up from 28 us to 148 us at ss_cold.
