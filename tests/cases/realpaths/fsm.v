// Lucor real-logic case: Moore state machine detecting the serial
// sequence 1011 (overlapping), synchronous reset, binary state encoding,
// output registered.
module fsm (clk, rst, x, hit);
  input clk, rst, x;
  output reg hit;
  reg [2:0] s;
  reg [2:0] ns;
  always @(*)
    case (s)
      3'd0: ns = x ? 3'd1 : 3'd0;
      3'd1: ns = x ? 3'd1 : 3'd2;
      3'd2: ns = x ? 3'd3 : 3'd0;
      3'd3: ns = x ? 3'd4 : 3'd2;
      3'd4: ns = x ? 3'd1 : 3'd2;
      default: ns = 3'd0;
    endcase
  always @(posedge clk) begin
    s <= rst ? 3'd0 : ns;
    hit <= !rst && (ns == 3'd4);
  end
endmodule
