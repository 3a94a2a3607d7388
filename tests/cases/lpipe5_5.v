// Lucor latch pipeline: lucor_dfxtp_1 -> 5 x lucor_inv_1 (fan-out 2) -> lucor_dlxtp_1 (enable: the clock inverted by lucor_inv_1) -> 5 x lucor_inv_1 (fan-out 2) -> lucor_dfxtp_1
module lpipe5_5 (clk, d_in, q_out);
  input clk, d_in;
  output q_out;
  wire clkb, n0, a1, a2, a3, a4, a5, m, b1, b2, b3, b4, b5, dma1, dma2, dma3, dma4, dma5, dmb1, dmb2, dmb3, dmb4, dmb5;
  lucor_dfxtp_1 u_l (.D(d_in), .CLK(clk), .Q(n0));
  lucor_inv_1 u_ck (.A(clk), .Y(clkb));
  lucor_inv_1 u_a1 (.A(n0), .Y(a1));
  lucor_inv_1 u_da1 (.A(a1), .Y(dma1));     // dummy load
  lucor_inv_1 u_a2 (.A(a1), .Y(a2));
  lucor_inv_1 u_da2 (.A(a2), .Y(dma2));     // dummy load
  lucor_inv_1 u_a3 (.A(a2), .Y(a3));
  lucor_inv_1 u_da3 (.A(a3), .Y(dma3));     // dummy load
  lucor_inv_1 u_a4 (.A(a3), .Y(a4));
  lucor_inv_1 u_da4 (.A(a4), .Y(dma4));     // dummy load
  lucor_inv_1 u_a5 (.A(a4), .Y(a5));
  lucor_inv_1 u_da5 (.A(a5), .Y(dma5));     // dummy load
  lucor_dlxtp_1 u_m (.D(a5), .GATE(clkb), .Q(m));
  lucor_inv_1 u_b1 (.A(m), .Y(b1));
  lucor_inv_1 u_db1 (.A(b1), .Y(dmb1));     // dummy load
  lucor_inv_1 u_b2 (.A(b1), .Y(b2));
  lucor_inv_1 u_db2 (.A(b2), .Y(dmb2));     // dummy load
  lucor_inv_1 u_b3 (.A(b2), .Y(b3));
  lucor_inv_1 u_db3 (.A(b3), .Y(dmb3));     // dummy load
  lucor_inv_1 u_b4 (.A(b3), .Y(b4));
  lucor_inv_1 u_db4 (.A(b4), .Y(dmb4));     // dummy load
  lucor_inv_1 u_b5 (.A(b4), .Y(b5));
  lucor_inv_1 u_db5 (.A(b5), .Y(dmb5));     // dummy load
  lucor_dfxtp_1 u_c (.D(b5), .CLK(clk), .Q(q_out));
endmodule
