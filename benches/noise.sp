alcbiastree noise: branch current noise density into its local diode, from .noise and an injected resistor noise
.param vdd=1.8

VSUP vsup 0 {vdd} ac 1
RSUP vsup vdd 2
.csparam supply_v = {vdd}
.include benches/common/core_fixture.spice

* From the zero start, Newton drives res_xhigh_po's expression out of range at ss_cold.
.include benches/common/core_nodeset.spice

* PROBES
* Branch 0's ammeter current as a voltage, 1 V per A, and the simulation temperature as a voltage.
* Both sit on their own nodes and carry no current of the IP.
HPROBE probe 0 VB0 1
RPROBE probe 0 1G
BTEMP tempnode 0 V=temper
RTEMP tempnode 0 1G

* RESISTOR NOISE
* The kit's res_xhigh_po is a voltage-dependent resistor, which ngspice's .noise treats as noiseless,
* while res_generic_po is a plain resistor and makes its own noise. Rx's thermal noise is put back
* as a current across it (xref_nr to xref_nc0, nets of the drawn core) with a unit AC source, scaled
* by 4kT/R of Rx. Rx's resistance comes from a copy of its two segments held at the same voltage.
IRES xcore.xref_nc0 xcore.xref_nr dc 0 ac 0
VCAL cal 0 0
XCAL1 cal cal1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=23.15
XCAL2 cal1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=23.15

* OPERATING POINT
.include benches/measure/robust_op.spice

.control
let branch_na = i(VB0)*1e9
let kelvin = v(tempnode) + 273.15
print branch_na kelvin
.endc
.include benches/measure/operating_point.spice

.control
let across_rx = v(xcore.xref_nr) - v(xcore.xref_nc0)
set vchain = "$&across_rx"
set kelvin = "$&kelvin"

* TRANSISTORS
noise v(probe) VSUP dec 10 1 100k
print noise2.onoise_total

* RX RESISTANCE
alter VCAL dc = $vchain
op
let chain_kohm = $vchain/abs(i(VCAL))/1e3
print chain_kohm
let chain_ohm = abs($vchain/i(VCAL))
set chain_ohm = "$&chain_ohm"

* RESISTOR, BY TRANSFER
alter IRES acmag = 1
alter VSUP acmag = 0
ac dec 10 1 100k
let gain = mag(v(probe))
let res_density = gain*sqrt(4*1.380649e-23*$kelvin/$chain_ohm)
let total_density = sqrt(noise1.onoise_spectrum^2 + res_density^2)
let total_square = total_density^2
let res_square = res_density^2
meas ac total_power integ total_square from=1 to=100k
meas ac res_power integ res_square from=1 to=100k
let noise_rms_pa = sqrt(total_power)*1e12
let mos_rms_pa = noise2.onoise_total*1e12
let res_share_pct = 100*res_power/total_power
meas ac gain_1hz find gain at=1
meas ac d1 find total_density at=1
meas ac d10 find total_density at=10
meas ac d100 find total_density at=100
meas ac d1k find total_density at=1k
meas ac d10k find total_density at=10k
meas ac d100k find total_density at=100k
let density_1hz_pa = d1*1e12
let density_10hz_pa = d10*1e12
let density_100hz_pa = d100*1e12
let density_1khz_pa = d1k*1e12
let density_10khz_pa = d10k*1e12
let density_100khz_pa = d100k*1e12
print mos_rms_pa noise_rms_pa res_share_pct
print density_1hz_pa density_10hz_pa density_100hz_pa density_1khz_pa density_10khz_pa density_100khz_pa
.endc
.end
