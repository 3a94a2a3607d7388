// A positive-level D latch: Yosys infers $_DLATCH_P_ (proc_dlatch), which
// dfflibmap maps onto the library's latch cell (tests/test_latch.py).
module dlatch_top (input d, input en, output reg q);
  always @*
    if (en) q = d;
endmodule
