// Self-checking testbench of tdc_ctrl through its d_cosim wrapper, for Icarus and Verilator
`timescale 1ps / 1ps

module tdc_ctrl_tb;

  // Nominal timing at typical, in ps
  localparam longint Period = 1000;
  localparam longint P0Delay = 300;
  localparam longint Slot = 250;
  localparam longint FlopDelay = 100;
  localparam longint GateDelay = 30;
  localparam longint StartWidth = 2000;
  localparam longint FirstStage = 300;
  localparam longint RearmDelay = 400;
  localparam longint DivPeriod = 2 * Period;
  localparam longint RunLimit = 64'd100_000_000;

  localparam int MaxEvents = 128;
  localparam int SweepCount = 200;

  typedef enum int {
    EvStartQ,
    EvStopg,
    EvSel,
    EvArb,
    EvLapa,
    EvLapb,
    EvCarry,
    EvRearm,
    EvReset,
    EvCheckReset
  } event_kind_t;

  // Analog side
  logic       rstb, div, divq, start_q, stopg, carry;
  logic [3:0] sel, arb;
  logic [1:0] lapa, lapb;
  logic       p0, p2, div_at_p2;

  logic [17:0] cosim_in, cosim_out;
  logic [11:0] code;
  logic        valid, ovf, miss, ready, dll_en, gate_clrb;

  assign cosim_in = {carry, lapb, lapa, arb, sel, stopg, start_q, divq, div, rstb};
  assign {gate_clrb, dll_en, ready, miss, ovf, valid, code} = cosim_out;

  tdc_ctrl_cosim dut (
      .in (cosim_in),
      .out(cosim_out)
  );

  // DLL phases, divider and DIVQ retiming
  initial begin
    p0 = 1'b0;
    p2 = 1'b0;
    #(P0Delay);
    forever begin
      p0 = 1'b1;
      p2 = 1'b0;
      #(2 * Slot);
      p0 = 1'b0;
      p2 = 1'b1;
      #(2 * Slot);
    end
  end

  always @(posedge p0)
    if (rstb) begin
      #(FlopDelay);
      div = ~div;
    end

  // With skip_first_pulse set, DIVQ misses the first DIV pulse after a reset, as when the line
  // leaves reset with P2 high and its first rising P2 edge comes after DIV has fallen again.
  bit skip_first_pulse;

  always @(posedge p2) begin
    div_at_p2 = div;
    #(FlopDelay);
    if (skip_first_pulse && rstb && div_at_p2) skip_first_pulse = 1'b0;
    else divq = rstb ? div_at_p2 : 1'b0;
  end

  always @(negedge rstb) begin
    div  = 1'b0;
    divq = 1'b0;
  end

  // Output monitors
  int     valid_count, valid_long, startup_errors, gate_low_cycles;
  logic [17:0] unknown_mask;
  int     div_edges, first_p0;
  logic   last_valid;
  logic [11:0] got_code;
  logic   got_ovf, got_miss;
  longint valid_time;
  logic [11:0] code_log[16];
  logic        ovf_log[16], miss_log[16];

  // Every output bit that is ever unknown after the first reset is counted once.
  function automatic void note_unknowns();
    for (int b = 0; b < 18; b++)
      if (cosim_out[b] !== 1'b0 && cosim_out[b] !== 1'b1) unknown_mask[b] = 1'b1;
  endfunction

  always @(negedge rstb) div_edges = 0;

  always @(posedge div) if (rstb) div_edges = div_edges + 1;

  always @(negedge div) begin
    if ($time > 0) note_unknowns();
    if (rstb) begin
      if (dll_en !== (div_edges >= 8)) startup_errors = startup_errors + 1;
      if (ready !== (div_edges >= 128)) startup_errors = startup_errors + 1;
      if (gate_clrb === 1'b0) gate_low_cycles = gate_low_cycles + 1;
    end
    if (valid === 1'b1) begin
      if (last_valid) valid_long = valid_long + 1;
      code_log[valid_count % 16] = code;
      ovf_log[valid_count % 16]  = ovf;
      miss_log[valid_count % 16] = miss;
      valid_count = valid_count + 1;
      got_code    = code;
      got_ovf     = ovf;
      got_miss    = miss;
    end
    last_valid = valid;
  end

  always @(posedge valid) valid_time = $time;

  // First P0 edge after each reset release, as an absolute P0 index
  logic counting;

  always @(negedge rstb) counting = 1'b0;

  always @(posedge p0)
    if (rstb && !counting) begin
      counting = 1'b1;
      first_p0 = int'(($time - P0Delay) / Period);
    end

  // Event list, kept in time order
  longint      ev_time [MaxEvents];
  event_kind_t ev_kind [MaxEvents];
  int          ev_value[MaxEvents];
  int          ev_count;

  task automatic ev_clear();
    ev_count = 0;
  endtask

  task automatic ev_add(input longint at, input event_kind_t kind, input int value);
    int place;
    if (ev_count == MaxEvents) $fatal(1, "event list full");
    place = ev_count;
    while (place > 0 && ev_time[place-1] > at) begin
      ev_time[place]  = ev_time[place-1];
      ev_kind[place]  = ev_kind[place-1];
      ev_value[place] = ev_value[place-1];
      place = place - 1;
    end
    ev_time[place]  = at;
    ev_kind[place]  = kind;
    ev_value[place] = value;
    ev_count = ev_count + 1;
  endtask

  int reset_errors;

  task automatic ev_play();
    for (int i = 0; i < ev_count; i++) begin
      if (ev_time[i] > $time) #(ev_time[i] - $time);
      case (ev_kind[i])
        EvStartQ: start_q = ev_value[i][0];
        EvStopg:  stopg = ev_value[i][0];
        EvSel:    sel[ev_value[i]] = 1'b1;
        EvArb:    arb[ev_value[i]] = 1'b1;
        EvLapa:   lapa = ev_value[i][1:0];
        EvLapb:   lapb = ev_value[i][1:0];
        EvCarry:  carry = 1'b1;
        EvRearm: begin
          stopg = 1'b0;
          sel   = '0;
          arb   = '0;
          lapa  = '0;
          lapb  = '0;
          carry = 1'b0;
        end
        EvReset:  rstb = ev_value[i][0];
        EvCheckReset: begin
          note_unknowns();
          if (cosim_out !== 18'd0) reset_errors = reset_errors + 1;
        end
        default:  $fatal(1, "unknown event kind");
      endcase
    end
    ev_count = 0;
  endtask

  // Event generator
  // START_Q follows START by one P0 delay, one slot and a flop delay. STOP in slot s launches
  // the selector of phase (s + 3) mod 4, and the Vernier decides at stage f, one slot per stage
  // after the first stage.

  function automatic longint next_edge(input longint margin);
    return (($time + margin) / Period + 1) * Period;
  endfunction

  task automatic add_start(input longint edge_time);
    ev_add(edge_time + P0Delay + Slot + FlopDelay, EvStartQ, 1);
    ev_add(edge_time + StartWidth + P0Delay + Slot + FlopDelay, EvStartQ, 0);
  endtask

  // A lap copy steps at the same instant as one arbiter decides. We move the step 1 ps before
  // or after that instant on alternate STOPs, so a read of the changing copy fails either way.
  longint lap_skew = 1;

  task automatic add_stop(input longint stop_time, input bit decide, output int slot,
                          output int fine, output longint p0_index);
    longint phase, delta, select_time, stage_time, slot_ps, fine_ps;
    int     j;

    p0_index = (stop_time - P0Delay) / Period;
    phase    = stop_time - P0Delay - p0_index * Period;
    slot     = int'(phase / Slot);
    slot_ps  = longint'(slot);
    delta    = (slot_ps + 1) * Slot - phase;
    fine     = int'((delta * 64 + 999) / 1000);
    if (fine < 1) fine = 1;
    if (fine > 16) fine = 16;
    fine_ps  = longint'(fine);
    j = (slot + 3) % 4;
    select_time = P0Delay + p0_index * Period + (slot_ps + 3) * Slot + FlopDelay;
    lap_skew = -lap_skew;

    ev_add(stop_time + GateDelay, EvStopg, 1);
    ev_add(select_time, EvSel, j);

    for (int stage = 1; stage <= fine; stage++) begin
      stage_time = select_time + FirstStage + (longint'(stage) - 1) * Slot + lap_skew;
      if (stage % 4 == 2) ev_add(stage_time, EvLapb, (stage / 4 + 1) % 4);
      if (stage % 4 == 0) ev_add(stage_time, EvLapa, (stage / 4) % 4);
      if (stage == 16) ev_add(stage_time, EvCarry, 1);
    end
    stage_time = select_time + FirstStage + (fine_ps - 1) * Slot;
    if (decide) begin
      ev_add(stage_time, EvArb, (fine - 1) % 4);
      ev_add(stage_time + Slot, EvArb, fine % 4);
    end
    ev_add(stage_time + RearmDelay, EvRearm, 0);
  endtask

  function automatic int expected_raw(input longint start_edge, input longint stop_p0,
                                      input int slot, input int fine);
    longint n;
    n = 4 * (stop_p0 - start_edge / Period) + longint'(slot) + 3;
    return int'(16 * (n - 2) - longint'(fine));
  endfunction

  function automatic int clip(input int raw);
    return raw < 0 ? 0 : raw > 4095 ? 4095 : raw;
  endfunction

  // Case bookkeeping
  int passed, failed;
  bit finished = 1'b0;

  task automatic report(input bit ok, input string name, input string detail);
    if (ok) passed = passed + 1;
    else failed = failed + 1;
    $display("%s %s: %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic wait_quiet(input longint duration);
    #(duration);
  endtask

  // One conversion, checked for exactly one VALID with the expected code, OVF and MISS
  task automatic check_one(input string name, input int raw, input bit want_miss,
                           input int valid_before);
    int  want;
    bit  want_ovf, ok;
    want     = clip(raw);
    want_ovf = raw != want;
    ok = valid_count == valid_before + 1 && got_code == 12'(want) && got_ovf == want_ovf
         && got_miss == want_miss;
    report(ok, name, $sformatf("code %0d ovf %0d miss %0d, expected %0d %0d %0d, %0d VALID",
                               got_code, got_ovf, got_miss, want, want_ovf, want_miss,
                               valid_count - valid_before));
  endtask

  task automatic convert(input string name, input longint start_edge, input longint interval,
                         input bit decide, output int raw);
    int     slot, fine, valids;
    longint stop_p0;
    valids = valid_count;
    ev_clear();
    add_start(start_edge);
    add_stop(start_edge + interval, decide, slot, fine, stop_p0);
    ev_play();
    wait_quiet(10 * DivPeriod);
    raw = expected_raw(start_edge, stop_p0, slot, fine);
    check_one(name, raw, 1'b0, valids);
  endtask

  task automatic interval_case(input string name, input longint interval);
    int raw;
    convert(name, next_edge(20_000), interval, 1'b1, raw);
  endtask

  // Two arbiters that fire 10 ps apart: the arbiter of stage f (the lowest 4 L + n) at t_low
  // and the arbiter of stage f + 1 at t_high, both after the slow edge of stage f, as when a late
  // decision meets the next stage's. The code must follow f, whichever of the two fires first.
  task automatic pair_case(input string name, input int want_fine, input longint t_low,
                           input longint t_high);
    int     raw, valids, slot, fine;
    longint stop_p0, edge_time, stage_time, delta;
    valids    = valid_count;
    edge_time = next_edge(20_000);
    delta     = (longint'(want_fine) * 15625 - 7812) / 1000;
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 7 * Period + P0Delay + 2 * Slot - delta, 1'b0, slot, fine, stop_p0);
    if (fine != want_fine) $fatal(1, "pair_case: stage %0d instead of %0d", fine, want_fine);
    stage_time = P0Delay + stop_p0 * Period + (longint'(slot) + 3) * Slot + FlopDelay + FirstStage
                 + (longint'(fine) - 1) * Slot;
    ev_add(stage_time + t_low, EvArb, (fine - 1) % 4);
    ev_add(stage_time + t_high, EvArb, fine % 4);
    ev_play();
    wait_quiet(10 * DivPeriod);
    raw = expected_raw(edge_time, stop_p0, slot, fine);
    check_one(name, raw, 1'b0, valids);
  endtask

  // A conversion, then a second START on the first clock edge at least gap after its STOP, with
  // the second STOP interval2 later. Both must give their own code and OVF, without MISS.
  task automatic back_to_back(input longint interval1, input longint gap, input longint interval2,
                              output bit ok, output string detail);
    int     valids, slot, fine, raw1, raw2, want1, want2;
    longint edge1, edge2, stop_p0, last_event;
    valids = valid_count;
    edge1  = next_edge(20_000);
    ev_clear();
    add_start(edge1);
    add_stop(edge1 + interval1, 1'b1, slot, fine, stop_p0);
    raw1  = expected_raw(edge1, stop_p0, slot, fine);
    edge2 = ((edge1 + interval1 + gap - P0Delay - Slot - FlopDelay - GateDelay) / Period + 1) * Period;
    last_event = ev_time[ev_count-1];
    if (edge2 + P0Delay + Slot + FlopDelay <= last_event)
      $fatal(1, "back_to_back: second START_Q before the first conversion's last event");
    add_start(edge2);
    add_stop(edge2 + interval2, 1'b1, slot, fine, stop_p0);
    raw2 = expected_raw(edge2, stop_p0, slot, fine);
    ev_play();
    wait_quiet(12 * DivPeriod);
    want1 = clip(raw1);
    want2 = clip(raw2);
    ok = valid_count == valids + 2
         && code_log[valids % 16] == 12'(want1) && ovf_log[valids % 16] == (raw1 != want1)
         && !miss_log[valids % 16] && code_log[(valids + 1) % 16] == 12'(want2)
         && ovf_log[(valids + 1) % 16] == (raw2 != want2) && !miss_log[(valids + 1) % 16];
    detail = $sformatf("codes %0d %0d, expected %0d %0d, %0d VALID", code_log[valids % 16],
                       code_log[(valids + 1) % 16], want1, want2, valid_count - valids);
  endtask

  // Start edge whose P0 edge is the odd (div rises) or even P0 edge since reset
  function automatic longint edge_of_parity(input bit odd);
    longint edge_time;
    edge_time = next_edge(20_000);
    if (((edge_time / Period - longint'(first_p0) + 1) % 2 == 1) != odd)
      edge_time = edge_time + Period;
    return edge_time;
  endfunction

  // Minimal linear congruential generator, so both simulators draw the same intervals
  int unsigned lcg_state;

  function automatic int unsigned lcg_next();
    lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
    return lcg_state;
  endfunction

  initial begin
    int     raw, valids, slot, fine, gate_before, errors_before;
    longint edge_time, stop_p0, start_q_time, valid_offset;
    string  name;

    rstb = 1'b0;
    div = 1'b0;
    divq = 1'b0;
    start_q = 1'b0;
    stopg = 1'b0;
    sel = '0;
    arb = '0;
    lapa = '0;
    lapb = '0;
    carry = 1'b0;
    valid_count = 0;
    valid_long = 0;
    unknown_mask = '0;
    startup_errors = 0;
    reset_errors = 0;
    gate_low_cycles = 0;
    last_valid = 1'b0;
    got_code = '0;
    got_ovf = 1'b0;
    got_miss = 1'b0;
    passed = 0;
    failed = 0;
    ev_count = 0;
    lcg_state = 32'd1;
    skip_first_pulse = 1'b0;

    // Reset and start-up
    #(5_150);
    note_unknowns();
    if (cosim_out !== 18'd0) reset_errors = reset_errors + 1;
    rstb = 1'b1;
    wait_quiet(140 * DivPeriod);
    report(reset_errors == 0 && startup_errors == 0 && unknown_mask == 0 && ready === 1'b1
           && dll_en === 1'b1 && gate_clrb === 1'b1 && valid_count == 0,
           "power-up reset", $sformatf("DLL_EN at div edge 8, READY at 128, %0d errors",
                                       reset_errors + startup_errors + $countones(unknown_mask)));

    // Intervals across the range
    convert("T = 0.1 ns on an odd P0 edge, STOP ahead of START_Q", edge_of_parity(1'b1), 100,
            1'b1, raw);
    convert("T = 0.1 ns on an even P0 edge, STOP ahead of START_Q", edge_of_parity(1'b0), 100,
            1'b1, raw);
    interval_case("T = 0.4 ns, STOP ahead of START_Q", 400);
    interval_case("T = 2 ns", 2_000);
    interval_case("T = 63.9 ns", 63_900);
    interval_case("T = 64.5 ns", 64_500);

    // START parity
    edge_time = edge_of_parity(1'b1);
    convert("START on an odd P0 edge, T = 10.37 ns", edge_time, 10_370, 1'b1, raw);
    valid_offset = valid_time - edge_time;
    convert("START on an even P0 edge, T = 10.37 ns", edge_of_parity(1'b0), 10_370, 1'b1, raw);

    // Every slot and fine stage, with the interval chosen from the stage's bin centre
    for (int s = 0; s < 4; s++) begin
      for (int i = 0; i < 5; i++) begin
        int     want_fine;
        longint delta;
        want_fine = (i == 0) ? 1 : 4 * i;
        delta     = (want_fine * 15625 - 7812) / 1000;
        edge_time = next_edge(20_000);
        name = $sformatf("STOP in slot %0d, f = %0d", s, want_fine);
        convert(name, edge_time,
                7 * Period + P0Delay + (longint'(s) + 1) * Slot - delta, 1'b1, raw);
      end
    end

    // No arbiter decides, so the carry alone gives f = 16
    edge_time = next_edge(20_000);
    convert("carry without a decision", edge_time, 5 * Period + P0Delay + 2, 1'b0, raw);

    // Late decisions 10 ps apart, in both orders: inside lap 3 (stages 1 and 2, f = 13), across
    // the lap boundary (stage 4 of lap 2 reading LAPB, then stage 1 of lap 3, f = 12), and at the
    // end of the range, where both fire after the carry and f stays 16
    pair_case("late stage 1 of lap 3 10 ps before stage 2", 13, Slot - 10, Slot);
    pair_case("stage 2 of lap 3 10 ps before late stage 1", 13, Slot + 10, Slot);
    pair_case("late stage 4 of lap 2 10 ps before stage 1 of lap 3", 12, Slot - 10, Slot);
    pair_case("stage 1 of lap 3 10 ps before late stage 4 of lap 2", 12, Slot + 10, Slot);
    pair_case("late stage 16 10 ps before stage 1 after the carry", 16, Slot - 10, Slot);
    pair_case("stage 1 after the carry 10 ps before late stage 16", 16, Slot + 10, Slot);

    // A second STOP 3.25 ns later, in another slot, that leaks through the gate with its own
    // selector and arbiter events
    valids = valid_count;
    edge_time = next_edge(20_000);
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 10_370, 1'b1, slot, fine, stop_p0);
    raw = expected_raw(edge_time, stop_p0, slot, fine);
    add_stop(edge_time + 13_620, 1'b1, slot, fine, stop_p0);
    ev_play();
    wait_quiet(12 * DivPeriod);
    check_one("second STOP 3.25 ns after the first", raw, 1'b0, valids);
    interval_case("conversion after the second STOP", 7_777);

    // A stray STOP with no START, then a conversion 24 ns later
    valids = valid_count;
    edge_time = next_edge(20_000);
    ev_clear();
    add_stop(edge_time + 3_333, 1'b1, slot, fine, stop_p0);
    add_start(edge_time + 24 * Period);
    add_stop(edge_time + 24 * Period + 5_555, 1'b1, slot, fine, stop_p0);
    ev_play();
    wait_quiet(12 * DivPeriod);
    check_one("stray STOP before START", expected_raw(edge_time + 24 * Period, stop_p0, slot,
                                                       fine), 1'b0, valids);

    // A START while busy is flagged with the next VALID, and the flag is gone after that
    valids = valid_count;
    edge_time = next_edge(20_000);
    ev_clear();
    add_start(edge_time);
    add_start(edge_time + 5 * Period);
    add_stop(edge_time + 20_120, 1'b1, slot, fine, stop_p0);
    ev_play();
    wait_quiet(12 * DivPeriod);
    check_one("MISS on a START while busy", expected_raw(edge_time, stop_p0, slot, fine), 1'b1,
              valids);
    interval_case("MISS cleared on the next conversion", 20_120);

    // A START right after a conversion is taken, and a START while it still waits for its STOP
    // is a miss: that STOP then ends the first of the two
    valids = valid_count;
    edge_time = edge_of_parity(1'b1);
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 10_370, 1'b1, slot, fine, stop_p0);
    start_q_time = (edge_time + valid_offset - 1650) / Period * Period;
    add_start(start_q_time);
    ev_play();
    wait_quiet(12 * DivPeriod);
    check_one("START in the flag clear, conversion before it",
              expected_raw(edge_time, stop_p0, slot, fine), 1'b0, valids);
    valids = valid_count;
    edge_time = next_edge(20_000);
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 9_999, 1'b1, slot, fine, stop_p0);
    ev_play();
    wait_quiet(12 * DivPeriod);
    check_one("START while the START in the flag clear waits, MISS on the next VALID",
              expected_raw(start_q_time, stop_p0, slot, fine), 1'b1, valids);

    // Conversions back to back: the next START a few ns after STOP, with short and long intervals
    for (int g = 4; g <= 8; g++)
      for (int t = 0; t < 3; t++) begin
        longint second;
        bit     ok;
        string  detail;
        second = (t == 0) ? 2_000 : (t == 1) ? 3_300 : 5_370;
        back_to_back(10_370, longint'(g) * Period, second, ok, detail);
        report(ok, $sformatf("START %0d ns after STOP, then T = %0d ps", g, second), detail);
      end
    begin
      bit    ok;
      string detail;
      back_to_back(7 * Period + P0Delay + Slot - 3, 5 * Period, 2_000, ok, detail);
      report(ok, "START 5 ns after a four-lap STOP", detail);
    end

    // No STOP: range timeout
    valids = valid_count;
    gate_before = gate_low_cycles;
    edge_time = next_edge(20_000);
    start_q_time = edge_time + P0Delay + Slot + FlopDelay;
    ev_clear();
    add_start(edge_time);
    ev_play();
    wait_quiet(45 * DivPeriod);
    report(valid_count == valids + 1 && got_code == 12'd4095 && got_ovf && !got_miss
           && gate_low_cycles == gate_before + 1 && valid_time - start_q_time >= 68_000
           && valid_time - start_q_time <= 76_000,
           "timeout without STOP",
           $sformatf("code %0d ovf %0d, VALID %0d ps after START_Q, GATE_CLRB low %0d cycles",
                     got_code, got_ovf, valid_time - start_q_time,
                     gate_low_cycles - gate_before));

    // A STOP after the timeout is ignored
    valids = valid_count;
    edge_time = next_edge(20_000);
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 76_000, 1'b1, slot, fine, stop_p0);
    ev_play();
    wait_quiet(12 * DivPeriod);
    report(valid_count == valids + 1 && got_code == 12'd4095 && got_ovf,
           "STOP after the timeout ignored",
           $sformatf("code %0d ovf %0d, %0d VALID", got_code, got_ovf, valid_count - valids));
    interval_case("conversion after the late STOP", 33_333);

    // Reset in the middle of a conversion, then a normal conversion
    valids = valid_count;
    errors_before = startup_errors;
    reset_errors = 0;
    edge_time = next_edge(20_000);
    ev_clear();
    add_start(edge_time);
    add_stop(edge_time + 30_000, 1'b1, slot, fine, stop_p0);
    ev_add(edge_time + 12_450, EvReset, 0);
    ev_add(edge_time + 12_460, EvCheckReset, 0);
    ev_add(edge_time + 31_000, EvCheckReset, 0);
    ev_add(edge_time + 40_450, EvReset, 1);
    ev_play();
    wait_quiet(140 * DivPeriod);
    report(reset_errors == 0 && startup_errors == errors_before && valid_count == valids
           && ready === 1'b1 && dll_en === 1'b1 && gate_clrb === 1'b1,
           "reset during a conversion",
           $sformatf("%0d VALID, %0d output errors", valid_count - valids,
                     reset_errors + startup_errors - errors_before));
    interval_case("conversion after reset", 41_250);

    // Reset where DIVQ misses the first DIV pulse, then STOP in every slot
    valids = valid_count;
    wait_quiet(next_edge(2 * Period) + P0Delay - 400 - $time);
    rstb = 1'b0;
    wait_quiet(3 * Period);
    skip_first_pulse = 1'b1;
    rstb = 1'b1;
    wait_quiet(140 * DivPeriod);
    report(!skip_first_pulse && valid_count == valids && ready === 1'b1,
           "reset with DIVQ missing the first DIV pulse",
           $sformatf("pulse skipped %0d, %0d VALID", !skip_first_pulse, valid_count - valids));
    for (int s = 0; s < 4; s++)
      interval_case($sformatf("after the skipped pulse, STOP in slot %0d", s),
                    10_000 + longint'(s) * Slot + 120);

    // Fixed-seed sweep over the range and both START parities. Every other conversion gets a
    // second STOP that leaks through up to 12 ns after the re-arm, which must change nothing.
    begin
      int misses;
      misses = 0;
      for (int n = 0; n < SweepCount; n++) begin
        longint      interval, last_event;
        int          want, late_slot, late_fine;
        longint      late_p0;
        int unsigned draw;
        draw      = lcg_next() % 32'd66_000;
        interval  = 200 + longint'(draw);
        draw      = lcg_next() % 32'd2;
        edge_time = next_edge(20_000 + longint'(draw) * Period);
        draw      = lcg_next() % 32'd12_000;
        valids    = valid_count;
        ev_clear();
        add_start(edge_time);
        add_stop(edge_time + interval, 1'b1, slot, fine, stop_p0);
        raw = expected_raw(edge_time, stop_p0, slot, fine);
        last_event = ev_time[ev_count-1];
        if (n % 2 == 1)
          add_stop(last_event + 10 + longint'(draw), 1'b1, late_slot, late_fine, late_p0);
        ev_play();
        wait_quiet(10 * DivPeriod);
        want = clip(raw);
        if (!(valid_count == valids + 1 && got_code == 12'(want) && got_ovf == (raw != want)))
        begin
          misses = misses + 1;
          $display("  sweep miss: T = %0d ps, code %0d, expected %0d", interval, got_code,
                   want);
        end
      end
      report(misses == 0, $sformatf("sweep of %0d intervals, half with a late second STOP",
                                    SweepCount),
             $sformatf("%0d wrong codes", misses));
    end

    // Fixed-seed pairs back to back: any interval, the next START 5.5 to 9.5 ns after STOP
    begin
      int misses;
      misses = 0;
      for (int n = 0; n < SweepCount / 2; n++) begin
        longint      first, gap, second;
        bit          ok;
        string       detail;
        int unsigned draw;
        draw   = lcg_next() % 32'd66_000;
        first  = 200 + longint'(draw);
        draw   = lcg_next() % 32'd4_000;
        gap    = 5_500 + longint'(draw);
        draw   = lcg_next() % 32'd62_000;
        second = 2_000 + longint'(draw);
        back_to_back(first, gap, second, ok, detail);
        if (!ok) begin
          misses = misses + 1;
          $display("  pair miss: T = %0d ps, gap %0d ps, T = %0d ps: %s", first, gap, second, detail);
        end
      end
      report(misses == 0, $sformatf("sweep of %0d pairs back to back", SweepCount / 2),
             $sformatf("%0d wrong pairs", misses));
    end

    report(unknown_mask == 0 && valid_long == 0 && startup_errors == 0, "whole run",
           $sformatf("%0d unknown output bits, %0d long VALID pulses, %0d start-up errors",
                     $countones(unknown_mask), valid_long, startup_errors));

    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", $countones(unknown_mask));
    finished = 1'b1;
    if (failed != 0) begin
      $display("%0d passed, %0d failed", passed, failed);
      $fatal(1, "tdc_ctrl_tb failed");
    end
    $finish(0);
  end

  // A passing summary is printed from here, so that it follows the simulator's $finish message
  final if (finished && failed == 0) $display("%0d passed, %0d failed", passed, failed);

  initial begin
    #(RunLimit);
    $display("time-out after %0d ps", RunLimit);
    $fatal(1, "tdc_ctrl_tb time-out");
  end

endmodule
