// One converter run on the model: the controller's RTL, the real-number model, a 20 MHz clock and
// a load, with the transistor benches' timing and figures (python/jerrail/converter.py).
`timescale 1ns / 1ps

module model_run;

  localparam real PERIOD_NS = 50.0;
  localparam real FIRST_EDGE_NS = 25.0;
  localparam real RESET_RELEASE_NS = 40.0;
  localparam int PROFILE_LINES = 1024;

  wire        clk;
  logic       rst_n;
  logic       en = 1'b1;
  logic       mode = 1'b1;
  real        load_a = 0.0;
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

  // Plusargs
  string params_path;
  string profile_path;
  string trace_path;
  real   preset_v;
  int    settle;
  int    cycles;
  int    density_preset;

  function automatic real real_arg(input string name, input real fallback);
    string text;
    string extra;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f%s", value, extra) != 1 || !(value == value) || value > 1.0e300
        || value < -1.0e300)
      $fatal(1, "model_run: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int count_arg(input string name, input int fallback);
    string text;
    string extra;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%d%s", value, extra) != 1 || value < 0)
      $fatal(1, "model_run: +%s=%s is not a count", name, text);
    return value;
  endfunction

  function automatic bit ratio_arg(input string text, input string where);
    if (text == "half" || text == "1") return 1'b1;
    if (text == "third" || text == "0") return 1'b0;
    $fatal(1, "model_run: %s: mode %s is neither half nor third", where, text);
    return 1'b0;
  endfunction

  function automatic bit level_arg(input int value, input string name, input string where);
    if (value != 0 && value != 1) $fatal(1, "model_run: %s: %s %0d is neither 0 nor 1", where, name, value);
    return value[0];
  endfunction

  // Profile: `cycle load_ua mode en rst_n`, each line from its clock cycle on
  int  profile_count = 0;
  int  profile_cycle[PROFILE_LINES];
  real profile_load_a[PROFILE_LINES];
  bit  profile_mode[PROFILE_LINES];
  bit  profile_en[PROFILE_LINES];
  bit  profile_rst_n[PROFILE_LINES];

  task automatic read_profile(input string path);
    int    file;
    int    line_number;
    int    fields;
    int    cycle;
    int    enable;
    int    reset;
    real   load_ua;
    string line;
    string text;
    string ratio;
    string extra;
    string where;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_run: cannot open the profile %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      text = rn.model.without_comment(line);
      where = $sformatf("%s line %0d", path, line_number);
      fields = $sscanf(text, "%d %f %s %d %d %s", cycle, load_ua, ratio, enable, reset, extra);
      if (fields <= 0) continue;
      if (fields != 5)
        $fatal(1, "model_run: %s is not 'cycle load_ua mode en rst_n': %s", where, text);
      if (cycle < 0 || (profile_count > 0 && cycle <= profile_cycle[profile_count - 1]))
        $fatal(1, "model_run: %s: cycle %0d does not come after the line before", where, cycle);
      if (!(load_ua == load_ua) || load_ua > 1.0e300 || load_ua < -1.0e300)
        $fatal(1, "model_run: %s: the load is not a number", where);
      if (profile_count == PROFILE_LINES)
        $fatal(1, "model_run: %s: more than %0d lines", where, PROFILE_LINES);
      profile_cycle[profile_count] = cycle;
      profile_load_a[profile_count] = 1.0e-6 * load_ua;
      profile_mode[profile_count] = ratio_arg(ratio, where);
      profile_en[profile_count] = level_arg(enable, "en", where);
      profile_rst_n[profile_count] = level_arg(reset, "rst_n", where);
      profile_count++;
    end
    $fclose(file);
    if (profile_count == 0) $fatal(1, "model_run: the profile %s holds no line", path);
  endtask

  // Apply a profile line a quarter period after its cycle's rising edge, where the transistor
  // benches change mode. The line of cycle 0 holds from time 0, and its rst_n 0 holds the reset
  // past the release at 40 ns.
  bit reset_held = 1'b0;

  task automatic apply(input int line);
    load_a = profile_load_a[line];
    mode = profile_mode[line];
    en = profile_en[line];
    if (profile_cycle[line] == 0) reset_held = !profile_rst_n[line];
    else rst_n = profile_rst_n[line];
  endtask

  // Window and its figures
  int  edge_count = 0;
  real start_ns;
  real stop_ns;
  bit  measuring = 1'b0;
  real vout_low;
  real vout_high;
  real vout_start;
  real integral_start;
  real charge_start;
  real energy_start;
  int  fired_in_window = 0;
  int  below_count = 0;
  int  above_count = 0;
  int  forced_count = 0;
  int  density_start;
  int  density_end;
  int  trace_file = 0;

  always @(rn.model.stepped) begin
    if (measuring) begin
      if (vout < vout_low) vout_low = vout;
      if (vout > vout_high) vout_high = vout;
    end
  end

  // Samples at each rising edge, and the pulse (if any) that the edge starts
  always @(posedge clk) begin
    int  cycle;
    bit  sampled_below;
    bit  sampled_above;
    int  sampled_density;
    real sampled_vout;
    cycle = edge_count;
    edge_count++;
    sampled_below = below;
    sampled_above = above;
    sampled_density = density;
    sampled_vout = vout;
    if (cycle >= settle && cycle < settle + cycles) begin
      below_count += sampled_below;
      above_count += sampled_above;
      forced_count += sampled_below | sampled_above;
    end
    #(PERIOD_NS / 4);
    if (cycle >= settle && cycle < settle + cycles) fired_in_window += ph1_req;
    if (trace_file != 0)
      $fdisplay(trace_file, "%.3f %.6f %0d %0d %0d %0d", FIRST_EDGE_NS + cycle * PERIOD_NS,
                sampled_vout, sampled_density, ph1_req, sampled_below, sampled_above);
  end

  initial begin
    int  line;
    real efficiency;
    real energy_in;
    real energy_out;
    real capacitance;
    real window_s;
    real mean;
    real current;
    real vout_end;
    string mode_text;

    rst_n = 1'b1;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_run: +params=FILE is required");
    if ($value$plusargs("mode=%s", mode_text)) mode = ratio_arg(mode_text, "+mode");
    load_a = 1.0e-6 * real_arg("load_ua", 0.0);
    preset_v = real_arg("preset_v", mode ? 0.78 : 0.52);
    settle = count_arg("settle", 100);
    cycles = count_arg("cycles", 200);
    // N deposited into the controller's register after the reset's release, so that the load sweep
    // can start the loop from either end of N's range; without it N starts at its reset value
    density_preset = count_arg("density_preset", -1);
    if (density_preset > 63) $fatal(1, "model_run: +density_preset=%0d is outside 0 to 63", density_preset);
    if (cycles < 1) $fatal(1, "model_run: +cycles must be 1 or more");
    if ($value$plusargs("profile=%s", profile_path)) read_profile(profile_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_run: cannot write the trace %s", trace_path);
      $fdisplay(trace_file, "# time_ns vout_v density fired below above, one line a clock cycle");
    end
    if (profile_count > 0 && profile_cycle[0] == 0) apply(0);

    // Reset from time 0 (a falling edge at 0.1 ns, so that every flop sees it), released at 40 ns
    #0.1;
    rst_n = 1'b0;
    rn.model.preset(preset_v);
    #1;
    if (!rn.model.params_loaded) $fatal(1, "model_run: the model holds no parameters");
    if (rn.model.f_clk < 0.999e9 / PERIOD_NS || rn.model.f_clk > 1.001e9 / PERIOD_NS)
      $fatal(1, "model_run: f_clk is %g Hz in %s, and this run clocks at %g Hz", rn.model.f_clk,
             params_path, 1.0e9 / PERIOD_NS);

    fork
      begin
        #(RESET_RELEASE_NS - $realtime);
        if (!reset_held) rst_n = 1'b1;
        #1;
        if (density_preset >= 0) rn.dut.density = 6'(density_preset);
      end
      begin
        for (line = 0; line < profile_count; line++) begin
          if (profile_cycle[line] == 0) continue;
          #(FIRST_EDGE_NS + profile_cycle[line] * PERIOD_NS + PERIOD_NS / 4 - $realtime);
          apply(line);
        end
      end
      begin
        start_ns = FIRST_EDGE_NS + settle * PERIOD_NS;
        stop_ns = start_ns + cycles * PERIOD_NS;
        #(start_ns - $realtime);
        density_start = density;
        vout_start = vout;
        vout_low = vout;
        vout_high = vout;
        integral_start = rn.model.vout_time_integral;
        charge_start = rn.model.input_charge;
        energy_start = rn.model.load_energy;
        measuring = 1'b1;
        #(stop_ns - $realtime);
        measuring = 1'b0;
        density_end = density;

        // Efficiency: energy to the load and the rise of energy stored on the output node (Ph2
        // capacitance, since both ends are clock edges), over energy from vin
        window_s = 1.0e-9 * (stop_ns - start_ns);
        capacitance = rn.model.c_out + (half_sel ? rn.model.c_fly_rest_half : rn.model.c_fly_rest_third);
        energy_in = rn.model.vin * (rn.model.input_charge - charge_start);
        energy_out = rn.model.load_energy - energy_start + capacitance * (vout ** 2 - vout_start ** 2) / 2.0;
        if (!(energy_in > 0.0)) $fatal(1, "model_run: no energy came from vin over the window");
        efficiency = 100.0 * energy_out / energy_in;
        mean = (rn.model.vout_time_integral - integral_start) / window_s;
        current = (rn.model.input_charge - charge_start) / window_s;
        vout_end = vout;

        // the last cycle's trace line comes a quarter period after its edge
        #(PERIOD_NS / 2);
        $display("vout_mean_v = %.6g", mean);
        $display("vout_min_v = %.6g", vout_low);
        $display("vout_max_v = %.6g", vout_high);
        $display("ripple_mv = %.6g", 1.0e3 * (vout_high - vout_low));
        $display("vout_end_v = %.6g", vout_end);
        $display("density_start = %0d", density_start);
        $display("density_end = %0d", density_end);
        $display("density_change = %0d", density_end > density_start ? density_end - density_start
                                                                      : density_start - density_end);
        $display("skipped_pct = %.6g", 100.0 * (cycles - fired_in_window) / cycles);
        $display("forced_pct = %.6g", 100.0 * forced_count / cycles);
        $display("below_count = %0d", below_count);
        $display("above_count = %0d", above_count);
        $display("iin_ua = %.6g", 1.0e6 * current);
        $display("efficiency_pct = %.6g", efficiency);
        if (trace_file != 0) $fclose(trace_file);
        $finish;
      end
    join
  end

endmodule
