.include alc_reference.spice
.include alc_startup.spice
.include alc_fanout.spice

.subckt alc_core VDD VSS PD RREN RREN_B RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR
XREF VDD VSS PB PC SU alc_reference
XSTART VDD VSS PD PB PC SU RDY alc_startup
XFAN VDD VSS PB PC RREN RREN_B OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR alc_fanout
.ends alc_core
