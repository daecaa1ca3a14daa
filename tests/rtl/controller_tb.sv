// Self-checking testbench for the controller, with a behavioural converter plant
`timescale 1ns / 1ps

module controller_tb;

  parameter int DENSITY_RESET = 48;

  localparam real PERIOD_NS = 50.0;
  localparam int LONGEST_FORCED_RUN = 4;

  // First-cut plant, kept for the settling cases: a fixed packet and a lag of one period
  localparam real PACKET_MV = 16.0;

  // Converter plant. Cout is 1.29 nF, so a load of 1 uA takes 50 ns * 1 uA / 1.29 nF a cycle
  // (300 uA: 11.6 mV). A fired cycle adds k (vin/r - vout) with vin = 1.8 V and r the ratio,
  // where k = 0.10 gives 12 mV at 0.78 V (a weak cell: 300 uA needs nearly every cycle) and
  // k = 0.18 gives 21.6 mV, the fired packet at ff_hot.
  localparam real COUT_NF = 1.29;
  localparam real VIN_MV = 1800.0;
  localparam real SINK_UA = 250.0;
  localparam real HALF_LOW_MV = 765.0;
  localparam real HALF_HIGH_MV = 795.0;
  localparam real THIRD_LOW_MV = 505.0;
  localparam real THIRD_HIGH_MV = 535.0;

  // Limits of the specification: mean 0.78 V within 80 mV and 0.52 V within 70 mV, ripple at most
  // 50 mV peak-to-peak at 300 uA in the 1/2 ratio. The design review (Review of the first cut,
  // case L4) asks a 1/2 to 1/3 change to enter the 1/3 window within 5 us (100 cycles).
  localparam real HALF_MEAN_MIN_MV = 700.0;
  localparam real HALF_MEAN_MAX_MV = 860.0;
  localparam real THIRD_MEAN_MIN_MV = 450.0;
  localparam real THIRD_MEAN_MAX_MV = 590.0;
  localparam real RIPPLE_MAX_MV = 50.0;
  localparam int RATIO_DOWN_CYCLES = 100;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'b0;
  logic       mode = 1'b0;
  logic       below = 1'b0;
  logic       above = 1'b0;
  wire        ph1_req;
  wire        half_sel;
  wire        sink_en;
  wire  [5:0] density;

  controller #(.DENSITY_RESET(DENSITY_RESET)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .mode(mode),
      .below(below),
      .above(above),
      .ph1_req(ph1_req),
      .half_sel(half_sel),
      .sink_en(sink_en),
      .density(density)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // Pulse count per clock period
  int pulses_in_period = 0;
  int pulse_count = 0;
  always @(posedge ph1_req) begin
    pulses_in_period++;
    pulse_count++;
  end

  // Reference model, written from the rules rather than from the RTL structure:
  // - a `below` sample fires the next cycle, an `above` sample skips it, otherwise the
  //   accumulator fires at N/64;
  // - after each 8-cycle frame N rises by one when it held more counted `below` than `above`
  //   samples, by eight after a frame of 8 counted `below`, up to 63, falls by one when it held
  //   more counted `above`, down to 0, and holds after a frame of 8 counted `above`;
  // - a forced sample counts once vout has been out from under the window (a sample that is not
  //   `below`) since the reset, en low or a change of the select, and not in the cycle of such a
  //   change; a run of forced samples of one sign counts when the forced run before it had the
  //   same sign, or ended 4 or more free samples earlier, or did not count, and otherwise not; an
  //   `above` run that goes on past a frame of 8 counted `above` counts no further;
  // - the mode pin is sampled at each edge, and set to the 1/2 ratio by the reset; the ratio
  //   select takes the sample of the edge before, and the cycle between a change of the sample and
  //   the select's move is skipped (review case M2);
  // - the sink is pending on every entry to the 1/3 ratio (with the select at 1/2, with en low,
  //   under reset); a sample counts as the 1/3 pair's once the select has stood 5 edges on the
  //   sample; the sink runs in the cycle after each such sample that says `above` while pending,
  //   and the first such sample that does not clears the pending (review case M1).
  int  model_density;
  int  model_phase;
  int  model_count;
  int  model_below_count;
  int  model_above_count;
  bit  model_below;
  bit  model_above;
  bit  model_enabled;
  bit  model_mode;
  bit  model_select;
  int  model_wait;
  bit  model_pending;
  bit  model_sink;
  bit  model_landed;
  bit  model_run_above;
  bit  model_run_counts;
  int  model_gap;
  bit  model_spent;
  bit  expected_pulse = 1'b0;
  int  model_errors = 0;
  bit  model_check = 1'b0;

  task automatic model_reset();
    model_density = DENSITY_RESET;
    model_phase = 0;
    model_count = 0;
    model_below_count = 0;
    model_above_count = 0;
    model_below = 1'b0;
    model_above = 1'b0;
    model_enabled = 1'b0;
    model_mode = 1'b1;
    model_wait = 5;
    model_pending = 1'b1;
    model_sink = 1'b0;
    model_run_reset();
  endtask

  task automatic model_run_reset();
    model_landed = 1'b0;
    model_run_above = 1'b0;
    model_run_counts = 1'b1;
    model_gap = 4;
    model_spent = 1'b0;
  endtask

  initial begin
    model_reset();
    model_select = 1'b1;
  end

  always @(negedge rst_n) model_reset();

  task automatic model_mismatch(input string what);
    model_errors++;
    if (model_errors <= 5) $display("  model mismatch at %0t: %s", $realtime, what);
  endtask

  always @(posedge clk) begin
    bit carry;
    bit change;
    bit counted;
    bit select_before;
    bit counts;
    bit counted_above;
    int balance;

    // Period that just ended
    if (model_check && pulses_in_period != int'(expected_pulse))
      model_mismatch($sformatf("%0d pulses, expected %0d", pulses_in_period, expected_pulse));
    if (model_check && density !== 6'(model_density))
      model_mismatch($sformatf("N %0d, expected %0d", density, model_density));
    if (model_check && sink_en !== (model_sink && en))
      model_mismatch($sformatf("sink_en %b, expected %b", sink_en, model_sink && en));
    if (model_check && half_sel !== model_select)
      model_mismatch($sformatf("half_sel %b, expected %b", half_sel, model_select));
    pulses_in_period = 0;

    // Period that starts now
    change = model_mode != model_select;
    carry = (model_phase + model_density) >= 64;
    expected_pulse = rst_n && en && model_enabled && !change && (model_below || (!model_above && carry));

    // The select moves at every edge, reset or not
    select_before = model_select;
    model_select = model_mode;

    // State after this edge
    counted_above = 1'b0;
    if (rst_n) begin
      if (model_enabled) begin
        if (!model_below && !model_above && !change) model_phase = (model_phase + model_density) % 64;
        counts = model_run_counts;
        if (model_below || model_above) begin
          if (model_gap != 0 || model_below == model_run_above)
            counts = model_below != model_run_above || !model_run_counts || model_gap >= 4;
          model_run_above = !model_below;
          model_run_counts = counts;
          model_gap = 0;
        end else if (model_gap < 4) model_gap++;
        counted_above = model_landed && !change && counts && model_above && !model_below && !model_spent;
        if (model_landed && !change && counts) begin
          model_below_count += model_below;
          model_above_count += counted_above;
        end
        if (!model_below) model_landed = 1'b1;
        if (!(model_above && !model_below)) model_spent = 1'b0;
        if (change) model_run_reset();
      end else begin
        model_run_reset();
        model_below_count = 0;
        model_above_count = 0;
      end
      model_count++;
      if (model_count == 8) begin
        if (model_enabled) begin
          balance = model_below_count - model_above_count;
          if (balance > 0) begin
            model_density += model_below_count == 8 ? 8 : 1;
            if (model_density > 63) model_density = 63;
          end
          if (balance < 0 && model_above_count < 8 && model_density > 0) model_density--;
          if (model_above_count == 8) model_spent = 1'b1;
        end
        model_count = 0;
        model_below_count = 0;
        model_above_count = 0;
      end
      counted = model_enabled && !select_before && model_wait == 0 && !change;
      model_sink = model_pending && counted && model_above;
      if (!select_before && model_enabled) begin
        if (counted && !model_above) model_pending = 1'b0;
      end else model_pending = 1'b1;
      model_wait = change ? 5 : (model_wait > 0 ? model_wait - 1 : 0);
      model_below = below;
      model_above = above;
      model_enabled = en;
      model_mode = mode;
    end
  end

  // Converter plant. A fired cycle adds its packet at the end of Ph1 and the load (and the sink
  // while sink_en is high) takes its charge every cycle. The comparator pair follows the mode pin,
  // and its outputs show vout as it was `lag` periods earlier: the bank answers one to four clock
  // periods after vout crosses a bound. A pair that the mode pin selects starts parked (below 0,
  // above 1) and answers `lag` periods later: the bank's pins show the new pair within a
  // nanosecond, which answers from its parked first stages (model fit, bank runs across a change
  // of the mode pin, 2026-12-24). With fixed_packet_mv above zero the plant is the first cut's: a
  // fixed packet and a fixed droop.
  bit  plant_on = 1'b0;
  real vout_mv = 780.0;
  real fixed_packet_mv = 0.0;
  real droop_mv = 0.0;
  real packet_k = 0.10;
  real load_ua = 0.0;
  int  lag = 1;
  bit  fired = 1'b0;
  bit  below_history[8];
  bit  above_history[8];
  logic plant_mode = 1'b1;

  // Record of vout over a measuring window
  bit  recording = 1'b0;
  real vout_min;
  real vout_max;
  real vout_sum;
  int  vout_count;
  int  sink_high;

  task automatic record_start();
    vout_min = 1.0e9;
    vout_max = -1.0e9;
    vout_sum = 0.0;
    vout_count = 0;
    sink_high = 0;
    recording = 1'b1;
  endtask

  always @(posedge ph1_req) fired = 1'b1;

  always @(negedge clk) begin
    real open_mv;
    real low_mv;
    real high_mv;
    #2;
    if (plant_on) begin
      if (fixed_packet_mv > 0.0) vout_mv += (fired ? fixed_packet_mv : 0.0) - droop_mv;
      else begin
        open_mv = half_sel ? VIN_MV / 2.0 : VIN_MV / 3.0;
        vout_mv += (fired ? packet_k * (open_mv - vout_mv) : 0.0)
                 - (load_ua + (sink_en ? SINK_UA : 0.0)) * PERIOD_NS / COUT_NF / 1000.0;
      end
      low_mv = mode ? HALF_LOW_MV : THIRD_LOW_MV;
      high_mv = mode ? HALF_HIGH_MV : THIRD_HIGH_MV;
      for (int i = 7; i > 0; i--) begin
        below_history[i] = mode === plant_mode ? below_history[i-1] : 1'b0;
        above_history[i] = mode === plant_mode ? above_history[i-1] : 1'b1;
      end
      plant_mode = mode;
      below_history[0] = vout_mv < low_mv;
      above_history[0] = vout_mv > high_mv;
      below <= below_history[lag];
      above <= above_history[lag];
      if (recording) begin
        if (vout_mv < vout_min) vout_min = vout_mv;
        if (vout_mv > vout_max) vout_max = vout_mv;
        vout_sum += vout_mv;
        vout_count++;
        sink_high += sink_en;
      end
    end
    fired = 1'b0;
  end

  // Preset vout and fill the comparator history as if vout had sat there
  task automatic plant_preset(input real level_mv);
    real low_mv;
    real high_mv;
    vout_mv = level_mv;
    plant_mode = mode;
    low_mv = mode ? HALF_LOW_MV : THIRD_LOW_MV;
    high_mv = mode ? HALF_HIGH_MV : THIRD_HIGH_MV;
    for (int i = 0; i < 8; i++) begin
      below_history[i] = level_mv < low_mv;
      above_history[i] = level_mv > high_mv;
    end
  endtask

  // sink_en must be low under reset and with en low, whatever the clock does
  int sink_reset_high = 0;
  int sink_disabled_high = 0;
  always @(sink_en or rst_n or en) begin
    #1;
    if (sink_en === 1'b1 && rst_n !== 1'b1) sink_reset_high++;
    if (sink_en === 1'b1 && en !== 1'b1) sink_disabled_high++;
  end

  // Output known check. Reduction XOR is used because $isunknown in Icarus 13 flags known
  // vectors as unknown.
  function automatic bit outputs_known();
    return (^{ph1_req, half_sel, sink_en, density}) !== 1'bx;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic check_unknown(input string name, input int count);
    int bad = 0;
    repeat (count) begin
      @(negedge clk);
      if (!outputs_known()) bad++;
      #(PERIOD_NS / 4);
      if (!outputs_known()) bad++;
    end
    unknown_outputs += bad;
    report(name, bad == 0, $sformatf("(%0d unknown output samples)", bad));
  endtask

  // One comparator sample, then the pulses of the period it decides
  task automatic forced_sample(input bit fire, output int pulses);
    int start;
    below = fire;
    above = !fire;
    @(negedge clk);
    below = 1'b0;
    above = 1'b0;
    @(posedge clk);
    start = pulse_count;
    @(negedge clk);
    #(PERIOD_NS / 4);
    pulses = pulse_count - start;
  endtask

  // Closed loop against the first-cut plant at one load density
  task automatic settle(input string name, input real load_density, input int total_cycles,
                        input int window_cycles);
    real target;
    int low_density = 63;
    int high_density = 0;
    int below_run = 0;
    int above_run = 0;
    int longest_below = 0;
    int longest_above = 0;

    droop_mv = load_density * PACKET_MV;
    target = 64.0 * load_density;
    cycles(total_cycles - window_cycles);
    repeat (window_cycles) begin
      @(posedge clk);
      if (density < low_density) low_density = density;
      if (density > high_density) high_density = density;
      below_run = below ? below_run + 1 : 0;
      above_run = above ? above_run + 1 : 0;
      if (below_run > longest_below) longest_below = below_run;
      if (above_run > longest_above) longest_above = above_run;
    end
    @(negedge clk);
    report({name, "_density"}, low_density >= target - 1.0 && high_density <= target + 1.0,
           $sformatf("(N %0d to %0d, load %.2f)", low_density, high_density, target));
    report({name, "_forced_runs"},
           longest_below <= LONGEST_FORCED_RUN && longest_above <= LONGEST_FORCED_RUN,
           $sformatf("(longest below run %0d, above run %0d)", longest_below, longest_above));
  endtask

  // Restart the controller from reset against the converter plant
  task automatic plant_restart(input bit half, input real load, input real level_mv);
    plant_on = 1'b0;
    rst_n = 1'b0;
    en = 1'b1;
    mode = half;
    cycles(2);
    fixed_packet_mv = 0.0;
    load_ua = load;
    plant_preset(level_mv);
    plant_on = 1'b1;
    rst_n = 1'b1;
  endtask

  function automatic string case_name(input string base);
    return $sformatf("%s_k%0d_lag%0d", base, $rtoi(packet_k * 100.0 + 0.5), lag);
  endfunction

  // Steady load: settle, then mean and ripple over a window, with the sink off throughout
  task automatic steady(input bit half, input real load);
    string name;
    real mean;
    real ripple;
    real mean_min;
    real mean_max;
    int n_start;
    name = case_name($sformatf("%s_%0dua", half ? "half" : "third", $rtoi(load)));
    mean_min = half ? HALF_MEAN_MIN_MV : THIRD_MEAN_MIN_MV;
    mean_max = half ? HALF_MEAN_MAX_MV : THIRD_MEAN_MAX_MV;
    plant_restart(half, load, half ? 780.0 : 520.0);
    cycles(1600);
    n_start = density;
    record_start();
    cycles(400);
    recording = 1'b0;
    mean = vout_sum / vout_count;
    ripple = vout_max - vout_min;
    report({name, "_mean"}, mean >= mean_min && mean <= mean_max,
           $sformatf("(%.1f mV, ripple %.1f mV, N %0d to %0d)", mean, ripple, n_start, density));
    if (half && load >= 300.0)
      report({name, "_ripple"}, ripple <= RIPPLE_MAX_MV, $sformatf("(%.1f mV)", ripple));
    report({name, "_sink_off"}, sink_high == 0, $sformatf("(%0d cycles with sink_en)", sink_high));
  endtask

  // Wake from idle: a long time at no load, then 300 uA for 200 cycles. The ripple is taken from
  // the first update inside the window, as the loop regulates again; the swing from the idle
  // level down into the window is printed with it.
  task automatic wake();
    string name;
    real mean;
    real ripple;
    real idle_mv;
    int n_idle;
    int entered = -1;
    name = case_name("wake");
    plant_restart(1'b1, 0.0, 780.0);
    cycles(1000);
    n_idle = density;
    idle_mv = vout_mv;
    load_ua = 300.0;
    for (int cycle = 1; cycle <= 200; cycle++) begin
      @(negedge clk);
      #3;
      if (entered < 0 && vout_mv <= HALF_HIGH_MV) begin
        entered = cycle;
        record_start();
        vout_min = vout_mv;
        vout_max = vout_mv;
        vout_sum = vout_mv;
        vout_count = 1;
      end
    end
    recording = 1'b0;
    mean = vout_count > 0 ? vout_sum / vout_count : 0.0;
    ripple = vout_count > 0 ? vout_max - vout_min : 1.0e9;
    report({name, "_ripple"}, entered > 0 && ripple <= RIPPLE_MAX_MV,
           $sformatf("(%.1f mV, %.1f to %.1f mV from cycle %0d; idle %.1f mV at N %0d, %.1f mV from idle to the lowest; N %0d at the end)",
                     ripple, vout_min, vout_max, entered, idle_mv, n_idle, idle_mv - vout_min,
                     density));
    report({name, "_mean"}, entered > 0 && mean >= HALF_MEAN_MIN_MV && mean <= HALF_MEAN_MAX_MV,
           $sformatf("(%.1f mV)", mean));
    report({name, "_sink_off"}, sink_high == 0, $sformatf("(%0d cycles with sink_en)", sink_high));
  endtask

  // Ratio change from 1/2 to 1/3 by the mode pin: vout enters the 1/3 window within 5 us, the sink
  // stops after it has, and it stays off while the 1/3 loop holds the rail. With from_window the
  // change waits for vout inside the 1/2 window, where the two pairs answer differently, and the
  // case first holds itself to that.
  task automatic entry_checks(input string name, input bit from_window);
    int cycle = 0;
    int entered = -1;
    int sink_rose = -1;
    int sink_fell = -1;
    int waited = 0;
    real mean;
    if (from_window) begin
      while ((vout_mv < HALF_LOW_MV || vout_mv > HALF_HIGH_MV) && waited < 400) begin
        @(negedge clk);
        #3;
        waited++;
      end
      report({name, "_from_window"}, vout_mv >= HALF_LOW_MV && vout_mv <= HALF_HIGH_MV,
             $sformatf("(vout %.1f mV at the change, %0d periods waited)", vout_mv, waited));
    end
    mode = 1'b0;
    repeat (400) begin
      @(negedge clk);
      #3;
      cycle++;
      if (entered < 0 && vout_mv >= THIRD_LOW_MV && vout_mv <= THIRD_HIGH_MV) entered = cycle;
      if (sink_rose < 0 && sink_en) sink_rose = cycle;
      if (sink_rose >= 0 && sink_fell < 0 && !sink_en) sink_fell = cycle;
    end
    record_start();
    cycles(400);
    recording = 1'b0;
    mean = vout_sum / vout_count;
    report({name, "_enters"}, entered > 0 && entered <= RATIO_DOWN_CYCLES,
           $sformatf("(%.2f us)", entered * PERIOD_NS / 1000.0));
    report({name, "_sink_after"}, sink_rose > 0 && sink_fell >= entered && entered > 0,
           $sformatf("(sink_en from cycle %0d to %0d, window entered at %0d)", sink_rose,
                     sink_fell, entered));
    report({name, "_settled"}, mean >= THIRD_MEAN_MIN_MV && mean <= THIRD_MEAN_MAX_MV
           && sink_high == 0,
           $sformatf("(mean %.1f mV, ripple %.1f mV, %0d cycles with sink_en)", mean,
                     vout_max - vout_min, sink_high));
  endtask

  // From reset in the 1/2 ratio, a change to 1/3, back to 1/2 and to 1/3 again, with en and rst_n
  // high from the reset on: the second entry finds the sink pending only through the 1/2 ratio
  // (review case N3)
  task automatic ratio_down(input real load, input bit from_window);
    plant_restart(1'b1, load, 780.0);
    cycles(400);
    entry_checks(case_name($sformatf("ratio_down_%0dua", $rtoi(load))), from_window);
    mode = 1'b1;
    cycles(400);
    entry_checks(case_name($sformatf("ratio_down_again_%0dua", $rtoi(load))), from_window);
  endtask

  initial begin
    int start_count;

    $timeformat(-9, 0, " ns", 0);

    // Reset with unknown comparator inputs. rst_n starts unknown and falls at once: a variable's
    // initial value makes no event, so with `rst_n = 0` from time 0 Icarus would apply the
    // asynchronous resets only at the first clock edge, where the die's flops take the reset on
    // its level
    rst_n = 1'b0;
    below = 1'bx;
    above = 1'bx;
    en = 1'bx;
    mode = 1'bx;
    #(PERIOD_NS / 3);
    check_unknown("reset_known", 4);
    report("reset_density", density == 6'(DENSITY_RESET), $sformatf("(N %0d)", density));

    // Reset holds the pulses and the sink off, with the mode falling
    below = 1'b1;
    above = 1'b0;
    en = 1'b1;
    mode = 1'b1;
    start_count = pulse_count;
    cycles(10);
    mode = 1'b0;
    cycles(10);
    report("reset_no_pulse", pulse_count == start_count && sink_en === 1'b0,
           $sformatf("(%0d pulses, sink_en %b)", pulse_count - start_count, sink_en));

    // Release with en low; a mode fall with en low starts no sink
    rst_n = 1'b1;
    en = 1'b0;
    mode = 1'b1;
    model_check = 1'b1;
    start_count = pulse_count;
    cycles(20);
    mode = 1'b0;
    cycles(20);
    report("disabled_no_pulse", pulse_count == start_count && density == 6'(DENSITY_RESET)
           && sink_en === 1'b0,
           $sformatf("(%0d pulses, N %0d, sink_en %b)", pulse_count - start_count, density,
                     sink_en));
    check_unknown("release_known", 2);

    // Forced fire and skip, one sample at a time
    below = 1'b0;
    en = 1'b1;
    cycles(3);
    forced_sample(1'b1, start_count);
    report("below_forces_fire", start_count == 1, $sformatf("(%0d pulses)", start_count));
    cycles(3);
    forced_sample(1'b0, start_count);
    report("above_forces_skip", start_count == 0, $sformatf("(%0d pulses)", start_count));
    cycles(2);
    en = 1'b0;
    cycles(3);

    // Mode
    mode = 1'b1;
    cycles(2);
    report("mode_high", half_sel === 1'b1, $sformatf("(half_sel %b)", half_sel));
    mode = 1'b0;
    cycles(2);
    report("mode_low", half_sel === 1'b0, $sformatf("(half_sel %b)", half_sel));

    // Sink (review cases L4 and M1): pending on every entry to the 1/3 ratio; it runs in the cycle
    // after each sample of the 1/3 pair that says `above` while pending, a sample counting from the
    // fifth edge after the select moved, and the first counted sample that does not say `above`
    // clears the pending for good; en low or reset stop it at once. Edges after a change of the
    // mode pin: 1 the mode sample, 2 the select, 3 to 7 the pair's wait, 8 the first sink cycle.
    en = 1'b1;
    above = 1'b0;
    mode = 1'b1;
    cycles(3);
    mode = 1'b0;
    above = 1'b1;
    cycles(6);
    report("sink_waits_for_pair", sink_en === 1'b0, $sformatf("(sink_en %b six edges after the change)", sink_en));
    cycles(3);
    report("sink_starts_on_above", sink_en === 1'b1, $sformatf("(sink_en %b)", sink_en));
    cycles(4);
    report("sink_holds_above", sink_en === 1'b1, $sformatf("(sink_en %b)", sink_en));
    above = 1'b0;
    cycles(2);
    report("sink_stops_in_window", sink_en === 1'b0, $sformatf("(sink_en %b)", sink_en));
    above = 1'b1;
    cycles(4);
    report("sink_stays_off", sink_en === 1'b0, $sformatf("(sink_en %b after `above` returned)", sink_en));

    // Entry by the rise of en, vout above the 1/3 window
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    cycles(3);
    report("sink_restarts_after_en", sink_en === 1'b1, $sformatf("(sink_en %b)", sink_en));
    en = 1'b0;
    #1;
    report("sink_stops_en_low", sink_en === 1'b0, $sformatf("(sink_en %b)", sink_en));
    en = 1'b1;
    cycles(3);

    // Entry by the release of rst_n: the reset sets the mode sample to 1/2, so the select moves
    // back to 1/3 after the release and the pair's wait runs again
    rst_n = 1'b0;
    #1;
    report("sink_stops_reset", sink_en === 1'b0, $sformatf("(sink_en %b)", sink_en));
    cycles(2);
    report("reset_select_half", half_sel === 1'b1, $sformatf("(half_sel %b under reset)", half_sel));
    rst_n = 1'b1;
    cycles(6);
    report("sink_waits_after_reset", sink_en === 1'b0, $sformatf("(sink_en %b)", sink_en));
    cycles(3);
    report("sink_restarts_after_reset", sink_en === 1'b1, $sformatf("(sink_en %b)", sink_en));

    // Entry by the mode pin with en low across it: the sink starts once en rises
    en = 1'b0;
    mode = 1'b1;
    cycles(4);
    mode = 1'b0;
    cycles(10);
    report("sink_off_en_low_change", sink_en === 1'b0, $sformatf("(sink_en %b)", sink_en));
    en = 1'b1;
    cycles(3);
    report("sink_starts_after_en_change", sink_en === 1'b1, $sformatf("(sink_en %b)", sink_en));
    above = 1'b0;
    cycles(2);

    // Reset inside a Ph1 pulse in the 1/3 ratio (review case M2): the pulse stays whole with the
    // select where it was, and the select takes the 1/2 level at the next edge, with no pulse
    below = 1'b1;
    cycles(3);
    @(posedge clk);
    #(PERIOD_NS / 4);
    begin
      bit in_pulse;
      bit held;
      bit after;
      in_pulse = ph1_req === 1'b1 && half_sel === 1'b0;
      rst_n = 1'b0;
      #1;
      held = ph1_req === 1'b1 && half_sel === 1'b0;
      @(negedge clk);
      #2;
      held &= ph1_req === 1'b0 && half_sel === 1'b0;
      @(posedge clk);
      #2;
      after = half_sel === 1'b1 && ph1_req === 1'b0;
      report("reset_in_ph1_select_after_pulse", in_pulse && held && after,
             $sformatf("(in a pulse at the fall %b, pulse whole with the select held %b, select 1/2 at the next edge with no pulse %b)",
                       in_pulse, held, after));
    end
    below = 1'b0;
    mode = 1'b0;
    cycles(2);

    // Reset in the middle of a run
    report("reset_again", density == 6'(DENSITY_RESET), $sformatf("(N %0d)", density));
    rst_n = 1'b1;
    en = 1'b1;
    mode = 1'b1;

    // Closed loop against the first-cut plant at a heavy and then a light load
    fixed_packet_mv = PACKET_MV;
    plant_preset(780.0);
    plant_on = 1'b1;
    settle("heavy_load", 0.66, 1600, 600);
    settle("light_load", 0.27, 1600, 600);

    // en low stops a running loop
    en = 1'b0;
    cycles(1);
    start_count = pulse_count;
    cycles(100);
    report("en_low_no_pulse", pulse_count == start_count,
           $sformatf("(%0d pulses)", pulse_count - start_count));
    en = 1'b1;
    cycles(50);

    // rst_n low stops a running loop
    rst_n = 1'b0;
    cycles(1);
    start_count = pulse_count;
    cycles(100);
    report("rst_low_no_pulse", pulse_count == start_count,
           $sformatf("(%0d pulses)", pulse_count - start_count));

    // Converter plant at each comparator lag and packet strength; +logic leaves it out
    // (k = 0.10 and 0.18: 12 and 21.6 mV packets at 0.78 V)
    if (!$test$plusargs("logic")) begin
      for (int p = 0; p < 2; p++) begin
        packet_k = p == 0 ? 0.10 : 0.18;
        for (lag = 1; lag <= 4; lag++) begin
          steady(1'b1, 0.0);
          steady(1'b1, 30.0);
          steady(1'b1, 100.0);
          steady(1'b1, 300.0);
          steady(1'b0, 50.0);
          steady(1'b0, 150.0);
          wake();
          ratio_down(0.0, 1'b0);
          ratio_down(10.0, 1'b0);
          ratio_down(30.0, 1'b1);
        end
      end
    end
    plant_on = 1'b0;
    rst_n = 1'b0;
    cycles(2);

    report("sink_off_in_reset_and_en_low", sink_reset_high == 0 && sink_disabled_high == 0,
           $sformatf("(%0d times in reset, %0d with en low)", sink_reset_high,
                     sink_disabled_high));
    report("reference_model", model_errors == 0, $sformatf("(%0d mismatched periods)", model_errors));

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
