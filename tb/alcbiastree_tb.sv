// Self-checking testbench of the sequencer inside the bias tree's real-number model.
`timescale 1ns / 1ps

module alcbiastree_tb;

  localparam real PERIOD_NS   = 10000.0;  // 100 kHz
  localparam int  RUN_CYCLES  = 64;       // start to all six pass bits
  localparam real COPY_ERROR  = 0.03;     // test-pin copy against its source
  localparam real HOLD_LOW    = 0.69;
  localparam real HOLD_HIGH   = 1.31;
  localparam real HOLD_OBSERVE = 0.8;     // marks the observed branch
  localparam int  PD_CYCLES   = 10;       // power-down held this long
  localparam real PD_BRANCH_NA = 0.5;     // branch left in power-down
  localparam int  SETTLE_CYCLES = 30;     // release to a settled reference
  localparam real TRIM_ERROR  = 1e-3;     // current ratio against the gain table
  localparam real RR_UNITS    = 5.0;      // a branch's units against RR's
  localparam int  WARM_CYCLES = 8;        // holds on before the first slot

  real        vdd;
  logic       clk;
  logic       start;
  logic [2:0] msel;
  logic       pd;
  logic [4:0] trim;
  int         hold_branch;
  real        hold_ratio;

  real        out_na [6];
  real        tp_na, idd_na;
  logic       rdy;
  logic [5:0] pass;
  logic [6:0] sel;
  logic       tp_en, cmp_en, rr_en, win_en, hold_en;
  logic       above_lo, above_hi;

  alcbiastree dut (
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

  int failures = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  `include "bench_tasks.svh"

  // CLOCK
  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // SWITCH OVERLAP, CHECKED CONTINUOUSLY
  // Each change is judged 1 ps later, once every flop of that edge has
  // settled. On top of that, TPEN and CMPEN must each have been low for a
  // whole cycle before the other one rises, and outside a run the SEL lines
  // must pass through all open between codes.
  real        tp_low_since  = 0.0;
  real        cmp_low_since = 0.0;
  real        tp_rose, cmp_rose;
  logic [6:0] sel_last = '0;

  // Outputs may be unknown until the first clock edge resets the flops.
  always @(sel, tp_en, cmp_en) begin
    #0.001;
    if ($realtime > PERIOD_NS / 2.0) begin
      check(!(tp_en && cmp_en), "TPEN and CMPEN high together");
      check($countones(sel) <= 1, $sformatf("SEL lines %b high together", sel));
    end
  end

  always @(sel) begin
    #0.001;
    check(cmp_en || sel_last == '0 || sel == '0 || sel == sel_last,
          $sformatf("SEL went from %b to %b with no open cycle", sel_last, sel));
    sel_last = sel;
  end

  always @(negedge tp_en)  tp_low_since  = $realtime;
  always @(negedge cmp_en) cmp_low_since = $realtime;

  always @(posedge tp_en) begin
    tp_rose = $realtime;
    #0.001;
    check(!cmp_en && tp_rose - cmp_low_since >= PERIOD_NS - 1.0,
          "TPEN rose less than a cycle after CMPEN fell");
  end

  always @(posedge cmp_en) begin
    cmp_rose = $realtime;
    #0.001;
    check(!tp_en && cmp_rose - tp_low_since >= PERIOD_NS - 1.0,
          "CMPEN rose less than a cycle after TPEN fell");
  end

  // RUN WATCH
  int runs_seen = 0;
  always @(posedge win_en) runs_seen++;

  task automatic all_open(input string when);
    check(sel == '0 && !tp_en && !cmp_en && !rr_en && !win_en && !hold_en,
          $sformatf("%s: switches or enables left closed (sel %b, tp %b, cmp %b, rr %b, win %b, hold %b)",
                    when, sel, tp_en, cmp_en, rr_en, win_en, hold_en));
  endtask

  // One self-test from start low. Returns the pass bits after the run and
  // the cycles from start rising until all six were set (0 if never). The
  // comparator must see branches 0 to 5 in turn, eight cycles each, and the
  // holds, RR's steering and the window must be on from the warm-up to the
  // end of the last slot and at no other cycle.
  task automatic self_test(output logic [5:0] result, output real taken);
    real        rise_ns;
    logic [6:0] slots [RUN_CYCLES + 16];
    int         slot_cycles;
    int         run_cycles;
    int         first_slot;

    between_edges;
    start = 1'b0;
    cycles(5);
    between_edges;
    start       = 1'b1;
    rise_ns     = $realtime;
    taken       = 0.0;
    slot_cycles = 0;
    run_cycles  = 0;
    first_slot  = -1;

    repeat (RUN_CYCLES + 16) begin
      @(posedge clk);
      #0.001;
      if (taken == 0.0 && pass == 6'h3f) taken = ($realtime - rise_ns) / PERIOD_NS;
      check(hold_en == win_en && hold_en == rr_en,
            $sformatf("hold %b, win %b and rr %b apart in a run", hold_en, win_en, rr_en));
      check(!cmp_en || hold_en, "comparator on with the holds off");
      if (hold_en) run_cycles++;
      if (cmp_en) begin
        if (first_slot < 0) first_slot = run_cycles;
        slots[slot_cycles] = sel;
        slot_cycles++;
      end
    end

    result = pass;
    check(slot_cycles == 48, $sformatf("comparator on for %0d cycles", slot_cycles));
    check(run_cycles == WARM_CYCLES + 48, $sformatf("holds on for %0d cycles", run_cycles));
    check(first_slot == WARM_CYCLES + 1, $sformatf("first slot in the holds' cycle %0d", first_slot));
    for (int cycle = 0; cycle < slot_cycles; cycle++)
      check(slots[cycle] == 7'd1 << (cycle / 8),
            $sformatf("slot cycle %0d on SEL %b", cycle, slots[cycle]));
    all_open("after a run");
  endtask

  task automatic end_run;
    between_edges;
    start = 1'b0;
    cycles(5);
    check(pass == '0, $sformatf("pass %b not cleared when start fell", pass));
    if (msel == 3'd7)
      all_open("after start fell");
    else
      check(!cmp_en && !win_en && !hold_en, "comparator or holds left on after start fell");
  endtask

  // POWER-DOWN WATCH
  // Every switch must open and the pass bits clear as PD rises, before RDY
  // falls, and stay so while PD is high. From PD rising until a run starts
  // after the release, no pass bit may be set.
  bit         pass_barred = 0;
  logic [5:0] states_cut = '0;  // sequencer states that PD has cut

  always @(posedge pd) begin
    pass_barred = 1;
    #1;
    all_open("1 ns after PD rose");
    check(pass == '0, $sformatf("pass %b 1 ns after PD rose", pass));
  end

  always @(posedge clk)
    if (pd) begin
      #0.001;
      all_open("in power-down");
      check(pass == '0, $sformatf("pass %b in power-down", pass));
    end

  always @(posedge win_en)
    if (!pd) pass_barred = 0;

  always @(pass) begin
    #0.001;
    if (pass_barred) check(pass == '0, $sformatf("pass %b set after power-down before a new run", pass));
  end

  // Raises PD, checks the analog side off after the hold, and releases PD
  // with start as it is. The sequencer's state is recorded as PD cuts it.
  task automatic power_down;
    states_cut[dut.sequencer.state] = 1'b1;
    pd = 1'b1;
    cycles(PD_CYCLES);
    check(!rdy, "RDY high in power-down");
    for (int k = 0; k < 6; k++)
      check(out_na[k] < PD_BRANCH_NA, $sformatf("branch %0d at %0.3f nA in power-down", k, out_na[k]));
    check(idd_na < PD_BRANCH_NA, $sformatf("supply %0.3f nA in power-down", idd_na));
    between_edges;
    pd = 1'b0;
  endtask

  // After a release with start high: the reference comes back and nothing
  // runs until start has been low. The next self-test must pass.
  task automatic after_release(input string when);
    logic [5:0] result;
    real        taken;
    int         seen;

    seen = runs_seen;
    wait (rdy === 1'b1);
    cycles(SETTLE_CYCLES);
    check(runs_seen == seen && pass == '0, $sformatf("%s: a run or a pass bit with start held high", when));
    all_open(when);
    self_test(result, taken);
    check(result == 6'h3f, $sformatf("%s: the next run passed %b", when, result));
    end_run;
  endtask

  // Waits long enough for a held branch to settle (ten time constants).
  task automatic hold(input int branch, input real ratio);
    between_edges;
    hold_branch = branch;
    hold_ratio  = ratio;
    cycles(25);
  endtask

  // SEQUENCE
  logic [5:0] result;
  real        taken;
  real        ratio;
  int         seen;
  real        base_na [6];     // untrimmed and powered
  real        base_idd_na;
  int         release_run = 0;
  int         release_no_run = 0;
  int         trim_codes [2] = '{0, 31};
  string      when;

  initial begin
    vdd         = 0.0;
    start       = 1'b1;
    msel        = 3'd7;
    pd          = 1'b0;
    trim        = 5'd16;
    hold_branch = -1;
    hold_ratio  = 1.0;

    // POWER-UP WITH START HIGH
    #10000;
    vdd = 1.8;
    wait (rdy === 1'b1);
    cycles(40);

    // A code asked for with start high is not served, and starts nothing.
    between_edges;
    msel = 3'd2;
    cycles(10);
    all_open("code 2 with start high");
    ask_code(3'd7);
    check(runs_seen == 0, "a run started with start high through reset");
    check(pass === '0, $sformatf("pass %b after power-up with start high", pass));
    all_open("power-up with start high");

    // CLEAN RUN
    self_test(result, taken);
    check(result == 6'h3f, $sformatf("clean run passed %b", result));
    check(taken > 0.0 && taken <= RUN_CYCLES, $sformatf("clean run took %0.1f cycles", taken));
    $display("clean run: pass %b after %0.1f cycles", result, taken);
    end_run;

    // ONE BRANCH HELD LOW OR HIGH
    for (int branch = 0; branch < 6; branch++)
      for (int level = 0; level < 2; level++) begin
        ratio = level == 0 ? HOLD_LOW : HOLD_HIGH;
        hold(branch, ratio);
        self_test(result, taken);
        check(result == (6'h3f & ~(6'd1 << branch)),
              $sformatf("branch %0d at %0.2f: pass %b", branch, ratio, result));
        end_run;
      end
    hold(-1, 1.0);

    // START FALLING IN THE MIDDLE OF A RUN
    // The second time a code is waiting, so the decoder takes over from a
    // slot with CMPEN high.
    for (int code = 7; code >= 4; code -= 3) begin
      between_edges;
      start = 1'b1;
      cycles(40);
      check(pass == 6'b000111, $sformatf("pass %b three slots into a run", pass));
      check(cmp_en, "comparator off three slots into a run");
      seen = runs_seen;
      between_edges;
      msel = code;
      end_run;
      cycles(RUN_CYCLES);
      check(runs_seen == seen && pass == '0 && !cmp_en, "the run went on after start fell");
      if (code == 4)
        check(sel == 7'h10 && tp_en, "code 4 not served after the aborted run");
      ask_code(3'd7);
      all_open("after an aborted run");
    end

    // OBSERVE CODES
    // Each branch code holds its own branch at 80%, so a wrong line shows
    // as a 25% copy error. The codes follow each other without 7 between.
    for (int code = 0; code < 6; code++) begin
      hold(code, HOLD_OBSERVE);
      ask_code(code);
      check(sel == 7'd1 << code && tp_en && !cmp_en && !rr_en && !win_en && !hold_en,
            $sformatf("code %0d: sel %b, tp %b, cmp %b, rr %b, win %b, hold %b", code, sel, tp_en, cmp_en, rr_en,
                      win_en, hold_en));
      check(tp_na > 0.0 && magnitude(tp_na / out_na[code] - 1.0) < COPY_ERROR,
            $sformatf("code %0d: TP %0.2f nA against branch %0.2f nA", code, tp_na, out_na[code]));
    end

    hold(-1, 1.0);
    between_edges;
    msel = 3'd6;
    cycles(20);
    check(sel == 7'h40 && tp_en && !cmp_en && rr_en && !win_en && !hold_en,
          $sformatf("code 6: sel %b, tp %b, cmp %b, rr %b, win %b, hold %b", sel, tp_en, cmp_en, rr_en, win_en,
                    hold_en));
    check(tp_na < 0.0 && magnitude(-tp_na * RR_UNITS / out_na[0] - 1.0) < COPY_ERROR,
          $sformatf("code 6: TP %0.2f nA against RR near %0.2f nA", tp_na, out_na[0] / RR_UNITS));

    ask_code(3'd7);
    all_open("code 7 after observing");

    // HANDOVER WITH A CODE SERVED
    ask_code(3'd3);
    self_test(result, taken);
    check(result == 6'h3f, $sformatf("run started from code 3 passed %b", result));
    end_run;
    cycles(3);
    check(sel == 7'h08 && tp_en, "code 3 not served again after the run");

    ask_code(3'd7);
    all_open("idle after the runs");
    foreach (base_na[k]) base_na[k] = out_na[k];
    base_idd_na = idd_na;

    // POWER-DOWN WITH A CODE SERVED
    // Release is a fresh start-up, after which the code is served again.
    ask_code(3'd2);
    between_edges;
    power_down;
    check(sel == '0 && !tp_en, "code 2 still served after the release");
    wait (rdy === 1'b1);
    cycles(SETTLE_CYCLES);
    check(sel == 7'h04 && tp_en, $sformatf("code 2 after the release gave sel %b, tp %b", sel, tp_en));
    check(out_na[2] > 0.99 * base_na[2] && out_na[2] < 1.01 * base_na[2],
          $sformatf("branch 2 at %0.2f nA after the release, %0.2f nA before", out_na[2], base_na[2]));
    ask_code(3'd7);

    // POWER-DOWN AT EVERY CYCLE OF A RUN
    // PD rises from the edge of start to past the end of the run, so every
    // state of the sequencer is cut, and falls with start still high.
    for (int delay = 0; delay <= RUN_CYCLES + 4; delay++) begin
      between_edges;
      start = 1'b1;
      repeat (delay) between_edges;
      power_down;
      after_release($sformatf("PD %0d cycles into a run", delay));
    end

    // POWER-DOWN AS START FALLS
    for (int delay = 0; delay <= 4; delay++) begin
      self_test(result, taken);
      check(result == 6'h3f, $sformatf("run before PD passed %b", result));
      between_edges;
      start = 1'b0;
      repeat (delay) between_edges;
      seen = runs_seen;
      power_down;
      wait (rdy === 1'b1);
      cycles(SETTLE_CYCLES);
      check(runs_seen == seen && pass == '0,
            $sformatf("PD %0d cycles after start fell: a run or pass %b after the release", delay, pass));
      all_open($sformatf("PD %0d cycles after start fell", delay));
    end
    check(states_cut == 6'b111111, $sformatf("PD cut the states %b, not all six", states_cut));

    // POWER-DOWN ACROSS THE START EDGE
    // PD rises before start, or falls before or after start rises. A start
    // edge that the sequencer sees after its reset makes a whole run, any
    // other makes none, and never a run that stops short.
    for (int offset = -2; offset <= 14; offset++) begin
      when = offset < 0 ? $sformatf("PD %0d cycles before start", -offset)
                        : $sformatf("start %0d cycles after release", offset);
      between_edges;
      start = 1'b0;
      cycles(5);
      between_edges;
      if (offset < 0) begin
        pd = 1'b1;
        repeat (-offset) between_edges;
        start = 1'b1;
        cycles(PD_CYCLES);
        between_edges;
        pd = 1'b0;
      end else begin
        power_down;
        repeat (offset) between_edges;
        start = 1'b1;
      end
      seen = runs_seen;
      cycles(RUN_CYCLES + 16);
      if (runs_seen == seen) begin
        check(pass == '0, $sformatf("%s: pass %b with no run", when, pass));
        all_open($sformatf("%s, no run", when));
        release_no_run++;
      end else begin
        check(runs_seen == seen + 1 && pass == 6'h3f,
              $sformatf("%s: %0d runs, pass %b", when, runs_seen - seen, pass));
        release_run++;
      end
      end_run;
    end
    check(release_run > 0 && release_no_run > 0,
          $sformatf("start after release gave %0d runs and %0d without", release_run, release_no_run));

    // TRIM
    // Every current follows the gain of its code, RR with it, so the
    // self-test passes at both ends of the range.
    foreach (trim_codes[index]) begin
      between_edges;
      trim = trim_codes[index];
      cycles(25);
      ratio = dut.trim_gain(trim) / dut.trim_gain(5'd16);
      for (int k = 0; k < 6; k++)
        check(magnitude(out_na[k] / (base_na[k] * ratio) - 1.0) < TRIM_ERROR,
              $sformatf("code %0d: branch %0d at %0.2f nA against %0.2f nA untrimmed", trim, k, out_na[k], base_na[k]));
      check(magnitude(idd_na / (base_idd_na * ratio) - 1.0) < TRIM_ERROR,
            $sformatf("code %0d: supply %0.2f nA against %0.2f nA untrimmed", trim, idd_na, base_idd_na));
      self_test(result, taken);
      check(result == 6'h3f, $sformatf("code %0d: run passed %b", trim, result));
      end_run;
      between_edges;
      msel = 3'd6;
      cycles(20);
      check(tp_na < 0.0 && magnitude(-tp_na * RR_UNITS / out_na[0] - 1.0) < COPY_ERROR,
            $sformatf("code %0d: TP %0.2f nA against RR near %0.2f nA", trim, tp_na, out_na[0] / RR_UNITS));
      ask_code(3'd7);
    end
    between_edges;
    trim = 5'd16;
    cycles(25);

    all_open("idle at the end");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
