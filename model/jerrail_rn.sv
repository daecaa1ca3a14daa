// The macro as the model's runs see it: the controller's own RTL driving the real-number converter
// (jerrail_model), under the transistor benches' 20 MHz clock with its first rising edge at 25 ns
// (python/jerrail/converter.py). The tops that run it (model_run, logic_tb) reach the model's state
// as rn.model.NAME.
`timescale 1ns / 1ps

module jerrail_rn #(
    parameter real PERIOD_NS = 50.0,
    parameter real FIRST_EDGE_NS = 25.0
) (
    output logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  real        i_load,
    output logic       below,
    output logic       above,
    output logic       ph1_req,
    output logic       half_sel,
    output logic       sink_en,
    output logic [5:0] density,
    output real        vout,
    output real        iin
);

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

  // The ratio flop has no reset (review case M2), so in Icarus it is unknown until the first clock
  // edge, where the reset has already set the mode sample to the 1/2 ratio. On the die it holds its
  // power-up state there; the model takes the 1/2 level until that edge, as the converter benches'
  // bridge does (spice/controller_cosim.spice). An unknown select after it still stops the model.
  logic edge_seen = 1'b0;
  logic cell_select;

  always @(posedge clk) edge_seen <= 1'b1;
  assign cell_select = (!edge_seen && half_sel === 1'bx) ? 1'b1 : half_sel;

  jerrail_model model (
      .ph1_req(ph1_req),
      .half_sel(cell_select),
      .sink_en(sink_en),
      .mode(mode),
      .i_load(i_load),
      .below(below),
      .above(above),
      .vout(vout),
      .iin(iin)
  );

  initial begin
    clk = 1'b0;
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

endmodule
