// Lucor latch pipeline: lucor_dfxtp_1 -> 10 x lucor_inv_1 (fan-out 2) -> lucor_dlxtp_1 (enable: the clock inverted by lucor_inv_1) -> 10 x lucor_inv_1 (fan-out 2) -> lucor_dfxtp_1
module lpipe10_10 (clk, d_in, q_out);
  input clk, d_in;
  output q_out;
  wire clkb, n0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, m, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, dma1, dma2, dma3, dma4, dma5, dma6, dma7, dma8, dma9, dma10, dmb1, dmb2, dmb3, dmb4, dmb5, dmb6, dmb7, dmb8, dmb9, dmb10;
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
  lucor_inv_1 u_a6 (.A(a5), .Y(a6));
  lucor_inv_1 u_da6 (.A(a6), .Y(dma6));     // dummy load
  lucor_inv_1 u_a7 (.A(a6), .Y(a7));
  lucor_inv_1 u_da7 (.A(a7), .Y(dma7));     // dummy load
  lucor_inv_1 u_a8 (.A(a7), .Y(a8));
  lucor_inv_1 u_da8 (.A(a8), .Y(dma8));     // dummy load
  lucor_inv_1 u_a9 (.A(a8), .Y(a9));
  lucor_inv_1 u_da9 (.A(a9), .Y(dma9));     // dummy load
  lucor_inv_1 u_a10 (.A(a9), .Y(a10));
  lucor_inv_1 u_da10 (.A(a10), .Y(dma10));     // dummy load
  lucor_dlxtp_1 u_m (.D(a10), .GATE(clkb), .Q(m));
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
  lucor_inv_1 u_b6 (.A(b5), .Y(b6));
  lucor_inv_1 u_db6 (.A(b6), .Y(dmb6));     // dummy load
  lucor_inv_1 u_b7 (.A(b6), .Y(b7));
  lucor_inv_1 u_db7 (.A(b7), .Y(dmb7));     // dummy load
  lucor_inv_1 u_b8 (.A(b7), .Y(b8));
  lucor_inv_1 u_db8 (.A(b8), .Y(dmb8));     // dummy load
  lucor_inv_1 u_b9 (.A(b8), .Y(b9));
  lucor_inv_1 u_db9 (.A(b9), .Y(dmb9));     // dummy load
  lucor_inv_1 u_b10 (.A(b9), .Y(b10));
  lucor_inv_1 u_db10 (.A(b10), .Y(dmb10));     // dummy load
  lucor_dfxtp_1 u_c (.D(b10), .CLK(clk), .Q(q_out));
endmodule
