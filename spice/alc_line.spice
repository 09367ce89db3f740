.subckt alc_line A B VSS

* 1.5 MM MET2 LINE, ESTIMATED
* The kit has no wire capacitor, so the 0.1 fF/um area and fringe estimate
* for a 0.3 um line over field is split at both ends.
RW A B sky130_fd_pr__res_generic_m2 w=0.3 l=1500  $ about 630 ohm
CA A VSS 75f
CB B VSS 75f

.ends alc_line
