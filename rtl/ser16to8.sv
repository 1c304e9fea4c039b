// ---------------------------------------------------------------------------
// ser16to8.sv : 16:8 serialiser on clk2, low byte first
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ser16to8 (
  input  logic        clk2,
  input  logic        clk1,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [7:0]  d8
);

  logic       first_half;
  logic [7:0] upper;

  // clk1 toggles just after every rising clk2 edge, so its level is sampled on
  // the falling edge, a quarter of a clk1 period away from both of its edges.
  // A high sample means clk1 rose at the last rising clk2 edge and a new word
  // is waiting.
  always_ff @(negedge clk2 or negedge rst_n) begin
    if (!rst_n) begin
      first_half <= 1'b0;
    end else begin
      first_half <= clk1;
    end
  end

  // halves out
  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) begin
      d8    <= '0;
      upper <= '0;
    end else if (first_half) begin
      d8    <= word[7:0];
      upper <= word[15:8];
    end else begin
      d8    <= upper;
    end
  end

endmodule
