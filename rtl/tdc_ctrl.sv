// Conversion control of the Banvern TDC. START_Q, STOPG, the selector flops and the Vernier
// arbiters (or the lap carry) each capture their part of a conversion on their own edge, with the
// DIV and DIVQ counter copies or the lap beside it. When all four parts are in, we bring their
// flags into the DIV domain, form code = 16 (N - 2) - f with clipping, assert VALID for one cycle
// and clear the flags. MISS, the range timeout and the drop of a STOP without START run in the
// same DIV-domain control.
module tdc_ctrl (
    input  logic        rstb,
    input  logic        div,
    input  logic        divq,
    input  logic        start_q,
    input  logic        stopg,
    input  logic [3:0]  sel,
    input  logic [3:0]  arb,
    input  logic [1:0]  lapa,
    input  logic [1:0]  lapb,
    input  logic        carry,
    output logic [11:0] code,
    output logic        valid,
    output logic        ovf,
    output logic        miss,
    output logic        ready,
    output logic        dll_en,
    output logic        gate_clrb
);

  localparam int unsigned TimeoutCycles = 34;
  localparam int unsigned FineGraceCycles = 6;
  localparam int unsigned StrayCycles = 4;
  localparam int unsigned DllEnableCycles = 8;
  localparam int unsigned ReadyCycles = 128;

  logic clear_start, clear_stop, clear_miss;
  logic start_rstb, stop_rstb, miss_rstb;

  assign start_rstb = rstb & ~clear_start;
  assign stop_rstb  = rstb & ~clear_stop;
  assign miss_rstb  = rstb & ~clear_miss;

  // Counter copies
  // count_b takes count_a over from the falling DIVQ edge before, when count_a is half a cycle
  // from its own edge, rather than counting DIVQ on its own. The line can leave reset with P2
  // high, so DIVQ may miss the first DIV pulse, and a separate count would then stay one behind.
  logic [5:0] count_a, count_b, count_a_held;

  always_ff @(posedge div or negedge rstb)
    if (!rstb) count_a <= '0;
    else       count_a <= count_a + 6'd1;

  always_ff @(negedge divq or negedge rstb)
    if (!rstb) count_a_held <= '0;
    else       count_a_held <= count_a;

  always_ff @(posedge divq or negedge rstb)
    if (!rstb) count_b <= '0;
    else       count_b <= count_a_held + 6'd1;

  // START capture
  logic       start_taken, miss_taken;
  logic [5:0] start_count_b;
  logic       start_divq;

  always_ff @(posedge start_q or negedge start_rstb)
    if (!start_rstb) start_taken <= 1'b0;
    else             start_taken <= 1'b1;

  always_ff @(posedge start_q or negedge rstb)
    if (!rstb) begin
      start_count_b <= '0;
      start_divq    <= 1'b0;
    end else if (!start_taken) begin
      start_count_b <= count_b;
      start_divq    <= divq;
    end

  // A START that meets the flag clear is lost, so it counts as a miss too
  always_ff @(posedge start_q or negedge miss_rstb)
    if (!miss_rstb)                       miss_taken <= 1'b0;
    else if (start_taken || clear_start) miss_taken <= 1'b1;

  // STOP capture
  logic       stop_taken;
  logic [5:0] stop_count_a, stop_count_b;
  logic       stop_div, stop_divq;

  always_ff @(posedge stopg or negedge stop_rstb)
    if (!stop_rstb) stop_taken <= 1'b0;
    else            stop_taken <= 1'b1;

  always_ff @(posedge stopg or negedge rstb)
    if (!rstb) begin
      stop_count_a <= '0;
      stop_div     <= 1'b0;
      stop_count_b <= '0;
      stop_divq    <= 1'b0;
    end else if (!stop_taken) begin
      stop_count_a <= count_a;
      stop_div     <= div;
      stop_count_b <= count_b;
      stop_divq    <= divq;
    end

  // Selector flops
  // A flop records that it was first when no other selector has fired, so a later edge from a
  // stray STOP cannot change the slot.
  logic [3:0] sel_seen, sel_first;

  for (genvar j = 0; j < 4; j++) begin : g_sel
    logic seen, first;

    always_ff @(posedge sel[j] or negedge stop_rstb)
      if (!stop_rstb) begin
        seen  <= 1'b0;
        first <= 1'b0;
      end else if (!seen) begin
        seen  <= 1'b1;
        first <= ~|(sel_seen | (sel & ~(4'b0001 << j)));
      end

    assign sel_seen[j]  = seen;
    assign sel_first[j] = first;
  end

  // Vernier arbiters and lap
  // Every arbiter keeps the lap copy that is stable at its own decision: LAPA (slow cell 4) for
  // stages 1 and 2, and LAPB (slow cell 2) for stages 3 and 4. LAPA steps on the slow edge of
  // stage 4, only one slot after stage 3's, and an arbiter can take most of a slot to resolve. Arbiters may
  // resolve late and close together, so none is ranked by when it fired: an arbiter counts if it
  // is the first, or fires while another that counts is still high from its first edge (the loop
  // clears them all soon after a decision, so a later edge belongs to a stray STOP), and the fine
  // stage is taken from all that count below. An arbiter that fires after the lap carry belongs
  // to a lap beyond the range and does not count.
  logic [3:0] arb_seen, arb_counts, arb_open;
  logic [4:0] arb_value[4];
  logic       carry_seen, fine_taken;

  assign fine_taken = |arb_seen | carry_seen;

  for (genvar k = 0; k < 4; k++) begin : g_arb
    logic       seen, counts, fell;
    logic [1:0] lap;

    always_ff @(posedge arb[k] or negedge stop_rstb)
      if (!stop_rstb) begin
        seen   <= 1'b0;
        counts <= 1'b0;
      end else if (!seen) begin
        seen   <= 1'b1;
        counts <= ~(carry | carry_seen) & (~|arb_seen | |(arb & arb_open & ~(4'b0001 << k)));
      end

    always_ff @(negedge arb[k] or negedge stop_rstb)
      if (!stop_rstb) fell <= 1'b0;
      else if (seen)  fell <= 1'b1;

    always_ff @(posedge arb[k] or negedge rstb)
      if (!rstb)      lap <= '0;
      else if (!seen) lap <= (k >= 2) ? lapb : lapa;

    assign arb_seen[k]   = seen;
    assign arb_counts[k] = counts;
    assign arb_open[k]   = counts & ~fell;
    // 4 L + n with n = k + 1; LAPB is one lap ahead at stages 3 and 4
    assign arb_value[k]  = {1'b0, (k >= 2) ? lap - 2'd1 : lap, 2'(k)} + 5'd1;
  end

  always_ff @(posedge carry or negedge stop_rstb)
    if (!stop_rstb) carry_seen <= 1'b0;
    else            carry_seen <= 1'b1;

  // Synchronisers
  logic [1:0] start_sync, stop_sync, sel_sync, fine_sync, miss_sync;

  always_ff @(posedge div or negedge start_rstb)
    if (!start_rstb) start_sync <= '0;
    else             start_sync <= {start_sync[0], start_taken};

  always_ff @(posedge div or negedge stop_rstb)
    if (!stop_rstb) begin
      stop_sync <= '0;
      sel_sync  <= '0;
      fine_sync <= '0;
    end else begin
      stop_sync <= {stop_sync[0], stop_taken};
      sel_sync  <= {sel_sync[0], |sel_seen};
      fine_sync <= {fine_sync[0], fine_taken};
    end

  always_ff @(posedge div or negedge miss_rstb)
    if (!miss_rstb) miss_sync <= '0;
    else            miss_sync <= {miss_sync[0], miss_taken};

  logic started, complete, stop_side;

  assign started   = start_sync[1];
  assign complete  = start_sync[1] & stop_sync[1] & sel_sync[1] & fine_sync[1];
  assign stop_side = stop_sync[1] | sel_sync[1] | fine_sync[1];

  // Slot, counts and fine stage
  // The captures are stable for the two synchroniser cycles before they are read here.
  logic [1:0] sel_index, slot;
  logic [6:0] start_p0, stop_p0, p0_diff;
  logic [4:0] fine;

  always_comb begin
    logic [3:0] sel_pick;

    sel_pick = (|sel_first) ? sel_first : sel_seen;
    casez (sel_pick)
      4'b???1: sel_index = 2'd0;
      4'b??10: sel_index = 2'd1;
      4'b?100: sel_index = 2'd2;
      default: sel_index = 2'd3;
    endcase
  end

  assign slot     = sel_index + 2'd1;
  assign start_p0 = {start_count_b, 1'b0} - {6'd0, start_divq} + 7'd1;
  assign stop_p0  = slot[1] ? {stop_count_a, 1'b0} - {6'd0, stop_div}
                            : {stop_count_b, 1'b0} - {6'd0, stop_divq} + 7'd1;
  assign p0_diff  = stop_p0 - start_p0;

  // f is the lowest 4 L + n over the arbiters that count, each with its own captured lap; 16 when
  // none counts (the carry alone)
  always_comb begin
    fine = 5'd16;
    for (int k = 0; k < 4; k++)
      if (arb_counts[k] && arb_value[k] < fine) fine = arb_value[k];
  end

  // Result pipeline
  // Counts more than 120 apart read as negative, because STOPG may beat START_Q by up to
  // about 0.6 ns.
  logic [9:0]  held_slots;
  logic [4:0]  held_fine;
  logic        held_timeout, held_miss, pending;
  logic [7:0]  p0_signed;
  logic [13:0] raw;

  assign p0_signed = {p0_diff > 7'd120, p0_diff};
  assign raw       = {held_slots, 4'd0} - {9'd0, held_fine};

  // Conversion control
  // The timer starts two DIV edges after START_Q, so the range closes 68 to 70 ns after START_Q.
  // A STOP captured by then gets FineGraceCycles more for its Vernier decision.
  logic [5:0] timer;
  logic [2:0] stray;
  logic       timed_out;

  assign timed_out = started & (timer == 6'(TimeoutCycles - 2) & ~stop_sync[1]
                                | timer == 6'(TimeoutCycles + FineGraceCycles - 2));

  always_ff @(posedge div or negedge rstb)
    if (!rstb) begin
      clear_start  <= 1'b0;
      clear_stop   <= 1'b0;
      clear_miss   <= 1'b0;
      pending      <= 1'b0;
      held_slots   <= '0;
      held_fine    <= '0;
      held_timeout <= 1'b0;
      held_miss    <= 1'b0;
      timer        <= '0;
      stray        <= '0;
      gate_clrb    <= 1'b0;
    end else begin
      clear_start <= 1'b0;
      clear_stop  <= 1'b0;
      clear_miss  <= 1'b0;
      pending     <= 1'b0;
      gate_clrb   <= 1'b1;

      if (complete || timed_out) begin
        held_slots   <= {p0_signed, slot} + 10'd1;
        held_fine    <= fine;
        held_timeout <= ~complete;
        held_miss    <= miss_sync[1];
        pending      <= 1'b1;
        clear_start  <= 1'b1;
        clear_stop   <= 1'b1;
        clear_miss   <= miss_sync[1];
        gate_clrb    <= complete;
        timer        <= '0;
      end else if (started) begin
        timer <= timer + 6'd1;
      end else begin
        timer <= '0;
      end

      // Stop-side captures with no START behind them
      if (stop_side && !started && !clear_stop) begin
        if (stray == 3'(StrayCycles - 1)) begin
          clear_stop <= 1'b1;
          stray      <= '0;
        end else begin
          stray <= stray + 3'd1;
        end
      end else begin
        stray <= '0;
      end
    end

  // Outputs
  always_ff @(posedge div or negedge rstb)
    if (!rstb) begin
      code  <= '0;
      valid <= 1'b0;
      ovf   <= 1'b0;
      miss  <= 1'b0;
    end else begin
      valid <= pending;
      if (pending) begin
        miss <= held_miss;
        if (held_timeout || (!raw[13] && raw[12])) begin
          code <= 12'd4095;
          ovf  <= 1'b1;
        end else if (raw[13]) begin
          code <= '0;
          ovf  <= 1'b1;
        end else begin
          code <= raw[11:0];
          ovf  <= 1'b0;
        end
      end
    end

  // Start-up
  logic [6:0] boot;

  always_ff @(posedge div or negedge rstb)
    if (!rstb) begin
      boot   <= '0;
      dll_en <= 1'b0;
      ready  <= 1'b0;
    end else begin
      if (boot != 7'(ReadyCycles - 1)) boot <= boot + 7'd1;
      if (boot == 7'(DllEnableCycles - 1)) dll_en <= 1'b1;
      if (boot == 7'(ReadyCycles - 1)) ready <= 1'b1;
    end

endmodule
