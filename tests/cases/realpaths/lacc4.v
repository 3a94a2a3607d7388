// Lucor real-logic case with a latch stage (two-phase): a 4-bit register r
// (rising-edge flip-flops) plus the input a goes into four latches l that are
// transparent while the clock is low (Yosys: $_DLATCH_N_, which dfflibmap maps
// onto lucor_dlxtp_1 with an inverter on its enable); at the rising edge the
// register takes the latches' value XORed with itself rotated, or 0 (clr).
module lacc4 (clk, clr, a, y);
  input clk, clr;
  input [3:0] a;
  output [3:0] y;
  reg [3:0] r;
  reg [3:0] l;
  wire [3:0] s = r + a;
  always @*
    if (!clk) l = s;
  always @(posedge clk)
    if (clr) r <= 4'd0;
    else r <= l ^ {l[2:0], l[3]};
  assign y = l;
endmodule
