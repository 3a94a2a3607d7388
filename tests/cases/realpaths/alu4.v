// Lucor real-logic case: 4-bit ALU, registered in and out; op selects
// add (00), and (01), or (10), xor (11); carry out registered on add.
module alu4 (clk, a, b, op, y, co);
  input clk;
  input [3:0] a, b;
  input [1:0] op;
  output reg [3:0] y;
  output reg co;
  reg [3:0] ra, rb;
  reg [1:0] rop;
  reg [4:0] r;
  always @(*)
    case (rop)
      2'b00: r = {1'b0, ra} + {1'b0, rb};
      2'b01: r = {1'b0, ra & rb};
      2'b10: r = {1'b0, ra | rb};
      default: r = {1'b0, ra ^ rb};
    endcase
  always @(posedge clk) begin
    ra <= a; rb <= b; rop <= op;
    y <= r[3:0]; co <= r[4];
  end
endmodule
