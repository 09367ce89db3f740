// Replays a supply waveform through the model and prints its outputs at given times.
`timescale 1ns / 1ps

module replay;

  real        vdd = 0.0;
  logic       clk = 1'b0;
  logic       start = 1'b0;
  logic [2:0] msel = 3'd7;
  logic       pd = 1'b0;
  logic [4:0] trim = 5'd16;
  int         hold_branch = -1;
  real        hold_ratio = 1.0;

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
    .pd          (pd),
    .trim        (trim),
    .hold_branch (hold_branch),
    .hold_ratio  (hold_ratio),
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

  // STIMULUS FILES
  // The supply file holds breakpoints 'time_us volts', the sample file one
  // time in us a line, both in rising order.
  real supply_us [$], supply_v [$], sample_us [$];

  task automatic read_pairs(input string name, output int count);
    int  handle, found;
    real time_us, volts;
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "can't open %s", name);
    count = 0;
    while (!$feof(handle)) begin
      found = $fscanf(handle, "%f %f\n", time_us, volts);
      if (found == 2) begin
        supply_us.push_back(time_us);
        supply_v.push_back(volts);
        count++;
      end else if (found > 0 || !$feof(handle)) begin
        $fatal(1, "%s: unreadable line after %0d breakpoints", name, count);
      end
    end
    $fclose(handle);
  endtask

  task automatic read_times(input string name, output int count);
    int  handle, found;
    real time_us;
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "can't open %s", name);
    count = 0;
    while (!$feof(handle)) begin
      found = $fscanf(handle, "%f\n", time_us);
      if (found == 1) begin
        sample_us.push_back(time_us);
        count++;
      end else if (!$feof(handle)) begin
        $fatal(1, "%s: unreadable line after %0d times", name, count);
      end
    end
    $fclose(handle);
  endtask

  // STATIC PINS
  initial begin
    int level, code;

    if ($value$plusargs("pd=%d", level)) begin
      if (level != 0 && level != 1) $fatal(1, "+pd=%0d is not 0 or 1", level);
      pd = level[0];
    end
    if ($value$plusargs("trim=%d", code)) begin
      if (code < 0 || code > 31) $fatal(1, "+trim=%0d is not a code from 0 to 31", code);
      trim = code[4:0];
    end
  end

  // SUPPLY
  // Linear between breakpoints, updated every 100 ns.
  initial begin
    string name;
    int    count, index;
    real   now_us;

    void'($value$plusargs("hold_branch=%d", hold_branch));
    void'($value$plusargs("hold_ratio=%f", hold_ratio));
    if (!$value$plusargs("supply=%s", name)) $fatal(1, "no +supply file");
    read_pairs(name, count);
    if (count < 2) $fatal(1, "%s: fewer than two breakpoints", name);

    index = 0;
    forever begin
      now_us = $realtime / 1000.0;
      while (index < count - 1 && supply_us[index + 1] <= now_us) index++;
      if (index == count - 1)
        vdd = supply_v[index];
      else
        vdd = supply_v[index] + (supply_v[index + 1] - supply_v[index])
              * (now_us - supply_us[index]) / (supply_us[index + 1] - supply_us[index]);
      #100;
    end
  end

  // SAMPLES
  initial begin
    string name;
    int    count;

    if (!$value$plusargs("samples=%s", name)) $fatal(1, "no +samples file");
    read_times(name, count);
    if (count == 0) $fatal(1, "%s: no sample times", name);

    foreach (sample_us[k]) begin
      #(sample_us[k] * 1000.0 - $realtime);
      $display("sample %0.3f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0.6f %0d", sample_us[k],
               out_na[0], out_na[1], out_na[2], out_na[3], out_na[4], out_na[5], tp_na, idd_na, rdy);
    end
    $finish;
  end

endmodule
