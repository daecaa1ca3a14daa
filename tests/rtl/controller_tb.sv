// Self-checking testbench for the controller, with a behavioural load plant
`timescale 1ns / 1ps

module controller_tb;

  parameter int DENSITY_RESET = 48;

  localparam real PERIOD_NS = 50.0;
  localparam real PACKET_MV = 16.0;
  localparam real LOW_BOUND_MV = 765.0;
  localparam real HIGH_BOUND_MV = 795.0;
  localparam int LONGEST_FORCED_RUN = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       mode = 1'b0;
  logic       below = 1'b0;
  logic       above = 1'b0;
  wire        ph1_req;
  wire        half_sel;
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

  // Reference model, written from the rules rather than from the RTL structure
  int  model_density;
  int  model_phase;
  int  model_count;
  int  model_below_count;
  int  model_above_count;
  bit  model_below;
  bit  model_above;
  bit  model_enabled;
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
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    bit carry;

    // Period that just ended
    if (model_check && pulses_in_period != int'(expected_pulse)) begin
      model_errors++;
      if (model_errors <= 5)
        $display("  model mismatch at %0t: %0d pulses, expected %0d", $realtime, pulses_in_period,
                 expected_pulse);
    end
    pulses_in_period = 0;

    // Period that starts now
    carry = (model_phase + model_density) >= 64;
    expected_pulse = rst_n && en && model_enabled && (model_below || (!model_above && carry));

    // State after this edge
    if (rst_n) begin
      if (model_enabled) begin
        if (!model_below && !model_above) model_phase = (model_phase + model_density) % 64;
        model_below_count += model_below;
        model_above_count += model_above;
      end else begin
        model_below_count = 0;
        model_above_count = 0;
      end
      model_count++;
      if (model_count == 8) begin
        if (model_enabled) begin
          if (model_below_count > model_above_count && model_density < 63) model_density++;
          if (model_below_count < model_above_count && model_density > 0) model_density--;
        end
        model_count = 0;
        model_below_count = 0;
        model_above_count = 0;
      end
      model_below = below;
      model_above = above;
      model_enabled = en;
    end
  end

  // Load plant: a fired cycle adds a packet at the end of Ph1, the load droops every cycle,
  // and each comparator output lags the output by one clock period.
  bit  plant_on = 1'b0;
  real vout_mv = 780.0;
  real droop_mv = 0.0;
  bit  fired = 1'b0;
  bit  below_pending = 1'b0;
  bit  above_pending = 1'b0;

  always @(posedge ph1_req) fired = 1'b1;

  always @(negedge clk) begin
    #2;
    if (plant_on) begin
      vout_mv += (fired ? PACKET_MV : 0.0) - droop_mv;
      below <= below_pending;
      above <= above_pending;
      below_pending = vout_mv < LOW_BOUND_MV;
      above_pending = vout_mv > HIGH_BOUND_MV;
    end
    fired = 1'b0;
  end

  // Output known check. Reduction XOR is used because $isunknown in Icarus 13 flags known
  // vectors as unknown.
  function automatic bit outputs_known();
    return (^{ph1_req, half_sel, density}) !== 1'bx;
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

  // Closed loop against the plant at one load density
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

  initial begin
    int start_count;

    $timeformat(-9, 0, " ns", 0);

    // Reset with unknown comparator inputs
    below = 1'bx;
    above = 1'bx;
    en = 1'bx;
    mode = 1'bx;
    #(PERIOD_NS / 3);
    check_unknown("reset_known", 4);
    report("reset_density", density == 6'(DENSITY_RESET), $sformatf("(N %0d)", density));

    // Reset holds the pulses off
    below = 1'b1;
    above = 1'b0;
    en = 1'b1;
    mode = 1'b0;
    start_count = pulse_count;
    cycles(20);
    report("reset_no_pulse", pulse_count == start_count,
           $sformatf("(%0d pulses)", pulse_count - start_count));

    // Release with en low
    rst_n = 1'b1;
    en = 1'b0;
    model_check = 1'b1;
    start_count = pulse_count;
    cycles(40);
    report("disabled_no_pulse", pulse_count == start_count && density == 6'(DENSITY_RESET),
           $sformatf("(%0d pulses, N %0d)", pulse_count - start_count, density));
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

    // Reset in the middle of a run
    rst_n = 1'b0;
    cycles(2);
    report("reset_again", density == 6'(DENSITY_RESET), $sformatf("(N %0d)", density));
    rst_n = 1'b1;
    en = 1'b1;

    // Closed loop at a heavy and then a light load
    vout_mv = 780.0;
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

    report("reference_model", model_errors == 0, $sformatf("(%0d mismatched periods)", model_errors));

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
