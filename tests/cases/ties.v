// Constant outputs beside a little logic: Yosys's hilomap must map every
// constant bit onto Lucor's tie cells (one each with -singleton).
module ties (input [1:0] a, output y, output one, output zero, output [3:0] code);
  assign y = a[0] & ~a[1];
  assign one = 1'b1;
  assign zero = 1'b0;
  assign code = 4'b1010;
endmodule
