// Reset test of the sequencer's RTL with the kit's clock-gate model.
`timescale 1ns / 1ps

module alc_selftest_reset_tb;

  localparam real PERIOD_NS = 10000.0;  // 100 kHz
  localparam int  RUN_CYCLES = 64;      // start to all six pass bits

  logic       clk;
  logic       rdy;
  logic       pd;
  logic       start;
  logic [2:0] msel;
  logic       above_lo, above_hi;
  logic [5:0] pass;
  logic [6:0] sel;
  logic       tp_en, cmp_en, rr_en, win_en, hold_en;

  alc_selftest dut (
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

  logic [18:0] outputs;
  assign outputs = {pass, sel, tp_en, cmp_en, rr_en, win_en, hold_en};

  int failures = 0;

  `include "bench_tasks.svh"

  task automatic all_low(input string when);
    check(outputs === '0, $sformatf("%s: outputs %b, not all low", when, outputs));
  endtask

  // CLOCK
  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // UNKNOWN OUTPUTS
  // From the first reset on, every unknown output bit at every change and
  // every clock edge is a failure of its own.
  bit reset_seen = 0;

  task automatic count_unknown;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      check(!$isunknown(outputs[bit_index]), $sformatf("output bit %0d unknown", bit_index));
  endtask

  always @(outputs) begin
    #0.001;
    if (reset_seen) count_unknown;
  end

  always @(posedge clk) begin
    #0.001;
    if (reset_seen) count_unknown;
  end

  // GATED CLOCK EDGES
  int gated_edges = 0;
  always @(posedge dut.gclk) gated_edges++;

  // POWER-DOWN WATCH
  // Outputs must be all low 1 ns after PD rises and at every edge while it
  // is high. From PD rising until a run starts after the release, no pass
  // bit may be set.
  bit         pass_barred = 0;
  logic [5:0] states_cut = '0;  // sequencer states that PD has cut

  always @(posedge pd) begin
    pass_barred = 1;
    #1;
    all_low("1 ns after PD rose");
  end

  always @(posedge clk)
    if (pd) begin
      #0.001;
      all_low("in power-down");
    end

  always @(posedge win_en)
    if (!pd) pass_barred = 0;

  always @(pass) begin
    #0.001;
    if (pass_barred) check(pass === '0, $sformatf("pass %b set after power-down before a new run", pass));
  end

  // PD changes between edges (phase 0), with a rising edge (1) or 1 ns
  // after one (2).
  task automatic set_pd(input logic level, input int phase);
    case (phase)
      0:       @(negedge clk);
      1:       @(posedge clk);
      default: begin
        @(posedge clk);
        #1;
      end
    endcase
    if (level) states_cut[dut.state] = 1'b1;
    pd = level;
  endtask

  // After a run has ended, the clock gate must stay closed for twenty cycles
  // with the holds, the window and RR's steering off at every edge.
  task automatic closed_idle(input string when);
    gated_edges = 0;
    repeat (20) begin
      @(posedge clk);
      #0.001;
      check(!hold_en && !win_en && !rr_en,
            $sformatf("%s: hold %b, win %b, rr %b", when, hold_en, win_en, rr_en));
    end
    check(gated_edges == 0, $sformatf("%s: %0d gated edges", when, gated_edges));
  endtask

  task automatic run_under_way(input string when);
    check(hold_en && win_en && rr_en, $sformatf("%s: no run under way (hold %b, win %b, rr %b)",
                                                when, hold_en, win_en, rr_en));
  endtask

  // A whole fault-free run from start low, ending with start low.
  task automatic clean_run(input string when);
    between_edges;
    start = 1'b0;
    cycles(5);
    between_edges;
    start = 1'b1;
    cycles(RUN_CYCLES + 8);
    check(pass === 6'h3f && !cmp_en, $sformatf("%s: run gave pass %b, cmp %b", when, pass, cmp_en));
    between_edges;
    start = 1'b0;
    cycles(5);
    all_low($sformatf("%s: after start fell", when));
  endtask

  // SEQUENCE
  int runs_before;
  int release_run = 0;
  int release_no_run = 0;
  int runs_seen = 0;
  int  end_cycles [3] = '{6, 14, 56};  // warm-up, slot 0, slot 5
  real pd_offsets_ns [12] = '{-80000.0, -50000.0, -30000.0, -20000.0, -10000.0, -5000.0, -1.0, 0.0, 1.0,
                              5000.0, 10000.0, 20000.0};

  always @(posedge win_en) runs_seen++;

  initial begin
    pd       = 1'b0;
    start    = 1'b1;
    msel     = 3'd7;
    above_lo = 1'b0;
    above_hi = 1'b0;

    // rdy falls at 1 ns rather than starting low, so the flops' asynchronous
    // reset sees an edge before any clock does.
    #1;
    rdy = 1'b0;
    #1;
    reset_seen = 1;
    all_low("reset before the first clock edge");
    cycles(4);
    all_low("reset held over four edges");

    // START HIGH THROUGH RESET
    between_edges;
    rdy = 1'b1;
    cycles(80);
    all_low("start high through reset");
    gated_edges = 0;
    cycles(10);
    check(gated_edges == 0, $sformatf("%0d gated edges with start high through reset", gated_edges));

    // ARMING, THEN IDLE
    between_edges;
    start = 1'b0;
    cycles(10);
    check(gated_edges == 1, $sformatf("arming took %0d gated edges, not one", gated_edges));
    gated_edges = 0;
    cycles(20);
    check(gated_edges == 0, $sformatf("%0d gated edges while idle", gated_edges));
    all_low("idle");

    // OBSERVE CODE SERVED AND CLEARED
    ask_code(3'd5);
    check(sel == 7'h20 && tp_en && !rr_en, $sformatf("code 5 gave sel %b, tp %b", sel, tp_en));
    ask_code(3'd7);
    all_low("code 7 after code 5");
    gated_edges = 0;
    cycles(20);
    check(gated_edges == 0, $sformatf("%0d gated edges after the code cleared", gated_edges));

    // RESET WHILE A CODE IS SERVED
    ask_code(3'd1);
    #1000;
    rdy = 1'b0;
    #1;
    all_low("rdy low while code 1 was served");
    cycles(3);
    between_edges;
    rdy = 1'b1;
    cycles(12);
    check(sel == 7'h02 && tp_en, $sformatf("code 1 after reset gave sel %b, tp %b", sel, tp_en));
    ask_code(3'd7);

    // RESET IN THE MIDDLE OF A RUN, START STILL HIGH
    // The comparator reads inside the window, so the run sets pass bits.
    between_edges;
    above_lo = 1'b1;
    start    = 1'b1;
    cycles(30);
    check(cmp_en && pass != '0, $sformatf("no run under way (cmp %b, pass %b)", cmp_en, pass));
    #1000;
    rdy = 1'b0;
    #1;
    all_low("rdy low in the middle of a run");
    cycles(3);
    between_edges;
    rdy = 1'b1;
    cycles(80);
    all_low("start still high after reset in a run");

    // ENDS OF A RUN
    // DONE with start held high, then OBSERVE after LEAVE with msel 7.
    between_edges;
    start = 1'b0;
    cycles(5);
    between_edges;
    start = 1'b1;
    cycles(RUN_CYCLES + 8);
    check(pass === 6'h3f, $sformatf("run with start held high passed %b", pass));
    closed_idle("DONE with start held high");
    between_edges;
    start = 1'b0;
    cycles(8);
    closed_idle("OBSERVE after LEAVE, msel 7");

    // Start falling in the warm-up, the first slot and the last, msel 7.
    foreach (end_cycles[index]) begin
      between_edges;
      start = 1'b1;
      cycles(end_cycles[index]);
      run_under_way($sformatf("%0d cycles from start", end_cycles[index]));
      between_edges;
      start = 1'b0;
      cycles(8);
      closed_idle($sformatf("start fell %0d cycles into a run", end_cycles[index]));
    end

    // Start falling in a slot with code 6 waiting: RR goes to the test pin
    // and only the holds and the window go off.
    between_edges;
    start = 1'b1;
    cycles(30);
    run_under_way("code 6 waiting");
    between_edges;
    msel  = 3'd6;
    start = 1'b0;
    cycles(10);
    check(sel == 7'h40 && tp_en && rr_en && !hold_en && !win_en && !cmp_en,
          $sformatf("code 6 after a run: sel %b, tp %b, rr %b, hold %b, win %b", sel, tp_en, rr_en, hold_en,
                    win_en));
    ask_code(3'd7);
    closed_idle("code 7 after code 6 served from a run");

    // Power-down in the warm-up and in a slot. PD falls with start high, so
    // nothing runs until start has been low, and arming takes one edge.
    foreach (end_cycles[index]) begin
      between_edges;
      start = 1'b1;
      cycles(end_cycles[index]);
      run_under_way($sformatf("%0d cycles from start", end_cycles[index]));
      set_pd(1'b1, 0);
      closed_idle($sformatf("PD %0d cycles into a run", end_cycles[index]));
      set_pd(1'b0, 0);
      cycles(8);
      closed_idle($sformatf("released from PD %0d cycles into a run, start high", end_cycles[index]));
      between_edges;
      start = 1'b0;
      cycles(8);
      closed_idle($sformatf("armed after PD %0d cycles into a run", end_cycles[index]));
    end

    // POWER-DOWN WHILE IDLE
    // The gated clock stays stopped, and the release arms in one gated edge.
    between_edges;
    start = 1'b0;
    cycles(10);
    gated_edges = 0;
    set_pd(1'b1, 0);
    cycles(10);
    check(gated_edges == 0, $sformatf("%0d gated edges in power-down from idle", gated_edges));
    set_pd(1'b0, 0);
    cycles(10);
    check(gated_edges == 1, $sformatf("arming after power-down took %0d gated edges, not one", gated_edges));
    all_low("idle after power-down");

    // POWER-DOWN WHILE A CODE IS SERVED
    ask_code(3'd4);
    set_pd(1'b1, 0);
    cycles(3);
    set_pd(1'b0, 0);
    cycles(12);
    check(sel == 7'h10 && tp_en, $sformatf("code 4 after power-down gave sel %b, tp %b", sel, tp_en));
    ask_code(3'd7);
    clean_run("after power-down with a code served");

    // POWER-DOWN AT EVERY CYCLE OF A RUN
    // From the edge of start to past the end of the run, at each phase of
    // the clock, so PD cuts every state. PD falls with start still high, so
    // no run may follow until start has been low.
    for (int delay = 0; delay <= RUN_CYCLES + 4; delay++)
      for (int phase = 0; phase < 3; phase++) begin
        between_edges;
        start = 1'b1;
        repeat (delay) between_edges;
        set_pd(1'b1, phase);
        cycles(4);
        set_pd(1'b0, (phase + 1) % 3);
        runs_before = runs_seen;
        cycles(RUN_CYCLES + 16);
        check(runs_seen == runs_before, $sformatf("a run after PD %0d cycles into a run, start high", delay));
        all_low($sformatf("PD %0d cycles into a run, phase %0d, start still high", delay, phase));
        clean_run($sformatf("after PD %0d cycles into a run", delay));
      end

    // POWER-DOWN AS START FALLS
    for (int delay = 0; delay <= 4; delay++) begin
      between_edges;
      start = 1'b1;
      cycles(RUN_CYCLES + 8);
      check(pass === 6'h3f, $sformatf("run before PD passed %b", pass));
      between_edges;
      start = 1'b0;
      repeat (delay) between_edges;
      set_pd(1'b1, 0);
      cycles(4);
      set_pd(1'b0, 0);
      cycles(20);
      all_low($sformatf("PD %0d cycles after start fell", delay));
    end
    check(states_cut == 6'b111111, $sformatf("PD cut the states %b, not all six", states_cut));

    // POWER-DOWN ACROSS THE START EDGE
    // Start rises between edges, and PD rises or falls from 8 cycles before
    // to 2 cycles after, on and beside the clock edges. A start edge seen
    // after the release makes a whole run, any other none.
    foreach (pd_offsets_ns[index])
      for (int level = 1; level >= 0; level--) begin
        between_edges;
        start = 1'b0;
        pd    = !level;
        cycles(10);
        between_edges;
        fork
          #(100000.0) start = 1'b1;
          #(100000.0 + pd_offsets_ns[index]) pd = level;
        join
        runs_before = runs_seen;
        cycles(RUN_CYCLES + 16);
        if (level) begin
          check(pd && runs_seen == runs_before, $sformatf("PD %0.0f ns from start: a run under PD", pd_offsets_ns[index]));
          all_low($sformatf("PD rose %0.0f ns from start", pd_offsets_ns[index]));
          set_pd(1'b0, 0);
          cycles(RUN_CYCLES + 16);
          all_low($sformatf("PD rose %0.0f ns from start, released with start high", pd_offsets_ns[index]));
        end else if (runs_seen == runs_before) begin
          all_low($sformatf("PD fell %0.0f ns from start, no run", pd_offsets_ns[index]));
          release_no_run++;
        end else begin
          check(runs_seen == runs_before + 1 && pass === 6'h3f,
                $sformatf("PD fell %0.0f ns from start: %0d runs, pass %b", pd_offsets_ns[index],
                          runs_seen - runs_before, pass));
          release_run++;
        end
        clean_run($sformatf("after PD %0.0f ns from start", pd_offsets_ns[index]));
      end
    check(release_run > 0 && release_no_run > 0,
          $sformatf("release before start gave %0d runs and %0d without", release_run, release_no_run));

    // POWER-DOWN AND RDY TOGETHER
    // Either one alone holds the reset.
    set_pd(1'b1, 0);
    #1000;
    rdy = 1'b0;
    cycles(3);
    set_pd(1'b0, 0);
    cycles(5);
    all_low("rdy still low after PD fell");
    between_edges;
    rdy = 1'b1;
    cycles(3);
    set_pd(1'b1, 0);
    cycles(3);
    between_edges;
    rdy = 1'b0;
    cycles(3);
    between_edges;
    rdy = 1'b1;
    cycles(5);
    all_low("PD still high after rdy rose");
    set_pd(1'b0, 0);
    clean_run("after PD and rdy");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
