// Reset test of the controller: from an all-unknown start, every output is known once the reset
// has been seen, and stays known over a run of pseudo-random inputs (fixed seed)
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int RESET_CYCLES = 10;
  localparam int RUN_CYCLES = 400;

  // No initial values: every input starts unknown
  logic       clk;
  logic       rst_n;
  logic       en;
  logic       mode;
  logic       below;
  logic       above;
  wire        ph1_req;
  wire        half_sel;
  wire        sink_en;
  wire  [5:0] density;

  controller dut (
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

  // Reduction XOR, because $isunknown in Icarus 13 flags known vectors as unknown
  function automatic bit outputs_known();
    return (^{ph1_req, half_sel, sink_en, density}) !== 1'bx;
  endfunction

  bit clock_on = 1'b0;
  int samples = 0;
  int unknown = 0;
  int unknown_before = 0;
  bit checking = 1'b0;

  always begin
    wait (clock_on);
    clk = 1'b0;
    #(PERIOD_NS / 2);
    clk = 1'b1;
    #(PERIOD_NS / 2);
  end

  // Four samples a period, a little after each edge and between them
  always begin
    #(PERIOD_NS / 4);
    #1;
    if (checking) begin
      samples++;
      if (!outputs_known()) begin
        unknown++;
        if (unknown <= 5)
          $display("  unknown output at %0t: ph1_req %b, half_sel %b, sink_en %b, density %b", $realtime,
                   ph1_req, half_sel, sink_en, density);
      end
    end else if (!outputs_known()) unknown_before++;
  end

  initial begin
    int seed;
    seed = 20261223;
    $timeformat(-9, 1, " ns", 0);

    // Everything unknown, the clock too
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    mode = 1'bx;
    below = 1'bx;
    above = 1'bx;
    #(3 * PERIOD_NS);

    // Reset with the other inputs driven, the clock running; the clock gate's latch takes the
    // reset at the first low clock phase, so checks start one period later
    rst_n = 1'b0;
    en = 1'b1;
    mode = 1'b1;
    below = 1'b0;
    above = 1'b0;
    clock_on = 1'b1;
    #(PERIOD_NS);
    checking = 1'b1;
    #((RESET_CYCLES - 1) * PERIOD_NS);

    // Released, with inputs that change a quarter period after each rising edge
    @(posedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk);
      #(PERIOD_NS / 4);
      en = ($random(seed) & 15) != 0;
      mode = ($random(seed) & 31) != 0 ? mode : ~mode;
      below = ($random(seed) & 3) == 0;
      above = ($random(seed) & 3) == 1;
      if (($random(seed) & 127) == 0) rst_n = 1'b0;
      else rst_n = 1'b1;
    end
    checking = 1'b0;

    if (unknown_before > 0)
      $display("PASS unknown_before_reset (%0d unknown samples before the reset)", unknown_before);
    else $display("FAIL unknown_before_reset (no unknown output seen before the reset, so the check sees none)");
    if (unknown == 0) $display("PASS known_after_reset (%0d samples)", samples);
    else $display("FAIL known_after_reset (%0d of %0d samples with an unknown output)", unknown, samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
