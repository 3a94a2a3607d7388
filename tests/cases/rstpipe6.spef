*SPEF "IEEE 1481-1998"
*DESIGN "rstpipe6"
*DATE "lucor"
*VENDOR "Lucor"
*PROGRAM "lucor.designs.design"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d_in I
rst_n I
q_out O

*D_NET clk 1
*CONN
*P clk I
*I u_l:CLK I *D lucor_dfrtp_1
*I u_c:CLK I *D lucor_dfrtp_1
*CAP
1 clk:1 1
*RES
1 clk clk:1 20
2 clk:1 u_l:CLK 20
3 clk:1 u_c:CLK 20
*END

*D_NET d_in 1
*CONN
*P d_in I
*I u_l:D I *D lucor_dfrtp_1
*CAP
1 d_in:1 1
*RES
1 d_in d_in:1 20
2 d_in:1 u_l:D 20
*END

*D_NET rst_n 1
*CONN
*P rst_n I
*I u_l:RESET_B I *D lucor_dfrtp_1
*I u_c:RESET_B I *D lucor_dfrtp_1
*CAP
1 rst_n:1 1
*RES
1 rst_n rst_n:1 20
2 rst_n:1 u_l:RESET_B 20
3 rst_n:1 u_c:RESET_B 20
*END

*D_NET n0 1
*CONN
*I u_l:Q O *D lucor_dfrtp_1
*I u_s1:A I *D lucor_inv_1
*CAP
1 n0:1 1
*RES
1 u_l:Q n0:1 20
2 n0:1 u_s1:A 20
*END

*D_NET n1 1
*CONN
*I u_s1:Y O *D lucor_inv_1
*I u_s2:A I *D lucor_inv_1
*I u_d1:A I *D lucor_inv_1
*CAP
1 n1:1 1
*RES
1 u_s1:Y n1:1 20
2 n1:1 u_s2:A 20
3 n1:1 u_d1:A 20
*END

*D_NET n2 1
*CONN
*I u_s2:Y O *D lucor_inv_1
*I u_s3:A I *D lucor_inv_1
*I u_d2:A I *D lucor_inv_1
*CAP
1 n2:1 1
*RES
1 u_s2:Y n2:1 20
2 n2:1 u_s3:A 20
3 n2:1 u_d2:A 20
*END

*D_NET n3 1
*CONN
*I u_s3:Y O *D lucor_inv_1
*I u_s4:A I *D lucor_inv_1
*I u_d3:A I *D lucor_inv_1
*CAP
1 n3:1 1
*RES
1 u_s3:Y n3:1 20
2 n3:1 u_s4:A 20
3 n3:1 u_d3:A 20
*END

*D_NET n4 1
*CONN
*I u_s4:Y O *D lucor_inv_1
*I u_s5:A I *D lucor_inv_1
*I u_d4:A I *D lucor_inv_1
*CAP
1 n4:1 1
*RES
1 u_s4:Y n4:1 20
2 n4:1 u_s5:A 20
3 n4:1 u_d4:A 20
*END

*D_NET n5 1
*CONN
*I u_s5:Y O *D lucor_inv_1
*I u_s6:A I *D lucor_inv_1
*I u_d5:A I *D lucor_inv_1
*CAP
1 n5:1 1
*RES
1 u_s5:Y n5:1 20
2 n5:1 u_s6:A 20
3 n5:1 u_d5:A 20
*END

*D_NET n6 1
*CONN
*I u_s6:Y O *D lucor_inv_1
*I u_c:D I *D lucor_dfrtp_1
*I u_d6:A I *D lucor_inv_1
*CAP
1 n6:1 1
*RES
1 u_s6:Y n6:1 20
2 n6:1 u_c:D 20
3 n6:1 u_d6:A 20
*END

*D_NET q_out 1
*CONN
*I u_c:Q O *D lucor_dfrtp_1
*P q_out O
*CAP
1 q_out:1 1
*RES
1 u_c:Q q_out:1 20
2 q_out:1 q_out 20
*END
