// Lucor pipeline: lucor_dfrtp_1 -> 4 x lucor_inv_1 (fan-out 2) -> lucor_dfrtp_1, rst_n tied high by lucor_tiehi_1
module rpipe4 (clk, d_in, q_out);
  input clk, d_in;
  output q_out;
  wire n0, n1, n2, n3, n4, dm1, dm2, dm3, dm4, rst_n;
  lucor_tiehi_1 u_t (.HI(rst_n));
  lucor_dfrtp_1 u_l (.D(d_in), .CLK(clk), .RESET_B(rst_n), .Q(n0));
  lucor_inv_1 u_s1 (.A(n0), .Y(n1));
  lucor_inv_1 u_d1 (.A(n1), .Y(dm1));     // dummy load
  lucor_inv_1 u_s2 (.A(n1), .Y(n2));
  lucor_inv_1 u_d2 (.A(n2), .Y(dm2));     // dummy load
  lucor_inv_1 u_s3 (.A(n2), .Y(n3));
  lucor_inv_1 u_d3 (.A(n3), .Y(dm3));     // dummy load
  lucor_inv_1 u_s4 (.A(n3), .Y(n4));
  lucor_inv_1 u_d4 (.A(n4), .Y(dm4));     // dummy load
  lucor_dfrtp_1 u_c (.D(n4), .CLK(clk), .RESET_B(rst_n), .Q(q_out));
endmodule
