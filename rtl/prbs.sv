// ---------------------------------------------------------------------------
// prbs.sv : Fibonacci PRBS generator, one word a clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module prbs #(
  parameter int LENGTH = 7,     // x^LENGTH + x^TAP + 1
  parameter int TAP    = 6,
  parameter int WIDTH  = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  output logic [WIDTH-1:0] word
);

  logic [LENGTH-1:0] state;
  logic [LENGTH-1:0] state_after;

  // unrolled shifts, bit 0 first
  function automatic logic [LENGTH+WIDTH-1:0] advance(input logic [LENGTH-1:0] start);
    logic [LENGTH-1:0] shift;
    logic [WIDTH-1:0]  bits;
    logic              feedback;

    shift = start;
    for (int i = 0; i < WIDTH; i++) begin
      feedback = shift[LENGTH-1] ^ shift[TAP-1];
      bits[i]  = feedback;
      shift    = {shift[LENGTH-2:0], feedback};
    end
    return {shift, bits};
  endfunction

  assign {state_after, word} = advance(state);

  // The register returns to the all-ones seed whenever the generator is off,
  // so a pattern always starts at its first bit when its mode is selected.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
    end else if (!enable) begin
      state <= '1;
    end else begin
      state <= state_after;
    end
  end

endmodule
