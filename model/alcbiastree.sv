// Real-number model of the bias tree and its self-test path, around the sequencer's RTL.
`timescale 1ns / 1ps

module alcbiastree #(
  parameter real STEP_NS = 500.0  // update interval of the analog part
) (
  input  real        vdd,          // V
  input  logic       clk,
  input  logic       start,
  input  logic [2:0] msel,
  input  logic       pd,           // power-down
  input  logic [4:0] trim,         // reference trim, 16 untrimmed
  input  int         hold_branch,  // branch held for fault studies, -1 for none
  input  real        hold_ratio,   // its current against the fault-free value
  output real        out0_na,      // delivered branch currents
  output real        out1_na,
  output real        out2_na,
  output real        out3_na,
  output real        out4_na,
  output real        out5_na,
  output real        tp_na,        // sunk from the test pin, negative when sourced
  output real        idd_na,       // own supply current, less the outputs
  output logic       rdy,
  output logic [5:0] pass,
  output logic [6:0] sel,
  output logic       tp_en,
  output logic       cmp_en,
  output logic       rr_en,
  output logic       win_en,
  output logic       hold_en,
  output logic       above_lo,
  output logic       above_hi
);

  localparam real RR_SCALE = 5.0;  // branch units against RR's one

  // PARAMETERS
  // Defaults are the fit at the typical corner (tt, 1.8 V, 27 C) made by
  // the model bench of "signoff sim signoff/alcbiastree.toml model --corner
  // tt" on the sequencer's branch once the core's RR and the mux's holds
  // were merged into it, with every analog cell extracted. window_tau_us
  // and hold_tau_us are not fitted. The model bench passes each corner's
  // fit as plusargs of the same names.
  real branch_na [6];
  real rr_na;             // reference replica, one unit, a fifth of a branch
  real line_per_v;        // s in I0 (1 + s (VDD - 1.8))
  real vdd_min;           // the reference stops below this supply
  real start_delay_us;    // from VDD above vdd_min to the first branch current
  real start_tau_us;
  real rdy_delay_us;      // from VDD above vdd_min to RDY
  real copy_gain;         // replica against the branch it copies
  real rr_copy_gain;      // RR at the test pin against RR at the window
  real window_lo;         // thresholds as ratios of RR_SCALE RR
  real window_hi;
  real window_tau_us;     // settling of the observed current at the comparator
  real supply_na;         // idle, RR into the window's dummy diode included
  real window_na;         // window's own bias while enabled
  real hold_gain;         // hold current against the replica currents it holds
  real hold_tau_us;       // the holds' ramp, the mux's RC as it rises
  real pd_tau_us;         // decay of every current in power-down
  real trim_step;         // a in g = 1 + a (TRIM - 16) + b (TRIM - 16)^2
  real trim_bow;          // b

  initial begin
    real value;

    branch_na      = '{247.59, 247.59, 247.59, 247.59, 247.59, 247.59};
    rr_na          = 49.526;
    line_per_v     = 0.017987;
    vdd_min        = 1.1045;
    start_delay_us = 40.29;
    start_tau_us   = 18.95;
    rdy_delay_us   = 51.63;
    copy_gain      = 1.00127;
    rr_copy_gain   = 0.99986;
    window_lo      = 0.84949;
    window_hi      = 1.13444;
    window_tau_us  = 5.0;
    supply_na      = 189.89;
    window_na      = 94.44;
    hold_gain      = 1.0025;
    hold_tau_us    = 37.0;
    pd_tau_us      = 0.0252;
    trim_step      = 0.014626;
    trim_bow       = 2.78e-5;

    for (int k = 0; k < 6; k++) begin
      value = branch_na[k];
      void'($value$plusargs($sformatf("branch%0d_na=%%f", k), value));
      branch_na[k] = value;
    end
    void'($value$plusargs("rr_na=%f", rr_na));
    void'($value$plusargs("line_per_v=%f", line_per_v));
    void'($value$plusargs("vdd_min=%f", vdd_min));
    void'($value$plusargs("start_delay_us=%f", start_delay_us));
    void'($value$plusargs("start_tau_us=%f", start_tau_us));
    void'($value$plusargs("rdy_delay_us=%f", rdy_delay_us));
    void'($value$plusargs("copy_gain=%f", copy_gain));
    void'($value$plusargs("rr_copy_gain=%f", rr_copy_gain));
    void'($value$plusargs("window_lo=%f", window_lo));
    void'($value$plusargs("window_hi=%f", window_hi));
    void'($value$plusargs("window_tau_us=%f", window_tau_us));
    void'($value$plusargs("supply_na=%f", supply_na));
    void'($value$plusargs("window_na=%f", window_na));
    void'($value$plusargs("hold_gain=%f", hold_gain));
    void'($value$plusargs("hold_tau_us=%f", hold_tau_us));
    void'($value$plusargs("pd_tau_us=%f", pd_tau_us));
    void'($value$plusargs("trim_step=%f", trim_step));
    void'($value$plusargs("trim_bow=%f", trim_bow));
  end

  // SUPPLY DETECTOR AND READY
  // Release from power-down is a fresh start-up, timed like power-up. An
  // unknown or floating pd counts as power-down, so an unwired pin shows.
  real  good_since_ns;
  logic supply_good, powered;

  always @* supply_good = vdd >= vdd_min;
  always @* powered     = supply_good && pd === 1'b0;

  always @(powered)
    good_since_ns = $realtime;

  // BRANCHES
  // Each branch follows g(TRIM) I0 (1 + s (VDD - 1.8)) through a first-order
  // lag once the start-up delay has passed, and decays with the same lag
  // when the supply falls below vdd_min, or with pd_tau_us in power-down.
  real  branch [6];
  real  rr;
  real  observed;
  real  held;         // the holds' ramp, 0 to 1
  real  window_on_ns;
  logic reference_on;

  initial begin
    branch       = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    rr           = 0.0;
    observed     = 0.0;
    held         = 0.0;
    window_on_ns = 0.0;
    rdy          = 1'b0;
    above_lo     = 1'b0;
    above_hi     = 1'b0;
  end

  function automatic real trim_gain(input logic [4:0] code);
    real offset;
    offset = code - 16.0;
    return 1.0 + trim_step * offset + trim_bow * offset * offset;
  endfunction

  function automatic real settle(real now, real target, real tau_us);
    return target + (now - target) * $exp(-STEP_NS / (tau_us * 1000.0));
  endfunction

  always begin
    real line, gain, tau, target, scale, seen, unselected;

    #(STEP_NS);
    reference_on = powered && $realtime - good_since_ns >= start_delay_us * 1000.0;
    rdy          = powered && $realtime - good_since_ns >= rdy_delay_us * 1000.0;
    line         = 1.0 + line_per_v * (vdd - 1.8);
    gain         = trim_gain(trim);
    tau          = pd === 1'b0 ? start_tau_us : pd_tau_us;

    for (int k = 0; k < 6; k++) begin
      scale     = k == hold_branch ? hold_ratio : 1.0;
      target    = reference_on ? branch_na[k] * gain * line * scale : 0.0;
      branch[k] = settle(branch[k], target, tau);
    end

    rr   = settle(rr, reference_on ? rr_na * gain * line : 0.0, tau);
    held = settle(held, hold_en ? 1.0 : 0.0, hold_tau_us);

    // observed current at the window, or at the test pin
    seen = 0.0;
    for (int k = 0; k < 6; k++)
      if (sel[k]) seen = branch[k] * copy_gain;
    observed = settle(observed, cmp_en ? seen : 0.0, window_tau_us);

    out0_na = branch[0];
    out1_na = branch[1];
    out2_na = branch[2];
    out3_na = branch[3];
    out4_na = branch[4];
    out5_na = branch[5];

    // TEST PIN
    tp_na = 0.0;
    if (tp_en) tp_na = sel[6] ? -rr * rr_copy_gain : seen;

    // WINDOW COMPARATOR
    // The window scales RR up to a branch's five units. Both outputs read
    // high until the comparator has settled after its enable, as in the
    // circuit, so a slot sampled too early fails.
    if (!win_en) begin
      above_lo = 1'b0;
      above_hi = 1'b0;
    end else if ($realtime - window_on_ns < 5.0 * window_tau_us * 1000.0) begin
      above_lo = 1'b1;
      above_hi = 1'b1;
    end else begin
      above_lo = observed > window_lo * RR_SCALE * rr;
      above_hi = observed > window_hi * RR_SCALE * rr;
    end

    // SUPPLY
    // Steps with the supply detector as at power-up, and decays with the
    // branches in power-down. During a run the holds carry the unselected
    // replicas' currents and the window the selected one.
    unselected = 0.0;
    for (int k = 0; k < 6; k++)
      if (!sel[k]) unselected += branch[k] * copy_gain;

    if (powered)
      idd_na = supply_na * gain * line + (win_en ? window_na * gain * line : 0.0)
               + held * hold_gain * unselected + (cmp_en ? observed : 0.0);
    else if (supply_good)
      idd_na = settle(idd_na, 0.0, pd_tau_us);
    else
      idd_na = 0.0;
  end

  always @(posedge win_en)
    window_on_ns = $realtime;

  // SEQUENCER
  alc_selftest sequencer (
    .clk      (clk),
    .rdy      (rdy),
    .pd       (pd),
    .start    (start),
    .msel     (msel),
    .above_lo (above_lo),
    .above_hi (above_hi),
    .pass     (pass),
    .sel      (sel),
    .tp_en    (tp_en),
    .cmp_en   (cmp_en),
    .rr_en    (rr_en),
    .win_en   (win_en),
    .hold_en  (hold_en)
  );

endmodule
