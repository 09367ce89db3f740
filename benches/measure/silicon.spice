* Silicon estimate of the reference's degeneration, Rx (res_xhigh_po) in series with Rc (res_generic_po).
* The deck sets across_rx and across_rc, the volts across each part in the same run, and celsius, one value
* a condition. Both parts carry the same current, so the voltages stand for the resistances.

* KIT COEFFICIENTS
* Body of sky130_fd_pr__res_xhigh_po, typed from the kit's models_resistors.spice (.model resbody), with
* the corner's sheet resistance read from the kit parameter. ngspice drops these because the body is a
* behavioural resistor, and keeps Rc's own coefficients.
.csparam tc1_xhigh = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam tc2_xhigh = {2.7e-6}
.csparam tnom_xhigh = {25}

.control

* INPUTS
* A vector that is missing leaves inputs_valid at 0, since its let fails.
let inputs_valid = 0
let inputs_valid = (length(across_rx) = length(celsius)) & (length(across_rc) = length(celsius))
if inputs_valid = 0
  echo Error: across_rx and across_rc need one value for each value of celsius
  quit 1
end
if vecmin(across_rx) <= 0 | vecmin(across_rc) <= 0
  echo Error: no positive voltage across Rx or Rc
  quit 1
end

* RX PUT BACK
* silicon_scale multiplies a current or gm that the pair sets, and silicon_pair is the pair's silicon
* resistance in units of the simulated Rx, whose value ngspice holds flat in temperature.
let rise = celsius - tnom_xhigh
let xhigh_factor = 1 + tc1_xhigh*rise + tc2_xhigh*rise*rise
let silicon_scale = (across_rx + across_rc)/(across_rx*xhigh_factor + across_rc)
let silicon_pair = xhigh_factor + across_rc/across_rx
.endc
