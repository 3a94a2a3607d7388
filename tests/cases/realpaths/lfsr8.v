// Lucor real-logic case: 8-bit Fibonacci LFSR (taps 8,6,5,4), synchronous
// load of a seed and a shift enable.
module lfsr8 (clk, load, en, seed, q);
  input clk, load, en;
  input [7:0] seed;
  output reg [7:0] q;
  wire fb = q[7] ^ q[5] ^ q[4] ^ q[3];
  always @(posedge clk)
    if (load) q <= seed;
    else if (en) q <= {q[6:0], fb};
endmodule
