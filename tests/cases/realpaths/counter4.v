// Lucor real-logic case: 4-bit up counter, enable and synchronous clear.
module counter4 (clk, en, clr, q);
  input clk, en, clr;
  output reg [3:0] q;
  always @(posedge clk)
    if (clr) q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
