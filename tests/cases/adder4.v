// 4-bit ripple-carry adder with a comparator flag: a small design for
// mapping checks with Lucor's library alone.
module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] s, output cout, output eq, output sel);
  assign {cout, s} = a + b + cin;
  assign eq = (a == b);
  assign sel = cin ? a[0] : b[0];
endmodule
