// Real-number model of the jerrail converter: power cell, output node and comparator bank.
// We integrate the output node with a fixed step. A fired cycle (a ph1_req pulse) delivers the
// charge that the Thevenin equivalent of the cell gives at the present vout, part in Ph1 and the
// rest in the Ph2 that follows, and each comparator answers through a delayed integrator of its
// overdrive. The controller's RTL drives ph1_req, half_sel and sink_en, and the mode pin picks the
// comparator pair, which answers from its parked state. Parameters come from a text file
// (+params=FILE), one `name value` a line.
`timescale 1ns / 1ps

module jerrail_model (
    input  logic ph1_req,
    input  logic half_sel,
    input  logic sink_en,
    input  logic mode,
    input  real  i_load,
    output logic below,
    output logic above,
    output real  vout,
    output real  iin
);

  // The step is fixed: the comparators integrate their overdrive along vout and the phase
  // currents last half a period, so vout is needed all along the way, and the node's fastest time
  // constant, c_out / g_sink (2.7 us with 1.2 nF and 446 uS), is thousands of steps, so forward
  // Euler errs far below a microvolt a cycle. The grid sits a quarter step off the clock edges
  // (multiples of 25 ns), so no comparator output moves at an edge where the controller samples it.
  localparam real STEP_NS = 0.5;
  localparam real STEP_S = STEP_NS * 1.0e-9;
  localparam int QUEUE = 64;

  // Comparators
  localparam int HALF_LOW = 0;
  localparam int HALF_HIGH = 1;
  localparam int THIRD_LOW = 2;
  localparam int THIRD_HIGH = 3;

  // Parameter file
  localparam int CELL_PARAMS = 19;
  localparam int COMPARATOR_PARAMS = 7;
  localparam int PARKED_PARAMS = 2;
  localparam int PARKED_FIRST = CELL_PARAMS + 4 * COMPARATOR_PARAMS;
  localparam int PARAMS = PARKED_FIRST + 4 * PARKED_PARAMS;

  real vin;
  real f_clk;
  real c_out;
  real c_fly_rest_half;
  real c_fly_rest_third;
  real v_open_half;
  real v_open_third;
  real r_ssl_half;
  real r_fsl_half;
  real r_ssl_third;
  real r_fsl_third;
  real ph1_share_half;
  real ph1_share_third;
  real q_drive_half;
  real q_drive_third;
  real i_bank_half;
  real i_bank_third;
  real i_controller;
  real g_sink;
  real trip_v[4];
  real assert_t0_s[4];
  real assert_area_vs[4];
  real release_t0_s[4];
  real release_area_vs[4];
  real assert_exponent[4];
  real release_exponent[4];
  real parked_t0_s[4];
  real parked_area_vs[4];

  real r_out_half;
  real r_out_third;
  bit  params_loaded = 1'b0;

  function automatic string comparator_name(input int index);
    case (index)
      HALF_LOW: return "half_low";
      HALF_HIGH: return "half_high";
      THIRD_LOW: return "third_low";
      default: return "third_high";
    endcase
  endfunction

  function automatic string param_name(input int index);
    string cell_names[CELL_PARAMS];
    string field[COMPARATOR_PARAMS];
    string parked_field[PARKED_PARAMS];
    cell_names = '{"vin", "f_clk", "c_out", "c_fly_rest_half", "c_fly_rest_third", "v_open_half",
             "v_open_third", "r_ssl_half", "r_fsl_half", "r_ssl_third", "r_fsl_third",
             "ph1_share_half", "ph1_share_third", "q_drive_half", "q_drive_third", "i_bank_half",
             "i_bank_third", "i_controller", "g_sink"};
    field = '{"trip_v", "assert_t0_s", "assert_area_vs", "release_t0_s", "release_area_vs",
              "assert_exponent", "release_exponent"};
    parked_field = '{"parked_t0_s", "parked_area_vs"};
    if (index < CELL_PARAMS) return cell_names[index];
    if (index >= PARKED_FIRST) begin
      index -= PARKED_FIRST;
      return {comparator_name(index / PARKED_PARAMS), "_", parked_field[index % PARKED_PARAMS]};
    end
    index -= CELL_PARAMS;
    return {comparator_name(index / COMPARATOR_PARAMS), "_", field[index % COMPARATOR_PARAMS]};
  endfunction

  function automatic int param_index(input string name);
    for (int index = 0; index < PARAMS; index++) if (name == param_name(index)) return index;
    return -1;
  endfunction

  // Text before any `#`, without the line end
  function automatic string without_comment(input string line);
    for (int index = 0; index < line.len(); index++)
      if (line[index] == "#" || line[index] == 8'd10 || line[index] == 8'd13) begin
        if (index == 0) return "";
        return line.substr(0, index - 1);
      end
    return line;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  task automatic need(input bit ok, input string name, input real value, input string rule);
    if (!ok) $fatal(1, "jerrail_model: %s is %g, but it must be %s", name, value, rule);
  endtask

  // Every name exactly once; anything else ends the run
  task automatic read_params(input string path);
    real   value[PARAMS];
    bit    seen[PARAMS];
    int    file;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string text;
    string name;
    string extra;
    string missing;
    real   number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "jerrail_model: cannot open the parameter file %s", path);
    for (int index = 0; index < PARAMS; index++) seen[index] = 1'b0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      text = without_comment(line);
      fields = $sscanf(text, "%s %f %s", name, number, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "jerrail_model: %s line %0d is not one 'name value' pair: %s", path, line_number,
               without_comment(line));
      index = param_index(name);
      if (index < 0) $fatal(1, "jerrail_model: %s line %0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "jerrail_model: %s line %0d: %s given twice", path, line_number, name);
      if (!finite(number))
        $fatal(1, "jerrail_model: %s line %0d: %s is not a finite number", path, line_number, name);
      value[index] = number;
      seen[index] = 1'b1;
    end
    $fclose(file);
    missing = "";
    for (int index = 0; index < PARAMS; index++)
      if (!seen[index]) missing = {missing, " ", param_name(index)};
    if (missing != "") $fatal(1, "jerrail_model: %s lacks%s", path, missing);

    vin = value[0];
    f_clk = value[1];
    c_out = value[2];
    c_fly_rest_half = value[3];
    c_fly_rest_third = value[4];
    v_open_half = value[5];
    v_open_third = value[6];
    r_ssl_half = value[7];
    r_fsl_half = value[8];
    r_ssl_third = value[9];
    r_fsl_third = value[10];
    ph1_share_half = value[11];
    ph1_share_third = value[12];
    q_drive_half = value[13];
    q_drive_third = value[14];
    i_bank_half = value[15];
    i_bank_third = value[16];
    i_controller = value[17];
    g_sink = value[18];
    for (int comparator = 0; comparator < 4; comparator++) begin
      index = CELL_PARAMS + COMPARATOR_PARAMS * comparator;
      trip_v[comparator] = value[index];
      assert_t0_s[comparator] = value[index + 1];
      assert_area_vs[comparator] = value[index + 2];
      release_t0_s[comparator] = value[index + 3];
      release_area_vs[comparator] = value[index + 4];
      assert_exponent[comparator] = value[index + 5];
      release_exponent[comparator] = value[index + 6];
      index = PARKED_FIRST + PARKED_PARAMS * comparator;
      parked_t0_s[comparator] = value[index];
      parked_area_vs[comparator] = value[index + 1];
    end

    // Ranges
    for (int index = 0; index < PARAMS; index++) begin
      name = param_name(index);
      if (index == 11 || index == 12)
        need(value[index] >= 0.0 && value[index] <= 1.0, name, value[index], "from 0 to 1");
      else if (index <= 2 || index == 5 || index == 6 || (index >= CELL_PARAMS && index < PARKED_FIRST
               && ((index - CELL_PARAMS) % COMPARATOR_PARAMS == 0
                   || (index - CELL_PARAMS) % COMPARATOR_PARAMS >= 5)))
        need(value[index] > 0.0, name, value[index], "above 0");
      else need(value[index] >= 0.0, name, value[index], "0 or more");
    end

    // Output impedance, R_out = sqrt(R_SSL^2 + R_FSL^2)
    r_out_half = $sqrt(r_ssl_half ** 2 + r_fsl_half ** 2);
    r_out_third = $sqrt(r_ssl_third ** 2 + r_fsl_third ** 2);
    need(r_out_half > 0.0, "r_out_half", r_out_half, "above 0");
    need(r_out_third > 0.0, "r_out_third", r_out_third, "above 0");
    params_loaded = 1'b1;
  endtask

  // Cell state. A fired cycle's charge waits in ph1_left and ph2_left and is handed out in equal
  // slices over each phase's steps, so the charge a cycle delivers is exact whatever the grid.
  int  half_period_steps;
  real ph1_left = 0.0;
  real ph2_left = 0.0;
  real input_left = 0.0;
  int  ph1_steps = 0;
  int  ph2_steps = 0;
  bit  ph1_before = 1'b0;

  // Running integrals for the benches: vout over time (V s), charge from vin (C), energy to the
  // load (J), and the count of fired cycles
  real vout_time_integral = 0.0;
  real input_charge = 0.0;
  real load_energy = 0.0;
  int  fired_cycles = 0;
  event stepped;

  // Comparator state: the decided answer, the pin after its delay, the overdrive integral, the
  // answers on their way to the pin (a queue each, in the order they were decided), and whether it
  // still stands in its parked state
  bit  decided[4];
  bit  from_parked[4];
  bit  answer[4];
  real overdrive_integral[4];
  real pending_time[4 * QUEUE];
  bit  pending_value[4 * QUEUE];
  int  pending_head[4];
  int  pending_count[4];
  real pending_last[4];
  bit  comparators_settled = 1'b0;
  bit  mode_before;

  initial begin
    string path;
    vout = 0.0;
    iin = 0.0;
    below = 1'b0;
    above = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "jerrail_model: +params=FILE is required");
    read_params(path);
    half_period_steps = $rtoi(0.5 / f_clk / STEP_S + 0.5);
    need(half_period_steps >= 2, "f_clk", f_clk, "low enough for two steps a half period");
    #(STEP_NS / 2);
    forever begin
      step();
      #(STEP_NS);
    end
  end

  // Start from a level with the comparators already answering it (a bench's preset)
  task automatic preset(input real level);
    vout = level;
    ph1_left = 0.0;
    ph2_left = 0.0;
    input_left = 0.0;
    ph1_steps = 0;
    ph2_steps = 0;
    comparators_settled = 1'b0;
  endtask

  // A step of vout alone; the comparators answer it with their delay
  task automatic set_vout(input real level);
    vout = level;
  endtask

  // The mode pin powers one pair (high: the 1/2 pair)
  function automatic bit is_low(input int comparator);
    return comparator == HALF_LOW || comparator == THIRD_LOW;
  endfunction

  function automatic bit is_half(input int comparator);
    return comparator == HALF_LOW || comparator == HALF_HIGH;
  endfunction

  // Its answer to vout now: below its trip for a low comparator, above for a high one
  function automatic bit side(input int comparator);
    return is_low(comparator) ? vout < trip_v[comparator] : vout > trip_v[comparator];
  endfunction

  // An unpowered pair has its first stages parked low (comparator bank schematic), which reads as
  // below = 0 and above = 1, and a pair that powers up starts from there. The mux on the raw mode
  // pin shows the new pair in under a nanosecond (the fit's bank runs), so the pins switch at once.
  task automatic comparator_hold(input int comparator, input bit value, input bit parked);
    decided[comparator] = value;
    from_parked[comparator] = parked;
    answer[comparator] = value;
    overdrive_integral[comparator] = 0.0;
    pending_count[comparator] = 0;
    pending_head[comparator] = 0;
    pending_last[comparator] = $realtime;
  endtask

  // Delayed integrator. After vout crosses the trip away from the decided answer,
  //   integral = ∫ |vout - trip|^p dt   from the crossing, restarting if vout crosses back;
  // when integral >= area the answer is decided, and the pin follows t0 later:
  //   step of overdrive V:  t = t0 + area / V^p
  //   ramp of slope S:      t = t0 + ((p + 1) area / S^p)^(1 / (p + 1))
  // assert_* set the pin's rise (vout under a low trip, over a high one), release_* its fall.
  // The bank's first stages answer small overdrives faster than p = 1 would (p near 0.5 in the fit).
  // Out of the parked state (a pair just selected, its first stages low) the first answer follows
  // a plain integrator (p = 1) from the selection on, with the constants of the bank's runs across
  // a change of the mode pin:
  //   step of overdrive V:  t = parked_t0 + parked_area / V
  // A comparator whose vout stands on its parked side has left the parked state.
  // Only the selected pair runs this.
  task comparator_step(input int comparator, input real now);
    bit  target;
    real overdrive;
    real area;
    real delay;
    int  slot;

    overdrive = vout - trip_v[comparator];
    target = comparator == HALF_LOW || comparator == THIRD_LOW ? overdrive < 0.0 : overdrive > 0.0;
    if (target == decided[comparator]) begin
      overdrive_integral[comparator] = 0.0;
      from_parked[comparator] = 1'b0;
    end else begin
      if (from_parked[comparator]) begin
        overdrive_integral[comparator] += (overdrive > 0.0 ? overdrive : -overdrive) * STEP_S;
        area = parked_area_vs[comparator];
      end else begin
        overdrive_integral[comparator] += (overdrive > 0.0 ? overdrive : -overdrive)
            ** (target ? assert_exponent[comparator] : release_exponent[comparator]) * STEP_S;
        area = target ? assert_area_vs[comparator] : release_area_vs[comparator];
      end
      if (overdrive_integral[comparator] >= area) begin
        decided[comparator] = target;
        overdrive_integral[comparator] = 0.0;
        if (from_parked[comparator]) delay = 1.0e9 * parked_t0_s[comparator];
        else delay = 1.0e9 * (target ? assert_t0_s[comparator] : release_t0_s[comparator]);
        from_parked[comparator] = 1'b0;
        if (pending_count[comparator] == QUEUE)
          $fatal(1, "jerrail_model: %s has more than %0d answers on their way to its pin",
                 comparator_name(comparator), QUEUE);
        slot = comparator * QUEUE + (pending_head[comparator] + pending_count[comparator]) % QUEUE;
        pending_time[slot] = now + delay > pending_last[comparator] ? now + delay
                                                                    : pending_last[comparator];
        pending_value[slot] = target;
        pending_last[comparator] = pending_time[slot];
        pending_count[comparator]++;
      end
    end

    while (pending_count[comparator] > 0
           && pending_time[comparator * QUEUE + pending_head[comparator]] <= now + 1.0e-6) begin
      answer[comparator] = pending_value[comparator * QUEUE + pending_head[comparator]];
      pending_head[comparator] = (pending_head[comparator] + 1) % QUEUE;
      pending_count[comparator]--;
    end
  endtask

  task step();
    real now;
    real cell_charge;
    real drawn_charge;
    real taken;
    real capacitance;
    real open;
    real resistance;
    real share;
    real ratio;
    real drive;
    real charge;
    real previous;

    if ((^{ph1_req, half_sel, sink_en, mode}) === 1'bx)
      $fatal(1, "jerrail_model: unknown input at %0t (ph1_req %b, half_sel %b, sink_en %b, mode %b)",
             $realtime, ph1_req, half_sel, sink_en, mode);

    cell_charge = 0.0;
    drawn_charge = 0.0;

    // Ph1 begins: the charge of this fired cycle, from the ratio the cell is in
    //   q = (v_open - vout) / (R_out f_clk)
    // a share ph1_share of it in Ph1 and the rest in Ph2; from vin it draws M q + q_drive
    if (ph1_req && !ph1_before) begin
      cell_charge += ph1_left + ph2_left;
      drawn_charge += input_left;
      open = half_sel ? v_open_half : v_open_third;
      resistance = half_sel ? r_out_half : r_out_third;
      share = half_sel ? ph1_share_half : ph1_share_third;
      ratio = half_sel ? 1.0 / 2.0 : 1.0 / 3.0;
      drive = half_sel ? q_drive_half : q_drive_third;
      charge = (open - vout) / (resistance * f_clk);
      ph1_left = share * charge;
      ph2_left = (1.0 - share) * charge;
      input_left = ratio * charge + drive;
      ph1_steps = half_period_steps;
      ph2_steps = 0;
      fired_cycles++;
    end

    // Ph1 ends: what is left of Ph1 now, and Ph2 for the rest of the period
    if (!ph1_req && ph1_before) begin
      cell_charge += ph1_left;
      drawn_charge += input_left;
      ph1_left = 0.0;
      input_left = 0.0;
      ph1_steps = 0;
      ph2_steps = half_period_steps;
    end
    ph1_before = ph1_req;

    // Each phase's charge as a current spread over the phase
    if (ph1_req && ph1_steps > 0) begin
      cell_charge += ph1_left / ph1_steps;
      drawn_charge += input_left / ph1_steps;
      ph1_left -= ph1_left / ph1_steps;
      input_left -= input_left / ph1_steps;
      ph1_steps--;
    end else if (!ph1_req && ph2_steps > 0) begin
      cell_charge += ph2_left / ph2_steps;
      ph2_left -= ph2_left / ph2_steps;
      ph2_steps--;
    end

    // Output node. In Ph1 the flying capacitors are in the charge path and c_out alone holds
    // vout; in Ph2 and in a skipped cycle they sit across the output.
    //   C dvout/dt = i_cell - i_load - g_sink vout (sink_en)
    // The load is a current sink, which stops at 0 V.
    capacitance = ph1_req ? c_out : c_out + (half_sel ? c_fly_rest_half : c_fly_rest_third);
    taken = i_load + (sink_en ? g_sink * vout : 0.0);
    previous = vout;
    vout = vout + (cell_charge - taken * STEP_S) / capacitance;
    if (vout < 0.0) vout = 0.0;

    // Input current: the fired cycles' charge, the selected pair's bank current and the
    // controller's, which flow whatever en is
    //   iin = (M q + q_drive) over Ph1 + i_bank (mode pin) + i_controller
    iin = drawn_charge / STEP_S + (mode ? i_bank_half : i_bank_third) + i_controller;

    vout_time_integral += (previous + vout) / 2.0 * STEP_S;
    input_charge += iin * STEP_S;
    load_energy += (previous + vout) / 2.0 * i_load * STEP_S;

    // Comparators, and the pins of the selected pair. The pair that the mode pin leaves is parked,
    // and the one it selects answers from its parked state.
    if (!comparators_settled || mode != mode_before) begin
      for (int comparator = 0; comparator < 4; comparator++)
        if (is_half(comparator) != mode) comparator_hold(comparator, !is_low(comparator), 1'b1);
        else if (!comparators_settled) comparator_hold(comparator, side(comparator), 1'b0);
      comparators_settled = 1'b1;
      mode_before = mode;
    end
    now = $realtime;
    comparator_step(mode ? HALF_LOW : THIRD_LOW, now);
    comparator_step(mode ? HALF_HIGH : THIRD_HIGH, now);
    below = mode ? answer[HALF_LOW] : answer[THIRD_LOW];
    above = mode ? answer[HALF_HIGH] : answer[THIRD_HIGH];
    ->stepped;
  endtask

endmodule
