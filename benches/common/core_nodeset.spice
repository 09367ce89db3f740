* Start an operating point of the core near its running state, away from the zero-current one and
* from a false one of the poly resistors with internal nodes hundreds of volts out. The levels are
* the typical corner's at code 16. A guess on the degeneration's own nodes made gmin stepping land
* on the false point more often, at ff_hot, so those are left free.
.nodeset v(xcore.su)=0.45 v(xcore.pb)={vdd-1.07} v(xcore.pc)={vdd-1.25} v(xcore.ny)=0.1
