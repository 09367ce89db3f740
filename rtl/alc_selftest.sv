// Test-pin decoder and self-test sequencer of the bias tree.
`timescale 1ns / 1ps

module alc_selftest (
  input  logic       clk,        // 100 kHz
  input  logic       rdy,        // from the start-up block, low holds reset
  input  logic       pd,         // power-down, high holds reset
  input  logic       start,
  input  logic [2:0] msel,
  input  logic       above_lo,
  input  logic       above_hi,
  output logic [5:0] pass,
  output logic [6:0] sel,
  output logic       tp_en,
  output logic       cmp_en,
  output logic       rr_en,      // RR off its idle path, to the mux unless win_en
  output logic       win_en,
  output logic       hold_en     // holds on the unselected RET lines
);

  localparam logic [2:0] WARM_LAST   = 3'd7;  // eight warm-up cycles, the holds' ramp
  localparam logic [2:0] SLOT_SAMPLE = 3'd6;  // last two cycles of a slot
  localparam logic [2:0] SLOT_LAST   = 3'd7;  // eight cycles a slot
  localparam logic [2:0] FINAL_SLOT  = 3'd5;  // six slots

  typedef enum logic [2:0] {
    OBSERVE,  // decoder drives the switches
    ENTER,    // all open before the run
    WARM,     // window comparator and the holds settle
    SLOT,     // one branch on the comparator
    DONE,     // pass bits held until start falls
    LEAVE     // all open before the decoder takes over
  } state_t;

  // RESET SYNCHRONISER
  // Power-down and a low RDY both clear every flop at once, and release on
  // the clock.
  logic powered, reset_meta, reset_n;

  assign powered = rdy && !pd;

  always_ff @(posedge clk or negedge powered)
    if (!powered) {reset_n, reset_meta} <= 2'b00;
    else          {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // FREE-RUNNING SYNCHRONISERS
  // The start synchroniser comes out of reset high, so a start pin already
  // high at release reads as no edge.
  logic start_meta, start_sync;
  logic code_meta, code_sync;  // msel is not 7

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b1;
      start_sync <= 1'b1;
      code_meta  <= 1'b0;
      code_sync  <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      code_meta  <= msel != 3'd7;
      code_sync  <= code_meta;
    end

  // GATED SYNCHRONISERS
  logic       gclk;  // from the clock gate at the end
  logic [2:0] msel_meta, msel_sync, msel_hold;
  logic [1:0] above_meta, above_sync;  // {above_hi, above_lo}

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      msel_meta  <= 3'd7;
      msel_sync  <= 3'd7;
      msel_hold  <= 3'd7;
      above_meta <= 2'b00;
      above_sync <= 2'b00;
    end else begin
      msel_meta  <= msel;
      msel_sync  <= msel_meta;
      msel_hold  <= msel_sync;
      above_meta <= {above_hi, above_lo};
      above_sync <= above_meta;
    end

  logic window_ok;
  assign window_ok = above_sync[0] && !above_sync[1];

  // SEQUENCER
  state_t     state, state_next;
  logic [2:0] count, count_next;
  logic [2:0] slot, slot_next;
  logic [5:0] pass_next;
  logic       sample, sample_next;
  logic       armed;  // start seen low since reset

  always_comb begin
    state_next  = state;
    count_next  = count + 3'd1;
    slot_next   = slot;
    pass_next   = pass;
    sample_next = sample;

    case (state)
      OBSERVE: begin
        count_next = '0;
        if (start_sync && armed) state_next = ENTER;
      end

      ENTER: begin
        state_next = WARM;
        count_next = '0;
        pass_next  = '0;
      end

      WARM:
        if (count == WARM_LAST) begin
          state_next = SLOT;
          count_next = '0;
          slot_next  = '0;
        end

      SLOT: begin
        if (count == SLOT_SAMPLE) sample_next = window_ok;
        if (count == SLOT_LAST) begin
          pass_next[slot] = sample && window_ok;
          count_next      = '0;
          if (slot == FINAL_SLOT) state_next = DONE;
          else                   slot_next  = slot + 3'd1;
        end
      end

      DONE:
        count_next = '0;

      default: begin  // LEAVE
        state_next = OBSERVE;
        count_next = '0;
      end
    endcase

    // start falling ends a run, finished or not
    if (!start_sync && state != OBSERVE && state != LEAVE) begin
      state_next = LEAVE;
      pass_next  = '0;
    end
  end

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state  <= OBSERVE;
      count  <= '0;
      slot   <= '0;
      pass   <= '0;
      sample <= 1'b0;
      armed  <= 1'b0;
    end else begin
      state  <= state_next;
      count  <= count_next;
      slot   <= slot_next;
      pass   <= pass_next;
      sample <= sample_next;
      armed  <= armed || !start_sync;
    end

  // OUTPUT DECODE
  // Outputs come straight from flops and follow the next state, so a switch
  // never glitches. A new msel code must be seen on two cycles in a row
  // before it is decoded, which opens every switch for one cycle between
  // codes and hides codes skewed by the synchroniser.
  logic [6:0] sel_next;
  logic       tp_next, cmp_next, rr_next, win_next, hold_next;

  always_comb begin
    sel_next  = '0;
    tp_next   = 1'b0;
    cmp_next  = 1'b0;
    rr_next   = 1'b0;
    win_next  = 1'b0;
    hold_next = 1'b0;

    case (state_next)
      OBSERVE:
        if (!start_sync && msel_sync == msel_hold && msel_sync != 3'd7) begin
          sel_next[msel_sync] = 1'b1;
          tp_next             = 1'b1;
          rr_next             = msel_sync == 3'd6;
        end

      WARM: begin
        rr_next   = 1'b1;
        win_next  = 1'b1;
        hold_next = 1'b1;
      end

      SLOT: begin
        sel_next[slot_next] = 1'b1;
        cmp_next            = 1'b1;
        rr_next             = 1'b1;
        win_next            = 1'b1;
        hold_next           = 1'b1;
      end

      default: ;
    endcase
  end

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      sel     <= '0;
      tp_en   <= 1'b0;
      cmp_en  <= 1'b0;
      rr_en   <= 1'b0;
      win_en  <= 1'b0;
      hold_en <= 1'b0;
    end else begin
      sel     <= sel_next;
      tp_en   <= tp_next;
      cmp_en  <= cmp_next;
      rr_en   <= rr_next;
      win_en  <= win_next;
      hold_en <= hold_next;
    end

  // CLOCK GATE
  // Clocking every flop while idle would cost over 100 nA (about 2.3 nA a
  // flop at 100 kHz from the tt Liberty's clock-pin energy), so idle (start
  // low, msel 7) only the six free-running flops see the clock. The gate
  // stays open until the msel pipeline has drained to 7, so the decoder's
  // outputs clear before the clock stops.
  logic clock_enable;

  always_comb begin
    clock_enable = code_sync || msel_meta != 3'd7 || msel_sync != 3'd7 || msel_hold != 3'd7;

    case (state)
      OBSERVE: if (start_sync ? armed : !armed) clock_enable = 1'b1;  // enter or arm
      DONE:    if (!start_sync)                 clock_enable = 1'b1;
      default:                                  clock_enable = 1'b1;
    endcase
  end

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gclk)
  );

endmodule
