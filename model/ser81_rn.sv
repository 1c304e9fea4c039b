// ---------------------------------------------------------------------------
// ser81_rn.sv : ideal 8:1 in place of ser84 and mux41
// ---------------------------------------------------------------------------
module ser81_rn (
  input  logic       bit_clk,
  input  logic       clk2,
  input  logic [7:0] d8,
  output logic       data
);

  timeunit 1ps;
  timeprecision 1fs;

  // ser84 takes d8 half a clk2 cycle after the launch, on the falling edge.
  // bit_clk rises a quarter UI after that edge, so the first slot after
  // clk2 falls carries d8[0].
  logic [7:0] word = '0;
  logic [2:0] slot = '0;
  logic       clk2_before = 0;

  always @(posedge bit_clk) begin
    logic [7:0] next_word;
    logic [2:0] next_slot;
    next_word = word;
    next_slot = slot;
    if (clk2_before && !clk2) begin
      next_word = d8;
      next_slot = '0;
    end
    data        <= next_word[next_slot];
    word        <= next_word;
    slot        <= next_slot + 3'd1;
    clk2_before <= clk2;
  end

endmodule
