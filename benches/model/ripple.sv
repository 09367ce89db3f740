// Long supply-ripple record of the model, with one self-test run inside it.
`timescale 1ns / 1ps

module ripple;

  real        vdd = 0.0;
  logic       clk = 1'b0;
  logic       start = 1'b0;
  logic [2:0] msel = 3'd7;

  real        ripple_mv = 100.0;  // peak to peak
  real        ripple_hz = 50.0;
  real        stop_ms = 1000.0;
  real        start_ms = 500.0;
  real        trace_us = 20.0;

  real        out_na [6];
  real        tp_na, idd_na;
  logic       rdy, tp_en, cmp_en, rr_en, win_en, hold_en, above_lo, above_hi;
  logic [5:0] pass;
  logic [6:0] sel;

  alcbiastree model (
    .vdd         (vdd),
    .clk         (clk),
    .start       (start),
    .msel        (msel),
    .pd          (1'b0),
    .trim        (5'd16),
    .hold_branch (-1),
    .hold_ratio  (1.0),
    .out0_na     (out_na[0]),
    .out1_na     (out_na[1]),
    .out2_na     (out_na[2]),
    .out3_na     (out_na[3]),
    .out4_na     (out_na[4]),
    .out5_na     (out_na[5]),
    .tp_na       (tp_na),
    .idd_na      (idd_na),
    .rdy         (rdy),
    .pass        (pass),
    .sel         (sel),
    .tp_en       (tp_en),
    .cmp_en      (cmp_en),
    .rr_en       (rr_en),
    .win_en      (win_en),
    .hold_en     (hold_en),
    .above_lo    (above_lo),
    .above_hi    (above_hi)
  );

  // SELF-TEST CLOCK, 100 KHZ
  always #5000 clk = ~clk;

  initial begin
    void'($value$plusargs("ripple_mv=%f", ripple_mv));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("stop_ms=%f", stop_ms));
    void'($value$plusargs("start_ms=%f", start_ms));
    void'($value$plusargs("trace_us=%f", trace_us));
    $display("setup %0.6f %0.6f %0.6f %0.6f %0.6f", ripple_mv, ripple_hz, stop_ms, start_ms, trace_us);
  end

  // SUPPLY
  // A 10 us ramp to 1.8 V, then the ripple, starting at zero phase.
  localparam real PI = 3.14159265358979;

  initial begin
    real now_us;

    #1;
    forever begin
      now_us = $realtime / 1000.0;
      if (now_us < 10.0)
        vdd = 1.8 * now_us / 10.0;
      else
        vdd = 1.8 + ripple_mv / 2000.0 * $sin(2.0 * PI * ripple_hz * (now_us - 10.0) * 1e-6);
      #100;
    end
  end

  // START PIN AND SELF-TEST TIME
  int cycles = 0;
  int passed_at = -1;

  initial begin
    #2;
    #(start_ms * 1e6 - $realtime);
    @(negedge clk) start = 1'b1;
    $display("start %0.3f", $realtime / 1000.0);
  end

  always @(posedge clk)
    if (start && passed_at < 0) begin
      cycles++;
      if (pass == 6'b111111) passed_at = cycles;
    end

  // TRACE
  initial begin
    #3;
    forever begin
      #(trace_us * 1000.0);
      $display("trace %0.3f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0d %0d", $realtime / 1000.0, vdd,
               out_na[0], out_na[1], out_na[2], out_na[3], out_na[4], out_na[5], idd_na, rdy, pass);
      if ($realtime >= stop_ms * 1e6) begin
        $display("done %0d %0d", pass, passed_at);
        $finish;
      end
    end
  end

endmodule
