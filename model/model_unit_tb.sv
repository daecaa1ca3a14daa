// Unit test of the real-number model against hand-worked answers (tests/cases/model/unit_params.txt)
`timescale 1ns / 1ps

module model_unit_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real TIME_TOLERANCE_NS = 1.0;

  logic ph1_req = 1'b0;
  logic half_sel = 1'b1;
  logic sink_en = 1'b0;
  logic mode = 1'b1;
  real  load_a = 0.0;
  wire  below;
  wire  above;
  real  vout;
  real  iin;

  jerrail_model model (
      .ph1_req(ph1_req),
      .half_sel(half_sel),
      .sink_en(sink_en),
      .mode(mode),
      .i_load(load_a),
      .below(below),
      .above(above),
      .vout(vout),
      .iin(iin)
  );

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // To the next clock edge (a multiple of the period, offset by half of it as in the benches)
  task automatic to_edge();
    real edge_ns;
    edge_ns = PERIOD_NS / 2 + PERIOD_NS * $ceil(($realtime - PERIOD_NS / 2) / PERIOD_NS + 1.0e-9);
    #(edge_ns - $realtime);
  endtask

  // Clock periods from an edge, each fired (Ph1 in its first half) or skipped
  task automatic periods(input int count, input bit fire);
    repeat (count) begin
      ph1_req = fire;
      #(PERIOD_NS / 2);
      ph1_req = 1'b0;
      #(PERIOD_NS / 2);
    end
  endtask

  // Time from now until a pin takes a level, or -1 ns if it does not within the limit
  task automatic answer_time(input bit which_above, input bit level, input real limit_ns,
                             output real elapsed_ns);
    real begun;
    begun = $realtime;
    elapsed_ns = -1.0;
    while ($realtime - begun < limit_ns) begin
      if ((which_above ? above : below) === level) begin
        elapsed_ns = $realtime - begun;
        return;
      end
      #0.25;
    end
  endtask

  task automatic check_time(input string name, input real elapsed_ns, input real expected_ns);
    report(name, elapsed_ns >= 0.0 && magnitude(elapsed_ns - expected_ns) <= TIME_TOLERANCE_NS,
           $sformatf("(%.2f ns, expected %.2f ns)", elapsed_ns, expected_ns));
  endtask

  // Firing every cycle: vout at each cycle's start settles at v_open - I R_out
  // One fired cycle from a preset at no load: the static current before it, the step of vout over
  // Ph1 and over Ph2, and the charge from vin beyond the static current, each against its
  // hand-worked answer. The packet checks keep their names: packet_ph1 and packet_ph1_third.
  task automatic fired_cycle(input string ratio, input string suffix, input bit half, input real preset_v,
                             input real static_a, input real ph1_v, input real ph2_v, input real charge_c);
    real charge;
    real level;
    half_sel = half;
    mode = half;
    model.preset(preset_v);
    to_edge();
    periods(2, 1'b0);
    report({"static_current_", ratio}, magnitude(iin - static_a) <= 1.0e-9,
           $sformatf("(%.3f uA, expected %.0f)", 1.0e6 * iin, 1.0e6 * static_a));
    charge = model.input_charge;
    ph1_req = 1'b1;
    #(PERIOD_NS / 2);
    ph1_req = 1'b0;
    level = vout;
    report({"packet_ph1", suffix}, magnitude(level - preset_v - ph1_v) <= 1.0e-5,
           $sformatf("(%.3f mV, expected %.3f)", 1.0e3 * (level - preset_v), 1.0e3 * ph1_v));
    #(PERIOD_NS / 2);
    report({"packet_ph2", suffix}, magnitude(vout - level - ph2_v) <= 1.0e-5,
           $sformatf("(%.3f mV, expected %.3f)", 1.0e3 * (vout - level), 1.0e3 * ph2_v));
    charge = model.input_charge - charge - static_a * PERIOD_NS * 1.0e-9;
    report({"input_charge_", ratio}, magnitude(charge - charge_c) <= 0.01e-12,
           $sformatf("(%.3f pC, expected %.3f)", 1.0e12 * charge, 1.0e12 * charge_c));
  endtask

  task automatic thevenin(input string name, input bit half, input real load_ua, input real expected_v);
    real settled;
    half_sel = half;
    mode = half;
    load_a = 1.0e-6 * load_ua;
    model.preset(expected_v + 0.02);
    to_edge();
    periods(400, 1'b1);
    settled = vout;
    report(name, magnitude(settled - expected_v) <= 2.0e-5,
           $sformatf("(%.5f V at %.0f uA, expected %.5f V)", settled, load_ua, expected_v));
  endtask

  initial begin
    real first;
    real second;
    real resistance;
    real start_v;
    real level;
    real charge;
    real elapsed;
    real later;

    #1;
    if (!model.params_loaded) $fatal(1, "model_unit_tb: the model holds no parameters");

    // Thevenin source of each ratio: 0.9 V and 500 ohm, 0.6 V and 250 ohm. A sum of the two
    // resistances, one of them alone or a swapped sign gives another answer at either load. With
    // ph1_share 0.5 (+even_share) firing every cycle settles exactly at v_open - I R_out. With
    // another share the load's charge comes off c_out in Ph1 and off c_out + c_fly_rest in Ph2
    // in other proportions than the cell's, and the drop is R_out I (c1 + c2) / (2 (s c2 + (1 - s) c1)),
    // with c1 = c_out and c2 = c_out + c_fly_rest: 1.01235 R_out I in the 1/2 ratio (s = 0.25,
    // c2 = 1.05 nF) and 0.97674 R_out I in the 1/3 ratio (s = 0.75, c2 = 1.1 nF).
    if ($test$plusargs("even_share")) begin
      thevenin("thevenin_even_half_100ua", 1'b1, 100.0, 0.85);
      first = vout;
      thevenin("thevenin_even_half_300ua", 1'b1, 300.0, 0.75);
      second = vout;
      resistance = (first - second) / 200.0e-6;
      report("r_out_even_half", magnitude(resistance - 500.0) <= 0.5, $sformatf("(%.2f ohm, expected 500)", resistance));
      thevenin("thevenin_even_third_50ua", 1'b0, 50.0, 0.5875);
      first = vout;
      thevenin("thevenin_even_third_150ua", 1'b0, 150.0, 0.5625);
      second = vout;
      resistance = (first - second) / 100.0e-6;
      report("r_out_even_third", magnitude(resistance - 250.0) <= 0.25, $sformatf("(%.2f ohm, expected 250)", resistance));
      $display("%0d passed, %0d failed", passed, failed);
      $finish;
    end
    thevenin("thevenin_half_100ua", 1'b1, 100.0, 0.9 - 500.0 * 100.0e-6 * 1.012346);
    thevenin("thevenin_half_300ua", 1'b1, 300.0, 0.9 - 500.0 * 300.0e-6 * 1.012346);
    thevenin("thevenin_third_50ua", 1'b0, 50.0, 0.6 - 250.0 * 50.0e-6 * 0.976744);
    thevenin("thevenin_third_150ua", 1'b0, 150.0, 0.6 - 250.0 * 150.0e-6 * 0.976744);

    // One fired cycle from 0.8 V at no load in the 1/2 ratio: q = 0.1 V / (500 ohm 20 MHz) = 10 pC,
    // a quarter in Ph1 onto c_out (2.5 mV) and the rest in Ph2 onto c_out + c_fly_rest_half
    // (7.5 pC / 1.05 nF = 7.143 mV). From vin it takes q / 2 + q_drive = 7 pC over the static
    // 16 uA of the 1/2 pair and the controller.
    load_a = 0.0;
    fired_cycle("half", "", 1'b1, 0.8, 16.0e-6, 2.5e-3, 7.5e-12 / 1.05e-9, 7.0e-12);

    // The same in the 1/3 ratio from 0.5 V: q = 0.1 V / (250 ohm 20 MHz) = 20 pC, three quarters in
    // Ph1 onto c_out (15 mV) and 5 pC in Ph2 onto 1.1 nF (4.545 mV); from vin q / 3 + q_drive =
    // 9.667 pC over the static 10 uA
    fired_cycle("third", "_third", 1'b0, 0.5, 10.0e-6, 15.0e-3, 5.0e-12 / 1.1e-9, 9.6667e-12);

    // Skipped cycles at 100 uA: the flying capacitors sit across the output, 1.05 nF in the 1/2
    // ratio (4.762 mV a cycle) and 1.1 nF in the 1/3 ratio (4.545 mV)
    load_a = 100.0e-6;
    half_sel = 1'b1;
    mode = 1'b1;
    model.preset(0.78);
    to_edge();
    start_v = vout;
    periods(10, 1'b0);
    report("skip_droop_half", magnitude(start_v - vout - 10 * 4.7619e-3) <= 1.0e-5,
           $sformatf("(%.4f mV a cycle, expected 4.7619)", 1.0e3 * (start_v - vout) / 10));
    half_sel = 1'b0;
    mode = 1'b0;
    model.preset(0.52);
    to_edge();
    start_v = vout;
    periods(10, 1'b0);
    report("skip_droop_third", magnitude(start_v - vout - 10 * 4.5455e-3) <= 1.0e-5,
           $sformatf("(%.4f mV a cycle, expected 4.5455)", 1.0e3 * (start_v - vout) / 10));

    // Sink alone: vout decays with C / g_sink = 1.05 nF / 500 uS = 2.1 us
    load_a = 0.0;
    half_sel = 1'b1;
    mode = 1'b1;
    model.preset(0.8);
    to_edge();
    start_v = vout;
    sink_en = 1'b1;
    periods(20, 1'b0);
    sink_en = 1'b0;
    report("sink_decay", magnitude(vout - 0.8 * $exp(-1.0 / 2.1)) <= 0.2e-3,
           $sformatf("(%.2f mV after 1 us, expected %.2f)", 1.0e3 * vout, 800.0 * $exp(-1.0 / 2.1)));

    // Comparator steps, from rest inside the window. half_low asserts on 15 mV in
    // 40 + 0.3 / 0.015 = 60 ns and releases on 10 mV in 20 + 0.6 / 0.01 = 80 ns; half_high asserts
    // on 10 mV in 30 + 0.2 / 0.01 = 50 ns and releases on 10 mV in 50 + 0.4 / 0.01 = 90 ns.
    model.preset(0.78);
    #200;
    report("rest_in_window", below === 1'b0 && above === 1'b0, $sformatf("(below %b, above %b)", below, above));
    model.set_vout(0.750);
    answer_time(1'b0, 1'b1, 300.0, elapsed);
    check_time("half_low_assert_step", elapsed, 60.0);
    model.set_vout(0.775);
    answer_time(1'b0, 1'b0, 300.0, elapsed);
    check_time("half_low_release_step", elapsed, 80.0);
    model.set_vout(0.805);
    answer_time(1'b1, 1'b1, 300.0, elapsed);
    check_time("half_high_assert_step", elapsed, 50.0);
    model.set_vout(0.785);
    answer_time(1'b1, 1'b0, 300.0, elapsed);
    check_time("half_high_release_step", elapsed, 90.0);

    // A step shorter than its area restarts the integral: 10 ns of 15 mV (half the area), back
    // inside for 30 ns, then 15 mV again answers 60 ns after the second step, not 50
    model.set_vout(0.750);
    #10;
    model.set_vout(0.780);
    #30;
    report("restart_held", below === 1'b0, $sformatf("(below %b)", below));
    model.set_vout(0.750);
    answer_time(1'b0, 1'b1, 300.0, elapsed);
    check_time("half_low_restart", elapsed, 60.0);

    // A ramp of 0.5 mV/ns (525 uA on 1.05 nF) from 10 mV above half_low crosses it in 20 ns and
    // answers 40 + sqrt(2 0.3e-9 / 0.5e6) = 74.64 ns later
    model.preset(0.775);
    #100;
    to_edge();
    load_a = 525.0e-6;
    answer_time(1'b0, 1'b1, 300.0, elapsed);
    load_a = 0.0;
    check_time("half_low_assert_ramp", elapsed, 20.0 + 40.0 + $sqrt(2.0 * 0.3e-9 / 0.5e6) * 1.0e9);

    // Pair selection from 0.52 V: the 1/2 pair answers below. The pins switch to the 1/3 pair at
    // once, parked (below 0, above 1); above leaves its parked level on 15 mV in
    // 50 + 0.6 / 0.015 = 90 ns by the parked constants (the step constants would give
    // 15 + 0.25 / 0.015 = 31.67 ns), and below stays low.
    model.preset(0.52);
    #200;
    report("half_pair_at_052", below === 1'b1 && above === 1'b0, $sformatf("(below %b, above %b)", below, above));
    mode = 1'b0;
    #1;
    report("third_pair_parked", below === 1'b0 && above === 1'b1, $sformatf("(below %b, above %b)", below, above));
    answer_time(1'b1, 1'b0, 300.0, elapsed);
    check_time("third_high_release_from_parked", elapsed + 1.0, 90.0);
    report("third_low_stays", below === 1'b0, $sformatf("(below %b)", below));

    // Third pair steps, by the step constants once out of the parked state: third_low integrates the
    // square root of its overdrive (exponent 0.5) and asserts on 10 mV in 45 ns + 4.5e-9 / sqrt(0.01) s
    // = 90 ns, and releases on 5 mV in 25 + 0.15 / 0.005 = 55 ns; third_high asserts on 5 mV in
    // 35 + 0.35 / 0.005 = 105 ns
    model.set_vout(0.495);
    answer_time(1'b0, 1'b1, 300.0, elapsed);
    check_time("third_low_assert_step", elapsed, 90.0);
    model.set_vout(0.510);
    answer_time(1'b0, 1'b0, 300.0, elapsed);
    check_time("third_low_release_step", elapsed, 55.0);
    model.set_vout(0.540);
    answer_time(1'b1, 1'b1, 300.0, elapsed);
    check_time("third_high_assert_step", elapsed, 105.0);

    // Back to the 1/2 pair at 0.54 V, parked: below asserts on 225 mV in 10 + 1.5 / 0.225 =
    // 16.67 ns and above releases on 255 mV in 40 + 1.7 / 0.255 = 46.67 ns (the step constants:
    // 41.33 and 51.57 ns)
    mode = 1'b1;
    answer_time(1'b0, 1'b1, 300.0, elapsed);
    check_time("half_low_from_parked", elapsed, 16.67);
    answer_time(1'b1, 1'b0, 300.0, later);
    check_time("half_high_from_parked", elapsed + later, 46.67);

    // A pair selected with vout on its parked side has left the parked state: the 1/3 pair at
    // 0.56 V, where its parked levels are its answer, then 0.52 V: above releases on 15 mV by the
    // step constants, 15 + 0.25 / 0.015 = 31.67 ns
    model.set_vout(0.56);
    #200;
    mode = 1'b0;
    #200;
    report("third_pair_at_056", below === 1'b0 && above === 1'b1, $sformatf("(below %b, above %b)", below, above));
    model.set_vout(0.52);
    answer_time(1'b1, 1'b0, 300.0, elapsed);
    check_time("third_high_release_after_parked_side", elapsed, 31.67);

    // Out of the parked state under both trips: the 1/2 pair at 0.49 V, then the 1/3 pair. above
    // leaves its parked level on 45 mV in 50 + 0.6 / 0.045 = 63.33 ns and below on 15 mV in
    // 120 + 1.2 / 0.015 = 200 ns.
    mode = 1'b1;
    model.set_vout(0.49);
    #300;
    report("half_pair_at_049", below === 1'b1 && above === 1'b0, $sformatf("(below %b, above %b)", below, above));
    mode = 1'b0;
    #1;
    report("third_pair_parked_under", below === 1'b0 && above === 1'b1, $sformatf("(below %b, above %b)", below, above));
    answer_time(1'b1, 1'b0, 300.0, elapsed);
    check_time("third_high_from_parked_under", elapsed + 1.0, 63.33);
    answer_time(1'b0, 1'b1, 300.0, later);
    check_time("third_low_from_parked", elapsed + later + 1.0, 200.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
