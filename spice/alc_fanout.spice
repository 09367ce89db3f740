.subckt alc_fanout VDD PB PC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR

* BRANCH 0
XU0A NS0A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 32 um2 unit, 50 nA, 0.6% branch sigma
XC0A OUT0 PC NS0A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short cascode, its VSG close to the unit's
XU0B NS0B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0B OUT0 PC NS0B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0C NS0C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0C OUT0 PC NS0C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0D NS0D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0D OUT0 PC NS0D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0E NS0E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0E OUT0 PC NS0E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH 1
XU1A NS1A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1A OUT1 PC NS1A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1B NS1B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1B OUT1 PC NS1B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1C NS1C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1C OUT1 PC NS1C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1D NS1D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1D OUT1 PC NS1D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1E NS1E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1E OUT1 PC NS1E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH 2
XU2A NS2A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2A OUT2 PC NS2A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2B NS2B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2B OUT2 PC NS2B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2C NS2C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2C OUT2 PC NS2C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2D NS2D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2D OUT2 PC NS2D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2E NS2E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2E OUT2 PC NS2E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH 3
XU3A NS3A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3A OUT3 PC NS3A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3B NS3B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3B OUT3 PC NS3B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3C NS3C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3C OUT3 PC NS3C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3D NS3D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3D OUT3 PC NS3D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3E NS3E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3E OUT3 PC NS3E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH 4
XU4A NS4A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4A OUT4 PC NS4A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4B NS4B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4B OUT4 PC NS4B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4C NS4C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4C OUT4 PC NS4C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4D NS4D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4D OUT4 PC NS4D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4E NS4E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4E OUT4 PC NS4E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BRANCH 5
XU5A NS5A PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5A OUT5 PC NS5A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5B NS5B PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5B OUT5 PC NS5B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5C NS5C PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5C OUT5 PC NS5C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5D NS5D PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5D OUT5 PC NS5D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5E NS5E PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5E OUT5 PC NS5E VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE REPLICA
* One unit of the branch, always on, a fifth of a branch into RR. Nothing
* that a self-test switches hangs on PB or PC, since the window steers RR
* between its own diodes.
XURA NSRA PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the branch unit, in the array's centre
XCRA RR PC NSRA VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alc_fanout
