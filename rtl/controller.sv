// Pulse-frequency controller for the jerrail converter.
// We sample the window comparators at each rising clock edge, and the sample decides the next
// cycle. A `below` sample forces a fire and wins over `above`, an `above` sample forces a skip,
// and otherwise a first-order accumulator fires at a density of N/64. At the end of each 8-cycle
// frame N moves by one towards the side that held more counted forced samples, by eight after a
// frame of eight counted `below`, and not at all after a frame of eight counted `above`. A forced
// run that answers a run of the other sign within REBOUND_GAP samples does not count, nor does the
// rest of an `above` run that has filled a frame, and nothing counts from a reset, a rise of en or
// a change of the select until vout is first out from under the window.
// A fired cycle leaves the kit clock gate as one Ph1 pulse in the high half of the following
// clock period. The ratio select follows the registered mode pin one edge later, at an edge that
// starts no pulse (review case M2). sink_en turns on the output sink on every entry to the 1/3
// ratio while the 1/3 pair's samples say `above`, and stops for good at its first other answer
// (review case M1).
module controller #(
    parameter int DENSITY_RESET = 48,
    // Edges after a change of the pair before its samples count for the sink: the pins show the new
    // pair at once, but it answers from its parked state (below 0, above 1), the 1/3 pair's above in
    // 72 to 222 ns at 15 and 5 mV under its trip (model fit's bank runs across a change of the mode
    // pin, tt to ff_hot, 2026-12-24). With 5, a sample counts from 6 to 7 periods after the pin moved.
    parameter int PAIR_SETTLE = 5,
    // Free samples after a forced run from which a run of the other sign counts again (at most 7)
    parameter int REBOUND_GAP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic       below,
    input  logic       above,
    output logic       ph1_req,
    output logic       half_sel,
    output logic       sink_en,
    output logic [5:0] density
);

  logic       below_sample;
  logic       above_sample;
  logic       enabled;
  logic [5:0] phase;
  logic [2:0] frame_count;
  logic [3:0] balance;
  logic       mode_sample;
  logic [2:0] pair_wait;
  logic       sink_pending;
  logic       sink_on;
  logic       landed;
  logic       run_above;
  logic       run_counts;
  logic [2:0] gap;
  logic       spent;

  logic [5:0] step;
  logic [6:0] phase_sum;
  logic       fire;
  logic       gate;
  logic       frame_end;
  logic [4:0] frame_balance;
  logic       all_above;
  logic       all_below;
  logic       step_up;
  logic       step_down;
  logic [6:0] raised;
  logic [5:0] density_next;
  logic       density_load;
  logic       density_clk;
  logic       phase_load;
  logic       phase_clk;
  logic       select_change;
  logic       answer_valid;
  logic       third_answer;
  logic       forced;
  logic       same_sign;
  logic       same_run;
  logic       counts_now;
  logic       counted_below;
  logic       counted_above;
  logic       landed_next;
  logic       run_above_next;
  logic       run_counts_next;
  logic [2:0] gap_next;
  logic       spent_next;
  logic       run_load;
  logic       run_clk;

  // Samples of the comparators and of the en and mode pins. Under reset the mode sample takes the
  // 1/2 ratio, in which C2 floats, so that the select is known from the first clock edge; the
  // select itself has no reset (below).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_sample <= 1'b0;
      above_sample <= 1'b0;
      enabled      <= 1'b0;
      mode_sample  <= 1'b1;
    end else begin
      below_sample <= below;
      above_sample <= above;
      enabled      <= en;
      mode_sample  <= mode;
    end
  end

  // Ratio select (review case M2). Sw4, Sw6 and Sw8 take the select in Ph1, so it may change only
  // while the cell rests in Ph2. A change of the mode sample first forces a skip: the gate is low
  // over the clock's low half before the next edge, so the clock gate starts no pulse there, and
  // the select moves at that edge, half a period after the last pulse ended and with none in the
  // period it starts. No reset acts on the select: a reset that falls inside a Ph1 pulse moves
  // the mode sample at once and the select only at the next edge, after the pulse.
  assign select_change = mode_sample ^ half_sel;

  always_ff @(posedge clk) half_sel <= mode_sample;

  // Fire decision. A forced or disabled cycle, or the skip of a select change, adds nothing to the
  // accumulator, so its carry is clear and the density pattern resumes where it stopped. At N = 0
  // it holds by itself.
  assign step      = (below_sample | above_sample | ~enabled | select_change) ? 6'd0 : density;
  assign phase_sum = {1'b0, phase} + {1'b0, step};
  assign fire      = below_sample | phase_sum[6];

  // The raw en pin joins the gate so that a falling en stops the next pulse without waiting
  // for its own sample. The latch in the clock gate keeps the pulse whole.
  assign gate = rst_n & en & enabled & fire & ~select_change;

  sky130_fd_sc_hd__dlclkp_1 ph1_gate (
      .CLK (clk),
      .GATE(gate),
      .GCLK(ph1_req)
  );

  // Accumulator. Its flops take the clock only after a cycle whose step is not zero, through a
  // third kit clock gate: a forced, disabled or select-change cycle, or N = 0, leaves the phase as it
  // was, and at no load every sample is `above`, so the six flops would otherwise draw their clock
  // current for nothing. The gate's enable comes from registers alone.
  assign phase_load = step != 6'd0;

  sky130_fd_sc_hd__dlclkp_1 phase_gate (
      .CLK (clk),
      .GATE(phase_load),
      .GCLK(phase_clk)
  );

  always_ff @(posedge phase_clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else phase <= phase_sum[5:0];
  end

  // Frame balance and density step.
  // A frame of eight counted `above` leaves N where it was: every cycle in it was a forced skip, so
  // the accumulator never acted and the frame says nothing about the density a load needs. At no
  // load every sample is `above`, and stepping down on it wound N from 48 to 0 in about 19 us of
  // idle, after which a returning 300 uA load broke the ripple limit for about 20 us while N
  // climbed one step a frame (design review, Review of the first cut, case L1). Any frame with a
  // sample inside the window or below it still steps N down by one when it held more counted
  // `above` than `below`.
  // A frame of eight counted `below` (eight forced fires) moves N up by eight, an eighth of the
  // range, so a load that returns to a low N finds its density within a few frames. In regulation
  // a forced run lasts a few cycles, so such a frame comes only from a load far above N. In the RTL
  // test's plant, moving N by the whole balance instead ratcheted N up to 63 at 300 uA with the
  // comparators' lag at three or four periods, from the lagging `below` samples.
  // Forced runs that count. A run is a row of forced samples of one sign. With the comparators'
  // lag of two periods or more, a run of forced skips carries vout through the whole window before
  // `above` lets go, and the forced fires that follow answer that overshoot, not the load; counted,
  // they balanced the skips and held a start-up's N = 57 in a limit cycle across the window at
  // 300 uA. So a run counts when it follows a run of the same sign or REBOUND_GAP free samples,
  // and a run of the other sign that comes sooner counts only where the run before it did not, so
  // that a load far from N still moves it through the lag's ringing. REBOUND_GAP covers the lag
  // at ss_cold, where the bank answers about three periods late.
  // A run of `above` that has filled a frame, where N holds, counts no further (spent). At light
  // load a run of forced skips outlasts a frame, and a step at each of its ends took N one under
  // the load's density, where vout then falls out of the window at the bottom and the forced
  // fires, each a whole packet, overshoot it by as much again (60 mV at 30 uA on the model).
  // A start-up, the rise of en or a climb to the 1/2 window is a run of forced fires whatever the
  // load, so nothing counts until the pair has seen vout out from under the window (landed).
  assign forced     = below_sample | above_sample;
  assign same_sign  = below_sample ? ~run_above : run_above;
  assign same_run   = same_sign & (gap == 3'd0);
  assign counts_now = same_run ? run_counts : (same_sign | ~run_counts | gap == 3'(REBOUND_GAP));
  assign counted_below = landed & ~select_change & below_sample & counts_now;
  assign counted_above = landed & ~select_change & above_sample & ~below_sample & counts_now & ~spent;

  always_comb begin
    if (~enabled | select_change) begin
      landed_next    = 1'b0;
      run_above_next = 1'b0;
      run_counts_next = 1'b1;
      gap_next       = 3'(REBOUND_GAP);
      spent_next     = 1'b0;
    end else begin
      spent_next     = frame_end & all_above | (spent & above_sample & ~below_sample);
      landed_next    = landed | ~below_sample;
      run_above_next = forced ? ~below_sample : run_above;
      run_counts_next = forced ? counts_now : run_counts;
      gap_next       = forced ? 3'd0 : gap + {2'b0, gap != 3'(REBOUND_GAP)};
    end
  end

  // These flops hold still through idle, where every sample is `above`, so they take the clock
  // through a fourth kit clock gate only at an edge where one of them changes. The gate's enable
  // comes from registers alone.
  assign run_load = ~enabled | select_change | (~landed & ~below_sample)
                  | (forced ? ~same_run : gap != 3'(REBOUND_GAP)) | (spent != spent_next);

  sky130_fd_sc_hd__dlclkp_1 run_gate (
      .CLK (clk),
      .GATE(run_load),
      .GCLK(run_clk)
  );

  always_ff @(posedge run_clk or negedge rst_n) begin
    if (!rst_n) begin
      landed     <= 1'b0;
      run_above  <= 1'b0;
      run_counts <= 1'b1;
      gap        <= 3'(REBOUND_GAP);
      spent      <= 1'b0;
    end else begin
      spent      <= spent_next;
      landed     <= landed_next;
      run_above  <= run_above_next;
      run_counts <= run_counts_next;
      gap        <= gap_next;
    end
  end

  assign frame_end     = frame_count == 3'd7;
  assign frame_balance = {balance[3], balance} + {4'b0, counted_below} - {4'b0, counted_above};
  assign all_above     = frame_balance == 5'b11000;
  assign all_below     = frame_balance == 5'b01000;
  assign step_up   = enabled & frame_end & ~frame_balance[4] & (frame_balance != 5'd0);
  assign step_down = enabled & frame_end & frame_balance[4] & ~all_above & (density != 6'd0);
  assign raised    = {1'b0, density} + (all_below ? 7'd8 : 7'd1);

  always_comb begin
    if (step_up) density_next = raised[6] ? 6'd63 : raised[5:0];
    else if (step_down) density_next = density - 6'd1;
    else density_next = density;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_count <= '0;
      balance     <= '0;
    end else begin
      frame_count <= frame_count + 3'd1;
      balance     <= (frame_end | ~enabled) ? 4'd0 : frame_balance[3:0];
    end
  end

  // N changes at most once a frame, so its six flops take the clock only at an edge where it
  // steps, through a second kit clock gate: each flop's clock pin costs about 0.6 uA at tt
  // (three flops added 1.79 uA to the controller's current in the model's fit, 2026-12-23). The
  // gate's enable comes from registers alone.
  assign density_load = step_up | step_down;

  sky130_fd_sc_hd__dlclkp_1 density_gate (
      .CLK (clk),
      .GATE(density_load),
      .GCLK(density_clk)
  );

  always_ff @(posedge density_clk or negedge rst_n) begin
    if (!rst_n) density <= 6'(DENSITY_RESET);
    else density <= density_next;
  end

  // Output sink on every entry to the 1/3 ratio (design review, cases L4 and M1). Only the load
  // takes charge off vout, so at light load the rail would stay near 0.78 V in the 1/3 ratio.
  // sink_pending is set while the select is at 1/2, while en is low and under reset, so each way
  // into the 1/3 ratio (the mode pin, the rise of en, the release of rst_n) finds it set, whatever
  // vout did meanwhile. In the 1/3 ratio the sink runs while the 1/3 pair's samples say `above`,
  // and the first of its samples that does not clears sink_pending, after which the loop alone
  // holds the window. A sample counts as the 1/3 pair's once the pair has stood PAIR_SETTLE edges
  // on the select (pair_wait), so the new pair's parked answers after a change neither start nor
  // stop the sink. Only registered samples enter, so every register reads one value of an input
  // at an edge. The sink is off under reset, and the raw en pin gates it so that it is off with
  // en low even with the clock held.
  assign answer_valid = (pair_wait == 3'd0) & ~select_change;
  assign third_answer = enabled & ~half_sel & answer_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pair_wait    <= 3'(PAIR_SETTLE);
      sink_pending <= 1'b1;
      sink_on      <= 1'b0;
    end else begin
      pair_wait    <= select_change ? 3'(PAIR_SETTLE) : pair_wait - {2'b0, pair_wait != 3'd0};
      sink_pending <= half_sel | ~enabled | (sink_pending & ~(third_answer & ~above_sample));
      sink_on      <= sink_pending & third_answer & above_sample;
    end
  end

  assign sink_en = sink_on & en;

endmodule
