// Pulse-frequency controller for the jerrail converter.
// We sample the window comparators at each rising clock edge, and the sample decides the next
// cycle. A `below` sample forces a fire and wins over `above`, an `above` sample forces a skip,
// and otherwise a first-order accumulator fires at a density of N/64. N moves by one at the end
// of each 8-cycle frame towards the side that held more samples, and a fired cycle leaves the
// kit clock gate as one Ph1 pulse in the high half of the following clock period.
module controller #(
    parameter int DENSITY_RESET = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic       below,
    input  logic       above,
    output logic       ph1_req,
    output logic       half_sel,
    output logic [5:0] density
);

  logic       below_sample;
  logic       above_sample;
  logic       enabled;
  logic [5:0] phase;
  logic [2:0] frame_count;
  logic [3:0] balance;

  logic [5:0] step;
  logic [6:0] phase_sum;
  logic       fire;
  logic       gate;
  logic       frame_end;
  logic [4:0] frame_balance;
  logic       step_up;
  logic       step_down;

  // Comparator samples
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_sample <= 1'b0;
      above_sample <= 1'b0;
      enabled      <= 1'b0;
      half_sel     <= 1'b0;
    end else begin
      below_sample <= below;
      above_sample <= above;
      enabled      <= en;
      half_sel     <= mode;
    end
  end

  // Fire decision. A forced or disabled cycle adds nothing to the accumulator, so its carry is
  // clear and the density pattern resumes where it stopped. At N = 0 it holds by itself.
  assign step      = (below_sample | above_sample | ~enabled) ? 6'd0 : density;
  assign phase_sum = {1'b0, phase} + {1'b0, step};
  assign fire      = below_sample | phase_sum[6];

  // The raw en pin joins the gate so that a falling en stops the next pulse without waiting
  // for its own sample. The latch in the clock gate keeps the pulse whole.
  assign gate = rst_n & en & enabled & fire;

  sky130_fd_sc_hd__dlclkp_1 ph1_gate (
      .CLK (clk),
      .GATE(gate),
      .GCLK(ph1_req)
  );

  // Accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else phase <= phase_sum[5:0];
  end

  // Frame balance and density step
  assign frame_end     = frame_count == 3'd7;
  assign frame_balance = {balance[3], balance} + {4'b0, below_sample} - {4'b0, above_sample};
  assign step_up   = enabled & frame_end & ~frame_balance[4] & (frame_balance != 5'd0)
                   & (density != 6'd63);
  assign step_down = enabled & frame_end & frame_balance[4] & (density != 6'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_count <= '0;
      balance     <= '0;
      density     <= 6'(DENSITY_RESET);
    end else begin
      frame_count <= frame_count + 3'd1;
      balance     <= (frame_end | ~enabled) ? 4'd0 : frame_balance[3:0];
      density     <= density + {{5{step_down}}, step_up | step_down};
    end
  end

endmodule
