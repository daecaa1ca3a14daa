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

  jerrail_model model (
      .ph1_req(ph1_req),
      .half_sel(half_sel),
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
