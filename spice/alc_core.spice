.include alc_reference.spice
.include alc_trim.spice
.include alc_startup.spice
.include alc_fanout.spice

.subckt alc_core VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR
XREF VDD VSS PB PC SU NY PL alc_reference
XTRIM VDD VSS SU NY PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 alc_trim
XSTART VDD VSS PD PB PC SU PL RDY alc_startup
XFAN VDD PB PC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR alc_fanout
.ends alc_core
