Reference line regulation at ss_cold
====================================

With a plain nfet pair the line bench read 3.7% at tt and 4.9% at ss_cold
against the 5% limit. The K = 8 device's drain is the PB diode node, which
follows VDD one for one. The kit's pdiblc2 floor gives these nfets an Early
voltage near 10 V, so 0.36 V of supply change moves the pair's effective ratio
and with it the PTAT current.

Fix: both sides of the pair are self-cascoded with equal upper devices (W 16 um,
L 1 um, gates on SU). The line bench then read 0.96% at ss_cold. The resistor
was trimmed again afterwards, since the self-cascode changes the effective K.
