// Lucor real-logic case: 4:1 multiplexer tree, 4 bits wide, data and
// select registered, output registered.
module mux4 (clk, d0, d1, d2, d3, sel, y);
  input clk;
  input [3:0] d0, d1, d2, d3;
  input [1:0] sel;
  output reg [3:0] y;
  reg [3:0] r0, r1, r2, r3;
  reg [1:0] rs;
  always @(posedge clk) begin
    r0 <= d0; r1 <= d1; r2 <= d2; r3 <= d3; rs <= sel;
    y <= rs[1] ? (rs[0] ? r3 : r2) : (rs[0] ? r1 : r0);
  end
endmodule
