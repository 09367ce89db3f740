alc_mux observation mux bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/alc_mux.spice

.param vdd=1.8
.param vtp=0.9
.param edge=5n

* SUPPLY
Vdd vdd 0 {vdd}
Vidd vdd vdd_mux 0

* MUX UNDER TEST
Xmux vdd_mux 0 ret0 ret1 ret2 ret3 ret4 ret5 rr
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 tpen cmpen tp cmp alc_mux

* REPLICA BIAS
* The bias diode is a copy of the self-cascoded replica, so every replica mirrors its 250 nA.
* The resistor length follows vdd to hold that current over the supply range.
XRbias vdd nb 0 sky130_fd_pr__res_xhigh_po w=0.35 l={543*(vdd-0.62)}
XMdl nbm nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdu nb nb nbm 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BRANCH REPLICAS
Vret0 ret0 ret0_meter 0
XM0l m0 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0u ret0_meter nb m0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1l m1 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1u ret1 nb m1 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2l m2 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2u ret2 nb m2 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3l m3 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3u ret3 nb m3 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4l m4 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4u ret4 nb m4 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5l m5 nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5u ret5 nb m5 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE SOURCE ON RR
* A spare replica sinks 250 nA from a self-cascoded pfet diode, which the RR pair mirrors.
XMfl mf nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfu pb nb mf 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpdl pbm pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdu pb pb pbm vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprl prm pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpru rr pb prm vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TEST PIN
Vtp tp_src 0 {vtp}
Rtp tp_src tp 5k
Ctp tp 0 5p

* WINDOW INPUT ON CMP
XMcmp cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SELECT DRIVE
* Phases of 20 us: all open, SEL0 to TP, SEL6 to TP, SEL0 to CMP.
Vsel0 sel0_src 0 PWL(0 0 20u 0 {20u+edge} {vdd} 40u {vdd} {40u+edge} 0 60u 0 {60u+edge} {vdd})
Vsel6 sel6_src 0 PWL(0 0 40u 0 {40u+edge} {vdd} 60u {vdd} {60u+edge} 0)
Vtpen tpen_src 0 PWL(0 0 20u 0 {20u+edge} {vdd} 60u {vdd} {60u+edge} 0)
Vcmpen cmpen_src 0 PWL(0 0 60u 0 {60u+edge} {vdd})
Rsel0 sel0_src sel0 1k
Rsel6 sel6_src sel6 1k
Rtpen tpen_src tpen 1k
Rcmpen cmpen_src cmpen 1k
Rsel1 sel1 0 1k
Rsel2 sel2 0 1k
Rsel3 sel3 0 1k
Rsel4 sel4 0 1k
Rsel5 sel5 0 1k

* Tight tolerances: at the defaults the transient currents carry about 1 nA of
* numerical noise, which swamps the leakage reading.
.options reltol=1e-5 abstol=1e-15 chgtol=1e-17 method=gear
.tran 20n 80u

* FIGURES
.meas tran supply_a find i(Vidd) at=19u
.meas tran tp_a find i(Vtp) at=39u
.meas tran ret0_a find i(Vret0) at=39u
.meas tran ret_v find v(ret0) at=39u
.meas tran tp_v find v(tp) at=39u
.meas tran rr_a find i(Vtp) at=59u
.meas tran rr_v find v(rr) at=59u
.meas tran tp6_v find v(tp) at=59u
.meas tran ret_cmp_v find v(ret0) at=79u
.meas tran cmp_v find v(cmp) at=79u
.meas tran tp_na param='-tp_a*1e9'
.meas tran leak_na param='-(tp_a+ret0_a)*1e9'
.meas tran ret_drop_v param='tp_v-ret_v'
.meas tran rr_tp_na param='rr_a*1e9'
.meas tran rr_drop_v param='rr_v-tp6_v'
.meas tran cmp_drop_v param='cmp_v-ret_cmp_v'
.meas tran supply_na param='supply_a*1e9'

.end
