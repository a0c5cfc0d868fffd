// Conversion control of the Banvern TDC. START_Q, STOPG, the selector flops and the Vernier
// arbiters (or the lap carry) each capture their part of a conversion on their own edge, with the
// DIV and DIVQ counter copies or the lap beside it, into one of two records. A START goes to the
// free record, so the next conversion can begin while the DIV-domain control still brings the last
// one's flags across. Once all four parts of the oldest record are in the DIV domain, we form
// code = 16 (N - 2) - f with clipping, assert VALID for one cycle and clear that record. MISS, the
// range timeout and the drop of a STOP without START run in the same DIV-domain control.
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

  logic [1:0] clear_start, clear_stop;
  logic [1:0] start_rstb, stop_rstb;
  logic       clear_miss, miss_rstb;

  assign start_rstb = {2{rstb}} & ~clear_start;
  assign stop_rstb  = {2{rstb}} & ~clear_stop;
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

  // Records
  // cur is the record that takes the next START. A STOP goes to the record that waits for it, or
  // to cur when none waits: a STOP that beats START_Q (intervals under about 0.6 ns) or a stray
  // one, which the stray count drops. The selector and Vernier edges follow their STOP's record.
  logic       cur, stop_rec;
  logic [1:0] start_taken, stop_taken, waiting;
  logic       start_accept, stop_target, stop_accept;

  assign waiting      = start_taken & ~stop_taken;
  assign start_accept = ~start_taken[cur] & ~clear_start[cur] & ~waiting[~cur];
  assign stop_target  = waiting[~cur] ? ~cur : cur;
  assign stop_accept  = ~stop_taken[stop_target] & ~clear_stop[stop_target];

  // START capture
  // A START while the last one still waits for its STOP, or with both records full or clearing,
  // is lost and counts as a miss.
  logic       miss_taken;
  logic [5:0] start_count_b[2];
  logic [1:0] start_divq;

  always_ff @(posedge start_q or negedge rstb)
    if (!rstb)             cur <= 1'b0;
    else if (start_accept) cur <= ~cur;

  always_ff @(posedge start_q or negedge miss_rstb)
    if (!miss_rstb)         miss_taken <= 1'b0;
    else if (!start_accept) miss_taken <= 1'b1;

  // STOP capture
  logic [5:0] stop_count_a[2], stop_count_b[2];
  logic [1:0] stop_div, stop_divq;

  always_ff @(posedge stopg or negedge rstb)
    if (!rstb)            stop_rec <= 1'b0;
    else if (stop_accept) stop_rec <= stop_target;

  // Per-record captures
  logic [3:0] sel_seen[2], sel_first[2];
  logic [3:0] arb_seen[2], arb_counts[2], arb_open[2];
  logic [4:0] arb_value[2][4];
  logic [1:0] carry_seen, fine_taken;

  for (genvar r = 0; r < 2; r++) begin : g_rec
    logic start_flag, stop_flag, take_start, take_stop;

    assign take_start = start_accept && cur == r;
    assign take_stop  = stop_accept && stop_target == r;

    always_ff @(posedge start_q or negedge start_rstb[r])
      if (!start_rstb[r])  start_flag <= 1'b0;
      else if (take_start) start_flag <= 1'b1;

    assign start_taken[r] = start_flag;

    always_ff @(posedge start_q or negedge rstb)
      if (!rstb) begin
        start_count_b[r] <= '0;
        start_divq[r]    <= 1'b0;
      end else if (take_start) begin
        start_count_b[r] <= count_b;
        start_divq[r]    <= divq;
      end

    always_ff @(posedge stopg or negedge stop_rstb[r])
      if (!stop_rstb[r])  stop_flag <= 1'b0;
      else if (take_stop) stop_flag <= 1'b1;

    assign stop_taken[r] = stop_flag;

    always_ff @(posedge stopg or negedge rstb)
      if (!rstb) begin
        stop_count_a[r] <= '0;
        stop_div[r]     <= 1'b0;
        stop_count_b[r] <= '0;
        stop_divq[r]    <= 1'b0;
      end else if (take_stop) begin
        stop_count_a[r] <= count_a;
        stop_div[r]     <= div;
        stop_count_b[r] <= count_b;
        stop_divq[r]    <= divq;
      end

    // Selector flops
    // A flop records that it was first when no other selector has fired, so a later edge from a
    // stray STOP cannot change the slot.
    for (genvar j = 0; j < 4; j++) begin : g_sel
      logic seen, first;

      always_ff @(posedge sel[j] or negedge stop_rstb[r])
        if (!stop_rstb[r]) begin
          seen  <= 1'b0;
          first <= 1'b0;
        end else if (stop_rec == r && !seen) begin
          seen  <= 1'b1;
          first <= ~|(sel_seen[r] | (sel & ~(4'b0001 << j)));
        end

      assign sel_seen[r][j]  = seen;
      assign sel_first[r][j] = first;
    end

    // Vernier arbiters and lap
    // Every arbiter keeps the lap copy that is stable at its own decision: LAPA (slow cell 4) for
    // stages 1 and 2, and LAPB (slow cell 2) for stages 3 and 4. LAPA steps on the slow edge of
    // stage 4, only one slot after stage 3's, and an arbiter can take most of a slot to resolve.
    // Arbiters may resolve late and close together, so none is ranked by when it fired: an
    // arbiter counts if it is the first, or fires while another that counts is still high from
    // its first edge (the loop clears them all soon after a decision, so a later edge belongs to a
    // stray STOP), and the fine stage is taken from all that count below. An arbiter that fires
    // after the lap carry belongs to a lap beyond the range and does not count.
    for (genvar k = 0; k < 4; k++) begin : g_arb
      logic       seen, counts, fell;
      logic [1:0] lap;

      always_ff @(posedge arb[k] or negedge stop_rstb[r])
        if (!stop_rstb[r]) begin
          seen   <= 1'b0;
          counts <= 1'b0;
        end else if (stop_rec == r && !seen) begin
          seen   <= 1'b1;
          counts <= ~(carry | carry_seen[r])
                    & (~|arb_seen[r] | |(arb & arb_open[r] & ~(4'b0001 << k)));
        end

      always_ff @(negedge arb[k] or negedge stop_rstb[r])
        if (!stop_rstb[r])               fell <= 1'b0;
        else if (stop_rec == r && seen)  fell <= 1'b1;

      always_ff @(posedge arb[k] or negedge rstb)
        if (!rstb)                       lap <= '0;
        else if (stop_rec == r && !seen) lap <= (k >= 2) ? lapb : lapa;

      assign arb_seen[r][k]   = seen;
      assign arb_counts[r][k] = counts;
      assign arb_open[r][k]   = counts & ~fell;
      // 4 L + n with n = k + 1; LAPB is one lap ahead at stages 3 and 4
      assign arb_value[r][k]  = {1'b0, (k >= 2) ? lap - 2'd1 : lap, 2'(k)} + 5'd1;
    end

    logic carry_flag;

    always_ff @(posedge carry or negedge stop_rstb[r])
      if (!stop_rstb[r])      carry_flag <= 1'b0;
      else if (stop_rec == r) carry_flag <= 1'b1;

    assign carry_seen[r] = carry_flag;

    assign fine_taken[r] = |arb_seen[r] | carry_seen[r];
  end

  // Synchronisers
  logic [1:0] start_sync[2], stop_sync[2], sel_sync[2], fine_sync[2];
  logic [1:0] miss_sync;

  for (genvar r = 0; r < 2; r++) begin : g_sync
    logic [1:0] start_chain, stop_chain, sel_chain, fine_chain;

    always_ff @(posedge div or negedge start_rstb[r])
      if (!start_rstb[r]) start_chain <= '0;
      else                start_chain <= {start_chain[0], start_taken[r]};

    always_ff @(posedge div or negedge stop_rstb[r])
      if (!stop_rstb[r]) begin
        stop_chain <= '0;
        sel_chain  <= '0;
        fine_chain <= '0;
      end else begin
        stop_chain <= {stop_chain[0], stop_taken[r]};
        sel_chain  <= {sel_chain[0], |sel_seen[r]};
        fine_chain <= {fine_chain[0], fine_taken[r]};
      end

    assign start_sync[r] = start_chain;
    assign stop_sync[r]  = stop_chain;
    assign sel_sync[r]   = sel_chain;
    assign fine_sync[r]  = fine_chain;
  end

  always_ff @(posedge div or negedge miss_rstb)
    if (!miss_rstb) miss_sync <= '0;
    else            miss_sync <= {miss_sync[0], miss_taken};

  logic [1:0] started, complete, stop_side;

  for (genvar r = 0; r < 2; r++) begin : g_state
    assign started[r]   = start_sync[r][1];
    assign complete[r]  = start_sync[r][1] & stop_sync[r][1] & sel_sync[r][1] & fine_sync[r][1];
    assign stop_side[r] = stop_sync[r][1] | sel_sync[r][1] | fine_sync[r][1];
  end

  // Slot, counts and fine stage of the oldest record
  // The captures are stable for the two synchroniser cycles before they are read here.
  logic       oldest;
  logic [1:0] sel_index, slot;
  logic [6:0] start_p0, stop_p0, p0_diff;
  logic [4:0] fine;

  always_comb begin
    logic [3:0] sel_pick;

    sel_pick = (|sel_first[oldest]) ? sel_first[oldest] : sel_seen[oldest];
    casez (sel_pick)
      4'b???1: sel_index = 2'd0;
      4'b??10: sel_index = 2'd1;
      4'b?100: sel_index = 2'd2;
      default: sel_index = 2'd3;
    endcase
  end

  assign slot     = sel_index + 2'd1;
  assign start_p0 = {start_count_b[oldest], 1'b0} - {6'd0, start_divq[oldest]} + 7'd1;
  assign stop_p0  = slot[1] ? {stop_count_a[oldest], 1'b0} - {6'd0, stop_div[oldest]}
                            : {stop_count_b[oldest], 1'b0} - {6'd0, stop_divq[oldest]} + 7'd1;
  assign p0_diff  = stop_p0 - start_p0;

  // f is the lowest 4 L + n over the arbiters that count, each with its own captured lap; 16 when
  // none counts (the carry alone)
  always_comb begin
    fine = 5'd16;
    for (int k = 0; k < 4; k++)
      if (arb_counts[oldest][k] && arb_value[oldest][k] < fine) fine = arb_value[oldest][k];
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
  // Each record's timer starts two DIV edges after its START_Q, so the range closes 68 to 70 ns
  // after START_Q. A STOP captured by then gets FineGraceCycles more for its Vernier decision.
  // Records finish in the order of their STARTs, so only the oldest is read.
  logic [1:0] timed_out;
  logic       finish;

  assign finish = complete[oldest] | timed_out[oldest];

  for (genvar r = 0; r < 2; r++) begin : g_timer
    logic [5:0] count;
    logic [2:0] strays;
    logic       drop;

    assign timed_out[r] = started[r] & (count == 6'(TimeoutCycles - 2) & ~stop_sync[r][1]
                                        | count == 6'(TimeoutCycles + FineGraceCycles - 2));

    always_ff @(posedge div or negedge rstb)
      if (!rstb)                                   count <= '0;
      else if (clear_start[r] || !started[r])      count <= '0;
      else if (count != 6'(TimeoutCycles + FineGraceCycles - 2)) count <= count + 6'd1;

    // Stop-side captures with no START behind them
    always_ff @(posedge div or negedge rstb)
      if (!rstb) begin
        strays <= '0;
        drop   <= 1'b0;
      end else if (stop_side[r] && !started[r] && !drop) begin
        drop   <= strays == 3'(StrayCycles - 1);
        strays <= (strays == 3'(StrayCycles - 1)) ? '0 : strays + 3'd1;
      end else begin
        drop   <= finish && oldest == r;
        strays <= '0;
      end

    assign clear_stop[r] = drop;
  end

  always_ff @(posedge div or negedge rstb)
    if (!rstb) begin
      oldest       <= 1'b0;
      clear_start  <= '0;
      clear_miss   <= 1'b0;
      pending      <= 1'b0;
      held_slots   <= '0;
      held_fine    <= '0;
      held_timeout <= 1'b0;
      held_miss    <= 1'b0;
      gate_clrb    <= 1'b0;
    end else begin
      clear_start <= '0;
      clear_miss  <= 1'b0;
      pending     <= 1'b0;
      gate_clrb   <= 1'b1;

      if (finish) begin
        held_slots          <= {p0_signed, slot} + 10'd1;
        held_fine           <= fine;
        held_timeout        <= ~complete[oldest];
        held_miss           <= miss_sync[1];
        pending             <= 1'b1;
        clear_start[oldest] <= 1'b1;
        clear_miss          <= miss_sync[1];
        gate_clrb           <= complete[oldest];
        oldest              <= ~oldest;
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
