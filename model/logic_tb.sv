// Self-checking bench of the controller's RTL around the real-number model (model/logic.sh)
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real FIRST_EDGE_NS = 25.0;
  localparam real RESET_RELEASE_NS = 40.0;

  // Limits of the specification (signoff/jerrail.limits.toml) and its window bounds
  localparam real HALF_MEAN_MIN_V = 0.70;
  localparam real HALF_MEAN_MAX_V = 0.86;
  localparam real THIRD_MEAN_MIN_V = 0.45;
  localparam real THIRD_MEAN_MAX_V = 0.59;
  localparam real RIPPLE_MAX_MV = 50.0;
  localparam real THIRD_LOW_V = 0.505;
  localparam real THIRD_HIGH_V = 0.535;
  localparam real HALF_LOW_V = 0.765;
  localparam real HALF_HIGH_V = 0.795;

  // A ratio change must bring vout into the new window within 5 us (rows ratio_down_*_enter)
  localparam int ENTRY_CYCLES = 100;

  localparam int SETTLE_CYCLES = 600;
  localparam int WINDOW_CYCLES = 200;
  localparam int MISSES = 64;

  wire        clk;
  logic       rst_n;
  logic       en = 1'b1;
  logic       mode = 1'b1;
  real        load_a = 300.0e-6;
  wire        ph1_req;
  wire        half_sel;
  wire        sink_en;
  wire  [5:0] density;
  wire        below;
  wire        above;
  real        vout;
  real        iin;

  jerrail_rn #(
      .PERIOD_NS(PERIOD_NS),
      .FIRST_EDGE_NS(FIRST_EDGE_NS)
  ) rn (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .mode(mode),
      .i_load(load_a),
      .below(below),
      .above(above),
      .ph1_req(ph1_req),
      .half_sel(half_sel),
      .sink_en(sink_en),
      .density(density),
      .vout(vout),
      .iin(iin)
  );

  // Known misses: `name reason`, a line each
  string miss_name[MISSES];
  string miss_reason[MISSES];
  bit    miss_seen[MISSES];
  int    miss_count = 0;

  task automatic read_misses(input string path);
    int    file;
    string line;
    string text;
    string name;
    string reason;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open the list of known misses %s", path);
    while ($fgets(line, file)) begin
      text = rn.model.without_comment(line);
      if ($sscanf(text, "%s", name) != 1) continue;
      if (miss_count == MISSES) $fatal(1, "logic_tb: more than %0d known misses", MISSES);
      miss_name[miss_count] = name;
      reason = text.substr(name.len(), text.len() - 1);
      while (reason.len() > 0 && (reason[0] == " " || reason[0] == 8'd9))
        reason = reason.substr(1, reason.len() - 1);
      miss_reason[miss_count] = reason;
      miss_seen[miss_count] = 1'b0;
      miss_count++;
    end
    $fclose(file);
  endtask

  int passed = 0;
  int failures = 0;
  int known = 0;

  task automatic report(input string name, input bit ok, input string detail);
    int listed;
    listed = -1;
    for (int index = 0; index < miss_count; index++)
      if (miss_name[index] == name) listed = index;
    if (listed >= 0) miss_seen[listed] = 1'b1;
    if (ok && listed >= 0) begin
      failures++;
      $display("FAIL %s %s (it passes, but model/logic_misses.txt lists it as a known miss)", name, detail);
    end else if (ok) begin
      passed++;
      $display("PASS %s %s", name, detail);
    end else if (listed >= 0) begin
      known++;
      $display("FAIL %s %s (known miss: %s)", name, detail, miss_reason[listed]);
    end else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // Edge history: the samples and pins at each rising edge, and whether the edge started a pulse
  localparam int HISTORY = 16;
  int  edge_count = 0;
  bit  sample_below[HISTORY];
  bit  sample_above[HISTORY];
  bit  counted_below[HISTORY];
  bit  counted_above[HISTORY];
  bit  level_en[HISTORY];
  bit  level_rst_n[HISTORY];
  int  frame_position[HISTORY];
  int  since_release = 0;
  bit  reset_fell = 1'b0;
  // The mode pin as the controller samples it: set to the 1/2 ratio by the reset, at once
  bit  mode_sampled = 1'b1;

  // Forced runs that count in the frame balance: from the first sample that is not `below` after a
  // reset, en low or a change of the select, and not in the cycle of such a change; a run of one
  // sign counts after a forced run of the same sign, after 4 or more free samples, or after a run
  // that did not count, and a run of the other sign that comes sooner does not; an `above` run
  // counts no further once a frame of eight counted `above` has ended inside it
  bit  run_landed;
  bit  run_above;
  bit  run_counts;
  int  run_gap;
  bit  run_spent;

  task automatic runs_reset();
    run_landed = 1'b0;
    run_above = 1'b0;
    run_counts = 1'b1;
    run_gap = 4;
    run_spent = 1'b0;
  endtask

  initial runs_reset();

  always @(negedge rst_n) begin
    reset_fell = 1'b1;
    mode_sampled = 1'b1;
    runs_reset();
  end

  // Rule monitors, with how often each was exercised
  int below_checked = 0;
  int below_missed = 0;
  int above_checked = 0;
  int above_missed = 0;
  int frames_checked = 0;
  int frames_all_below = 0;
  int frames_all_above = 0;
  int density_errors = 0;
  int disabled_edges = 0;
  int disabled_pulses = 0;
  int sink_disabled = 0;
  int sink_checked = 0;
  int select_checked = 0;
  int select_errors = 0;
  int select_in_ph1 = 0;
  real ph1_rise_ns = -1.0;

  function automatic int slot(input int index);
    return ((index % HISTORY) + HISTORY) % HISTORY;
  endfunction

  task automatic density_error(input string what);
    density_errors++;
    if (density_errors <= 5) $display("  density rule at %0t: %s", $realtime, what);
  endtask

  always @(posedge clk) begin
    int  index;
    int  density_was;
    int  density_now;
    int  change;
    int  balance;
    int  step;
    bit  whole;
    bit  all_below;
    bit  all_above;
    bit  expected_select;
    bit  select_at_edge;
    bit  select_moved;
    bit  spent_frame;

    index = edge_count;
    select_at_edge = half_sel;
    edge_count++;
    sample_below[slot(index)] = below;
    sample_above[slot(index)] = above;
    level_en[slot(index)] = en;
    level_rst_n[slot(index)] = rst_n;
    if (!rst_n || reset_fell) since_release = 0;
    if (rst_n) since_release++;
    reset_fell = 1'b0;
    frame_position[slot(index)] = since_release;
    density_was = density;
    // The select takes the mode sample of the edge before (review case M2)
    expected_select = mode_sampled;
    mode_sampled = rst_n ? mode : 1'b1;
    counted_below[slot(index)] = 1'b0;
    counted_above[slot(index)] = 1'b0;
    if (!rst_n || !en || mode_sampled != expected_select) runs_reset();
    else begin
      if (below || above) begin
        if (run_gap != 0 || below == run_above)
          run_counts = below != run_above || !run_counts || run_gap >= 4;
        run_above = !below;
        run_gap = 0;
        counted_below[slot(index)] = run_landed && run_counts && below;
        counted_above[slot(index)] = run_landed && run_counts && above && !below && !run_spent;
      end else if (run_gap < 4) run_gap++;
      if (!below) run_landed = 1'b1;
      if (!above || below) run_spent = 1'b0;
      // the sample of the eighth edge after the reset closes the frame that it is counted in
      if (since_release > 0 && since_release % 8 == 7) begin
        spent_frame = 1'b1;
        for (int back = 0; back < 8; back++) spent_frame &= counted_above[slot(index - back)];
        if (spent_frame) run_spent = 1'b1;
      end
    end
    if (!rst_n || !en) disabled_edges++;

    #1;
    select_moved = half_sel !== select_at_edge;
    density_now = density;
    change = density_now - density_was;
    select_checked++;
    if (half_sel !== expected_select) begin
      select_errors++;
      if (select_errors <= 5)
        $display("  ratio select at %0t: half_sel %b, mode was %b", $realtime, half_sel, expected_select);
    end

    // N moves only at a frame's end (every eighth edge after the reset), by one towards the side
    // with more counted samples, by eight (up to 63) after eight counted `below` samples, not at all
    // after eight counted `above` samples, and not with en low. The frame ending at edge e counted
    // the samples taken at edges e-8 to e-1 (the first frame after a reset counts its reset sample
    // as neither).
    if (since_release > 0 && since_release % 8 == 0) begin
      whole = 1'b1;
      balance = 0;
      all_below = 1'b1;
      all_above = 1'b1;
      for (int back = 1; back <= 8; back++) begin
        step = slot(index - back);
        whole &= level_en[step] && level_rst_n[step] && frame_position[step] >= 1;
        balance += (counted_below[step] ? 1 : 0) - (counted_above[step] ? 1 : 0);
        all_below &= counted_below[step];
        all_above &= counted_above[step];
      end
      whole &= en && level_en[slot(index)];
      if (whole) begin
        frames_checked++;
        frames_all_below += all_below;
        frames_all_above += all_above;
        if (all_below && change != (density_was + 8 > 63 ? 63 - density_was : 8))
          density_error($sformatf("N %0d to %0d after a frame of eight below", density_was, density_now));
        else if (all_above && change != 0)
          density_error($sformatf("N %0d to %0d after a frame of eight above", density_was, density_now));
        else if (!all_below && !all_above && balance > 0 && change != (density_was == 63 ? 0 : 1))
          density_error($sformatf("N %0d to %0d, frame balance %0d", density_was, density_now, balance));
        else if (!all_below && !all_above && balance < 0 && change != (density_was == 0 ? 0 : -1))
          density_error($sformatf("N %0d to %0d, frame balance %0d", density_was, density_now, balance));
        else if (balance == 0 && change != 0)
          density_error($sformatf("N %0d to %0d, frame balance 0", density_was, density_now));
      end else if (change > 1 || change < -1)
        density_error($sformatf("N %0d to %0d in a frame with en or rst_n low", density_was, density_now));
      else if (!level_en[slot(index - 1)] && change != 0)
        density_error($sformatf("N %0d to %0d with en low", density_was, density_now));
    end else if (rst_n && change != 0)
      density_error($sformatf("N %0d to %0d inside a frame (edge %0d after the reset)", density_was, density_now,
                              since_release));

    // A sample decides the cycle after the next edge: `below` fires it, `above` alone skips it,
    // whenever en and rst_n stay high over both edges, except in the cycle where the ratio select
    // moves, which fires nothing (ratio_select_in_ph2)
    #(PERIOD_NS / 4 - 1);
    if (index >= 1 && level_en[slot(index - 1)] && level_rst_n[slot(index - 1)]
        && level_en[slot(index)] && level_rst_n[slot(index)] && !select_moved) begin
      if (sample_below[slot(index - 1)]) begin
        below_checked++;
        if (ph1_req !== 1'b1) begin
          below_missed++;
          if (below_missed <= 5) $display("  below sample at edge %0d: no pulse at the next edge", index - 1);
        end
      end else if (sample_above[slot(index - 1)]) begin
        above_checked++;
        if (ph1_req !== 1'b0) begin
          above_missed++;
          if (above_missed <= 5) $display("  above sample at edge %0d: a pulse at the next edge", index - 1);
        end
      end
    end
  end

  // Nothing fires with en or rst_n low, and the sink is off then
  always @(posedge ph1_req) begin
    ph1_rise_ns = $realtime;
    if (en !== 1'b1 || rst_n !== 1'b1) begin
      disabled_pulses++;
      if (disabled_pulses <= 5) $display("  pulse at %0t with en %b and rst_n %b", $realtime, en, rst_n);
    end
  end

  always @(sink_en or en or rst_n) begin
    #0.1;
    if (en !== 1'b1 || rst_n !== 1'b1) begin
      sink_checked++;
      if (sink_en === 1'b1) sink_disabled++;
    end
  end

  // The ratio select moves only while the cell rests in Ph2 (review case M2): never inside a Ph1
  // pulse, and never at the edge that starts one (the clock gate's output follows 1 ns later here)
  always @(half_sel) begin
    if (ph1_req === 1'b1) begin
      select_in_ph1++;
      if (select_in_ph1 <= 5) $display("  half_sel moved to %b inside a Ph1 pulse at %0t", half_sel, $realtime);
    end
    #2;
    if (ph1_req === 1'b1 && $realtime - ph1_rise_ns < 2.5) begin
      select_in_ph1++;
      if (select_in_ph1 <= 5) $display("  half_sel moved to %b at the edge of a Ph1 pulse at %0t", half_sel, $realtime);
    end
  end

  // Output over a window of clock cycles
  bit  measuring = 1'b0;
  real vout_low;
  real vout_high;
  int  sink_cycles;
  // Cycles with sink_en high where the sink must be off: every measured window (600 cycles or more
  // after any entry to the 1/3 ratio) and the last 1 us of each ratio_down case (review case M3)
  int  sink_cycles_settled = 0;

  always @(rn.model.stepped) begin
    if (measuring) begin
      if (vout < vout_low) vout_low = vout;
      if (vout > vout_high) vout_high = vout;
    end
  end

  task automatic quarter();
    @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Mean inside the ratio's limits and ripple at most 50 mV over a window from the next edge
  task automatic window(input string name, input bit half, input int count, input bit check_ripple);
    real integral;
    real mean;
    real ripple;
    real low_limit;
    real high_limit;
    int  density_first;
    @(posedge clk);
    integral = rn.model.vout_time_integral;
    vout_low = vout;
    vout_high = vout;
    sink_cycles = 0;
    density_first = density;
    measuring = 1'b1;
    repeat (count) begin
      @(posedge clk);
      sink_cycles += sink_en;
    end
    measuring = 1'b0;
    sink_cycles_settled += sink_cycles;
    mean = (rn.model.vout_time_integral - integral) / (count * PERIOD_NS * 1.0e-9);
    ripple = 1.0e3 * (vout_high - vout_low);
    low_limit = half ? HALF_MEAN_MIN_V : THIRD_MEAN_MIN_V;
    high_limit = half ? HALF_MEAN_MAX_V : THIRD_MEAN_MAX_V;
    report({name, "_mean"}, mean >= low_limit && mean <= high_limit,
           $sformatf("(%.4f V, limits %.2f to %.2f V; ripple %.1f mV, N %0d to %0d, sink on %0d cycles)",
                     mean, low_limit, high_limit, ripple, density_first, density, sink_cycles));
    if (check_ripple)
      report({name, "_ripple"}, ripple <= RIPPLE_MAX_MV,
             $sformatf("(%.1f mV, %.4f to %.4f V)", ripple, vout_low, vout_high));
  endtask

  // Steady load: settle, then a window
  task automatic steady(input string name, input real load_ua);
    quarter();
    load_a = 1.0e-6 * load_ua;
    cycles(SETTLE_CYCLES);
    window(name, mode, WINDOW_CYCLES, 1'b1);
  endtask

  // A load step, and the window of the cycles right after it. Its ripple is printed, and judged
  // only where a row of the sign-off bounds it (the return of 300 uA from idle, row wake_ripple).
  task automatic load_step(input string name, input real load_ua, input bit check_ripple);
    quarter();
    load_a = 1.0e-6 * load_ua;
    window(name, mode, WINDOW_CYCLES, check_ripple);
  endtask

  // Cycles until vout is inside or under the 1/3 window, or above the 1/2 window's low bound
  task automatic entry(input string name, input bit half, output int taken);
    string detail;
    taken = -1;
    for (int cycle = 1; cycle <= 2 * ENTRY_CYCLES; cycle++) begin
      @(posedge clk);
      if (half ? vout >= HALF_LOW_V : vout <= THIRD_HIGH_V) begin
        taken = cycle;
        break;
      end
    end
    if (taken > 0) detail = $sformatf("(%.2f us, vout %.4f V)", taken * PERIOD_NS / 1000.0, vout);
    else detail = $sformatf("(not within %.1f us, vout %.4f V)", 2 * ENTRY_CYCLES * PERIOD_NS / 1000.0, vout);
    report({name, "_enters"}, taken > 0 && taken <= ENTRY_CYCLES, detail);
  endtask

  // 1/2 to 1/3 with the mode pin: the sink starts once the 1/3 pair's samples count (the mode
  // sample, the select and PAIR_SETTLE edges: by cycle 8), vout enters the 1/3 window, the sink
  // stops no sooner than vout enters it, and it is off over the last 1 us (20 cycles)
  localparam int SINK_START_CYCLES = 3 + 5;
  localparam int LAST_US_CYCLES = 20;

  task automatic ratio_down(input string name, input real load_ua);
    quarter();
    ratio_down_now(name, load_ua);
  endtask

  task automatic ratio_down_now(input string name, input real load_ua);
    string detail;
    int taken;
    int sink_first;
    int sink_last;
    int sink_end;
    int cycle;
    load_a = 1.0e-6 * load_ua;
    mode = 1'b0;
    sink_first = -1;
    sink_last = -1;
    sink_end = 0;
    taken = -1;
    for (cycle = 1; cycle <= 2 * ENTRY_CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      if (sink_en && sink_first < 0) sink_first = cycle;
      if (sink_en) sink_last = cycle;
      if (sink_en && cycle > 2 * ENTRY_CYCLES - LAST_US_CYCLES) sink_end++;
      if (taken < 0 && vout <= THIRD_HIGH_V) taken = cycle;
    end
    sink_cycles_settled += sink_end;
    if (taken > 0) detail = $sformatf("(%.2f us, vout %.4f V at the end)", taken * PERIOD_NS / 1000.0, vout);
    else detail = $sformatf("(not within %.1f us, vout %.4f V at the end)", 2 * ENTRY_CYCLES * PERIOD_NS / 1000.0, vout);
    report({name, "_enters"}, taken > 0 && taken <= ENTRY_CYCLES, detail);
    report({name, "_sink"}, sink_first > 0 && sink_first <= SINK_START_CYCLES && taken > 0 && sink_last >= taken - 1,
           $sformatf("(sink_en from cycle %0d to %0d, window entered at %0d)", sink_first, sink_last, taken));
    report({name, "_sink_off_end"}, sink_end == 0,
           $sformatf("(sink_en high in %0d of the last %0d cycles)", sink_end, LAST_US_CYCLES));
  endtask

  // The same from a quarter period after an edge at which vout stands inside the 1/2 window, where
  // the 1/2 pair says neither `below` nor `above`; the case first holds itself to that
  task automatic ratio_down_from_window(input string name, input real load_ua);
    int tries;
    tries = 0;
    do begin
      quarter();
      tries++;
    end while ((vout < HALF_LOW_V || vout > HALF_HIGH_V) && tries < 2 * ENTRY_CYCLES);
    report({name, "_from_window"}, vout >= HALF_LOW_V && vout <= HALF_HIGH_V,
           $sformatf("(vout %.4f V at the change, %0d periods waited, window %.3f to %.3f V)", vout, tries,
                     HALF_LOW_V, HALF_HIGH_V));
    ratio_down_now(name, load_ua);
  endtask

  // A one-period pulse of the mode pin in the 1/3 ratio, its edges 5 ns before a clock edge, from
  // a moment at which vout stands 12 to 20 mV under the 1/3 pair's upper trip (the parameter
  // file's, so that the case holds at any corner's file), so that a packet fired at the next edge
  // still leaves it under the trip. The select moves to 1/2 for one period and back (both cycles
  // skipped), which sets the sink pending again, and the 1/3 pair answers out of its parked state,
  // whose `above` reads high until it answers, longer than the 50 ns between the pin and the first
  // sample that could count without the pair guard (PAIR_SETTLE). vout is inside the window, so
  // the sink must not run, and vout stays inside the 1/3 output limits. The case holds itself to
  // vout under the trip over the 400 ns after the pulse.
  localparam real PULSE_NEAR_V = 0.012;
  localparam real PULSE_FAR_V = 0.020;
  localparam real PULSE_HELD_NS = 400.0;

  task automatic mode_pulse(input string name, input int count);
    int  tries;
    int  sink_cycles_after;
    real level;
    real top;
    real floor;
    real held_high;
    real held_until;
    top = rn.model.trip_v[3] - PULSE_NEAR_V;
    floor = rn.model.trip_v[3] - PULSE_FAR_V;
    tries = 0;
    do begin
      @(posedge clk);
      #(PERIOD_NS - 5.0);
      tries++;
    end while ((vout < floor || vout > top) && tries < 2 * ENTRY_CYCLES);
    level = vout;
    mode = 1'b1;
    #(PERIOD_NS);
    mode = 1'b0;
    held_high = vout;
    held_until = $realtime + PULSE_HELD_NS;
    fork
      while ($realtime < held_until) begin
        @(rn.model.stepped);
        if (vout > held_high) held_high = vout;
      end
    join_none
    sink_cycles_after = 0;
    vout_low = vout;
    vout_high = vout;
    measuring = 1'b1;
    repeat (count) begin
      @(posedge clk);
      #1;
      sink_cycles_after += sink_en;
    end
    measuring = 1'b0;
    report({name, "_from_window"}, level >= floor && level <= top && held_high < rn.model.trip_v[3],
           $sformatf("(vout %.4f V at the pulse, %0d periods waited, %.4f to %.4f V asked; at most %.4f V over the %.0f ns after it, trip %.4f V)",
                     level, tries, floor, top, held_high, PULSE_HELD_NS, rn.model.trip_v[3]));
    report({name, "_no_sink"}, sink_cycles_after == 0,
           $sformatf("(sink_en high in %0d of %0d cycles after the pulse, from vout %.4f V)", sink_cycles_after, count,
                     level));
    report({name, "_vout"}, vout_low >= THIRD_MEAN_MIN_V && vout_high <= THIRD_MEAN_MAX_V,
           $sformatf("(%.4f to %.4f V, limits %.2f to %.2f V)", vout_low, vout_high, THIRD_MEAN_MIN_V,
                     THIRD_MEAN_MAX_V));
  endtask

  initial begin
    string misses_path;
    int    taken;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("misses=%s", misses_path)) $fatal(1, "logic_tb: +misses=FILE is required");
    read_misses(misses_path);

    // Reset from time 0, released at 40 ns, from 0.78 V at 300 uA in the 1/2 ratio
    rst_n = 1'b1;
    #0.1;
    rst_n = 1'b0;
    rn.model.preset(0.78);
    #(RESET_RELEASE_NS - $realtime);
    rst_n = 1'b1;

    // 1/2 ratio: full load, idle, return of the load, light loads and steps between them
    cycles(200);
    window("half_300ua", 1'b1, WINDOW_CYCLES, 1'b1);
    steady("half_idle", 0.0);
    load_step("half_wake_300ua", 300.0, 1'b1);
    steady("half_30ua", 30.0);
    steady("half_100ua", 100.0);
    load_step("half_step_100_300ua", 300.0, 1'b0);
    load_step("half_step_300_30ua", 30.0, 1'b0);

    // 1/2 to 1/3 at 10 uA, then the 1/3 ratio's loads
    ratio_down("ratio_down_10ua", 10.0);
    steady("third_150ua", 150.0);
    steady("third_50ua", 50.0);
    steady("third_idle", 0.0);
    load_step("third_step_0_150ua", 150.0, 1'b0);

    // 1/3 to 1/2 at 300 uA
    quarter();
    mode = 1'b1;
    load_a = 300.0e-6;
    entry("ratio_up_300ua", 1'b1, taken);
    steady("half_after_ratio_up_300ua", 300.0);

    // en low for 100 cycles at 30 uA, then back
    quarter();
    load_a = 30.0e-6;
    en = 1'b0;
    cycles(100);
    quarter();
    en = 1'b1;
    steady("half_after_en_30ua", 30.0);

    // rst_n low for 20 cycles at 100 uA, falling inside a Ph1 pulse
    quarter();
    load_a = 100.0e-6;
    while (ph1_req !== 1'b1) quarter();
    rst_n = 1'b0;
    cycles(20);
    quarter();
    rst_n = 1'b1;
    steady("half_after_reset_100ua", 100.0);

    // Entry to the 1/3 ratio by the release of rst_n and by the rise of en, at no load from the
    // 1/2 ratio's idle level: the way down must start on every entry
    steady("half_idle_again", 0.0);
    quarter();
    rst_n = 1'b0;
    mode = 1'b0;
    cycles(4);
    quarter();
    rst_n = 1'b1;
    entry("third_entry_by_reset", 1'b0, taken);
    steady("third_150ua_after_reset", 150.0);
    quarter();
    mode = 1'b1;
    steady("half_idle_before_en", 0.0);
    quarter();
    en = 1'b0;
    mode = 1'b0;
    cycles(4);
    quarter();
    en = 1'b1;
    entry("third_entry_by_en", 1'b0, taken);
    steady("third_150ua_after_en", 150.0);

    // Entry by the mode pin with a reset pulse three cycles after it, at no load from the 1/2
    // ratio's idle level: the reset must not lose the way down (review case M1)
    quarter();
    mode = 1'b1;
    steady("half_idle_before_reset_pulse", 0.0);
    quarter();
    mode = 1'b0;
    cycles(3);
    quarter();
    rst_n = 1'b0;
    cycles(2);
    quarter();
    rst_n = 1'b1;
    entry("third_entry_by_mode_then_reset", 1'b0, taken);

    // rst_n low for 3 cycles at 150 uA in the 1/3 ratio, falling inside a Ph1 pulse: the reset
    // sets the mode sample to the 1/2 ratio, and the select follows only at the next edge, after
    // the pulse (ratio_select_in_ph2, review case M2), then returns to 1/3 after the release
    quarter();
    load_a = 150.0e-6;
    cycles(40);
    while (ph1_req !== 1'b1) quarter();
    rst_n = 1'b0;
    cycles(3);
    quarter();
    rst_n = 1'b1;
    steady("third_after_reset_in_ph1_150ua", 150.0);

    // Back to the 1/2 ratio at full load
    quarter();
    mode = 1'b1;
    steady("half_300ua_end", 300.0);

    // en low for 5 cycles while the sink runs after a change to the 1/3 ratio at no load: the sink
    // must stop at once (no_sink_disabled), then 150 uA brings vout down
    quarter();
    load_a = 0.0;
    mode = 1'b0;
    cycles(5);
    quarter();
    en = 1'b0;
    cycles(5);
    quarter();
    en = 1'b1;
    load_a = 150.0e-6;
    cycles(200);

    // Plain entries to the 1/3 ratio by the mode pin alone, with en and rst_n high throughout (review
    // case N3): 1/2, 1/3, 1/2, 1/3. Every entry above this follows a reset, en low or a change made
    // with either low, each of which sets the sink pending by itself; here only the 1/2 ratio does.
    // At no load as the review ran it (1/3 from edge 20, 1/2 from 300, 1/3 from 600): 300 cycles in
    // each ratio, then the second entry and a window in the 1/3 ratio.
    quarter();
    mode = 1'b1;
    load_a = 0.0;
    cycles(300);
    ratio_down("plain_entry_0ua", 0.0);
    cycles(100);
    quarter();
    mode = 1'b1;
    cycles(300);
    ratio_down("plain_second_entry_0ua", 0.0);
    window("third_after_plain_second_entry_0ua", 1'b0, WINDOW_CYCLES, 1'b0);

    // The same at 30 uA, each change made with vout inside the 1/2 window, where the 1/2 pair's
    // answer (neither) and the 1/3 pair's (`above`) differ
    quarter();
    mode = 1'b1;
    load_a = 30.0e-6;
    cycles(SETTLE_CYCLES);
    ratio_down_from_window("plain_entry_30ua", 30.0);
    cycles(100);
    quarter();
    mode = 1'b1;
    cycles(SETTLE_CYCLES);
    ratio_down_from_window("plain_second_entry_30ua", 30.0);
    window("third_after_plain_second_entry_30ua", 1'b0, WINDOW_CYCLES, 1'b1);
    steady("third_50ua_after_plain_entry", 50.0);

    // A one-period pulse of the mode pin at 130 uA in the 1/3 ratio, after 150 uA has walked N up,
    // where the loop holds vout inside the 1/3 window, 11 to 22 mV under its upper trip at tt
    steady("third_150ua_before_pulse", 150.0);
    steady("third_130ua_before_pulse", 130.0);
    mode_pulse("mode_pulse_third_130ua", 100);

    // Rules over the whole run; each must have been exercised
    report("below_fires_next", below_missed == 0 && below_checked > 0,
           $sformatf("(%0d of %0d below samples not followed by a pulse)", below_missed, below_checked));
    report("above_skips_next", above_missed == 0 && above_checked > 0,
           $sformatf("(%0d of %0d above samples followed by a pulse)", above_missed, above_checked));
    report("density_steps", density_errors == 0 && frames_checked > 0 && frames_all_above > 0,
           $sformatf("(%0d errors over %0d whole frames, %0d of eight below and %0d of eight above)",
                     density_errors, frames_checked, frames_all_below, frames_all_above));
    report("no_pulse_disabled", disabled_pulses == 0 && disabled_edges > 0,
           $sformatf("(%0d pulses over %0d edges with en or rst_n low)", disabled_pulses, disabled_edges));
    report("no_sink_disabled", sink_disabled == 0 && sink_checked > 0,
           $sformatf("(sink_en high %0d of %0d times that en or rst_n fell or the sink moved with either low)",
                     sink_disabled, sink_checked));
    report("ratio_select_follows_mode", select_errors == 0 && select_checked > 0,
           $sformatf("(%0d of %0d edges)", select_errors, select_checked));
    report("ratio_select_in_ph2", select_in_ph1 == 0, $sformatf("(%0d changes inside a Ph1 pulse)", select_in_ph1));

    // A listed miss that names no check must leave the list too
    for (int index = 0; index < miss_count; index++)
      if (!miss_seen[index]) begin
        failures++;
        $display("FAIL known_miss_unused %s (it names no check of this bench)", miss_name[index]);
      end
    $display("checks: %0d passed, %0d failed, %0d known misses", passed, failures, known);
    $display("sink_cycles_settled = %0d", sink_cycles_settled);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
