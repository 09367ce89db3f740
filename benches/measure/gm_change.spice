* Largest change of the local diode's gm (vector gm, at the temperatures in vector temps, 27 C
* second) from its 27 C value, as simulated and in silicon, and the same change of the reference's
* resistor pair in silicon. benches/measure/silicon.spice comes first and gives silicon_scale and
* silicon_pair at each temperature. gm is taken as proportional to the branch current.
.control
let plain = 100*abs(gm/gm[1] - 1)
let simulated_change_pct = vecmax(plain)
print simulated_change_pct

let silicon = gm*silicon_scale
let corrected = 100*abs(silicon/silicon[1] - 1)
let change_pct = vecmax(corrected)
print change_pct

let pair = 100*abs(silicon_pair/silicon_pair[1] - 1)
let resistance_flatness_pct = vecmax(pair)
print resistance_flatness_pct
.endc
